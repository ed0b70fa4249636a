two rated devices in one subcircuit
.subckt pair drain_n gate_n well_n drain_p gate_p top well_p
xmn drain_n gate_n 0 well_n sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='0.29 * W'
xmp drain_p gate_p top well_p sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
xc1 top gate_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xr1 top drain_p sky130_fd_pr__res_high_po W=0.35 L=10
.ends
xdut dn gn wn dp gp tp wp pair
.end
