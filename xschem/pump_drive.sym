v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 90 60 90 {}
L 4 -60 -70 -60 90 {}
L 4 60 -70 60 90 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in_a dir=in}
T {in_a} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in_b dir=in}
T {in_b} -55 -26 0 0 0.15 0.15 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out_a dir=out}
T {out_a} 55 -46 0 1 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out_b dir=out}
T {out_b} 55 -26 0 1 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=high dir=inout}
T {high} 55 -6 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=low dir=inout}
T {low} 55 14 0 1 0.15 0.15 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=nbody dir=inout}
T {nbody} 55 34 0 1 0.15 0.15 {}
T {@symname} -50 -90 0 0 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=low_well dir=inout}
T {low_well} 55 54 0 1 0.15 0.15 {}
T {@name} -50 92 0 0 0.2 0.2 {}
