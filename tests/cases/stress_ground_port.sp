a cell whose port is named like a ground, which ngspice ties to ground
.subckt cell gnd gate
xn drain gate gnd well sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1
.ends
.subckt hvgm source gate
xcell source gate cell
.ends
xhvgm low high hvgm
.tran 1u 2m
.end
