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
L 4 -60 110 60 110 {}
L 4 -60 -70 -60 110 {}
L 4 60 -70 60 110 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=plate_a dir=in}
T {plate_a} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=plate_b dir=in}
T {plate_b} -55 -26 0 0 0.15 0.15 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=in dir=inout}
T {in} 55 -46 0 1 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=inout}
T {out} 55 -26 0 1 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=fly_a dir=inout}
T {fly_a} 55 -6 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=fly_b dir=inout}
T {fly_b} 55 14 0 1 0.15 0.15 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=pbody dir=inout}
T {pbody} 55 34 0 1 0.15 0.15 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=well_a dir=inout}
T {well_a} 55 54 0 1 0.15 0.15 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=well_b dir=inout}
T {well_b} 55 74 0 1 0.15 0.15 {}
T {@symname} -50 -90 0 0 0.2 0.2 {}
T {@name} -50 112 0 0 0.2 0.2 {}
