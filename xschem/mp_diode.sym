v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 -60 130 60 130 {}
L 4 -60 -130 -60 130 {}
L 4 60 -130 60 130 {}
L 4 60 -110 80 -110 {}
B 5 77.5 -112.5 82.5 -107.5 {name=anode dir=inout}
T {anode} 55 -114 0 1 0.2 0.2 {}
L 4 60 -90 80 -90 {}
B 5 77.5 -92.5 82.5 -87.5 {name=cathode dir=inout}
T {cathode} 55 -94 0 1 0.2 0.2 {}
L 4 60 -70 80 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=well dir=inout}
T {well} 55 -74 0 1 0.2 0.2 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=rail dir=inout}
T {rail} 55 -54 0 1 0.2 0.2 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=out dir=inout}
T {out} 55 -34 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=low dir=inout}
T {low} 55 -14 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=mid dir=inout}
T {mid} 55 6 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=midb dir=inout}
T {midb} 55 26 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=top dir=inout}
T {top} 55 46 0 1 0.2 0.2 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=tie dir=inout}
T {tie} 55 66 0 1 0.2 0.2 {}
L 4 60 90 80 90 {}
B 5 77.5 87.5 82.5 92.5 {name=tieb dir=inout}
T {tieb} 55 86 0 1 0.2 0.2 {}
L 4 60 110 80 110 {}
B 5 77.5 107.5 82.5 112.5 {name=vss dir=inout}
T {vss} 55 106 0 1 0.2 0.2 {}
T {@symname} -50 -150 0 0 0.2 0.2 {}
T {@name} -50 135 0 0 0.2 0.2 {}
