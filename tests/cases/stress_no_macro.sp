kit devices with no instance of the macro around them
xgood n1 n2 n3 n4 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1
.tran 1u 2m
.end
