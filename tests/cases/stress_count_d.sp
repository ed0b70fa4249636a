a well diode element with one terminal
.subckt hvgm vdd vss
xgood n1 n2 n3 n4 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1
dbad n1 sky130_fd_pr__diode_pw2nd_11v0__no_rs area=1 pj=4
.ends
xhvgm vdd 0 hvgm
vvdd vdd 0 3.3
.tran 1u 2m
.end
