v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=gate dir=in}
T {gate} -55 -16 0 0 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=electrode dir=inout}
T {electrode} 55 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
T {vss} 55 4 0 1 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=tap_n1 dir=inout}
T {tap_n1} -55 4 0 0 0.15 0.15 {}
T {@symname} -55 -55 0 0 0.2 0.2 {}
T {@name} -55 35 0 0 0.2 0.2 {}
