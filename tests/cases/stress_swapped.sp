the same devices listed in the other order
.subckt pair drain_n gate_n well_n drain_p gate_p top well_p
xmp drain_p gate_p top well_p sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
xmn drain_n gate_n 0 well_n sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends
xdut dn gn wn dp gp tp wp pair
.end
