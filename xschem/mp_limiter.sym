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
L 4 -60 60 60 60 {}
L 4 -60 -40 -60 60 {}
L 4 60 -40 60 60 {}
L 4 -60 40 -80 40 {}
L 4 -60 -20 -80 -20 {}
L 4 -60 0 -80 0 {}
L 4 -60 20 -80 20 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=sel dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=node dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=lo dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=hi dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=body dir=inout}
T {a} -55 -26 0 0 0.2 0.2 {}
T {b} -55 -6 0 0 0.2 0.2 {}
T {sel} -55 14 0 0 0.2 0.2 {}
T {node} 55 -26 0 1 0.2 0.2 {}
T {lo} 55 -6 0 1 0.2 0.2 {}
T {hi} 55 14 0 1 0.2 0.2 {}
T {body} -55 34 0 0 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=hold dir=in}
T {hold} 55 34 0 1 0.2 0.2 {}
L 4 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=keep dir=inout}
T {keep} -55 54 0 0 0.2 0.2 {}
T {@symname} -50 -60 0 0 0.2 0.2 {}
T {@name} -50 65 0 0 0.2 0.2 {}
