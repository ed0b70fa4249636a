a cell two levels down under a global supply
.global vpwr
.subckt cell common gate
xn drain gate common well sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1
xp drain gate vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1
xwell gnd well sky130_fd_pr__diode_pw2nd_11v0 area=4 perim=8
.ends
.subckt hvgm gate source spare
xcell source gate cell
.ends
xhvgm high low spare hvgm
.tran 1u 2m
.end
