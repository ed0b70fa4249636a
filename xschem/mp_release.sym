v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -60 -20 -80 -20 {}
L 4 -60 -40 -80 -40 {}
L 4 -60 0 -80 0 {}
L 4 -60 20 -80 20 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rel dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=relb dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=phi1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=phi2 dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=electrode dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {rel} -55 -26 0 0 0.2 0.2 {}
T {relb} -55 -46 0 0 0.2 0.2 {}
T {phi1} -55 -6 0 0 0.2 0.2 {}
T {phi2} -55 14 0 0 0.2 0.2 {}
T {electrode} 55 -26 0 1 0.2 0.2 {}
T {vdd} 55 -6 0 1 0.2 0.2 {}
T {vss} 55 14 0 1 0.2 0.2 {}
T {@symname} -50 -60 0 0 0.2 0.2 {}
T {@name} -50 45 0 0 0.2 0.2 {}
