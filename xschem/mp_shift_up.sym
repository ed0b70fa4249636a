v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -60 -40 -80 -40 {}
L 4 -60 -20 -80 -20 {}
L 4 -60 20 -80 20 {}
L 4 -60 40 -80 40 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inb dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=outb dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=bot dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=mid dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=top dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=bot_body dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=mid_body dir=inout}
T {in} -55 -46 0 0 0.2 0.2 {}
T {inb} -55 -26 0 0 0.2 0.2 {}
T {out} 55 -46 0 1 0.2 0.2 {}
T {outb} 55 -26 0 1 0.2 0.2 {}
T {bot} 55 -6 0 1 0.2 0.2 {}
T {mid} 55 14 0 1 0.2 0.2 {}
T {top} 55 34 0 1 0.2 0.2 {}
T {bot_body} -55 14 0 0 0.2 0.2 {}
T {mid_body} -55 34 0 0 0.2 0.2 {}
T {@symname} -50 -80 0 0 0.2 0.2 {}
T {@name} -50 65 0 0 0.2 0.2 {}
