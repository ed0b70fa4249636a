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
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=anode dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=cathode dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=well dir=inout}
T {anode} 55 -26 0 1 0.2 0.2 {}
T {cathode} 55 -6 0 1 0.2 0.2 {}
T {well} 55 14 0 1 0.2 0.2 {}
T {@symname} -50 -60 0 0 0.2 0.2 {}
T {@name} -50 45 0 0 0.2 0.2 {}
