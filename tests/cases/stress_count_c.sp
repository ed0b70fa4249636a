a mim capacitor element with three terminals
.subckt hvgm vdd vss
xgood n1 n2 n3 n4 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1
cbad n1 n2 n3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
xhvgm vdd 0 hvgm
vvdd vdd 0 3.3
.tran 1u 2m
.end
