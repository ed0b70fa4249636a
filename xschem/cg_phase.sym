v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=set dir=in}
T {set} -55 -56 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=set_n dir=in}
T {set_n} -55 -36 0 0 0.15 0.15 {}
L 4 80 -50 60 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=early_a dir=out}
T {early_a} 55 -56 0 1 0.15 0.15 {}
L 4 80 -30 60 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=early_b dir=out}
T {early_b} 55 -36 0 1 0.15 0.15 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=phase_a dir=out}
T {phase_a} 55 -16 0 1 0.15 0.15 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=phase_b dir=out}
T {phase_b} 55 4 0 1 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=run dir=in}
T {run} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=run_n dir=in}
T {run_n} -55 4 0 0 0.15 0.15 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
T {vdd} 55 24 0 1 0.15 0.15 {}
L 4 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
T {vss} 55 44 0 1 0.15 0.15 {}
T {@symname} -50 -100 0 0 0.2 0.2 {}
T {@name} -50 82 0 0 0.2 0.2 {}
