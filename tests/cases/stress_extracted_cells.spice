* The cells of bench stress_extracted
* core, extracted by Magic
.subckt core select vdd vss tap electrode well
X0 xpositive_node2 select vdd well sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X1 vss select xpositive_node2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=1
X2 xpositive_node2 vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X3 net_5_765_55_5 tap vss sky130_fd_pr__res_high_po_0p35 l=53
X4 net_5_765_55_5 electrode vss sky130_fd_pr__res_high_po_0p35 l=53
X5 vdd select xpositive_xup3b_pullb vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=0.79 as=0.145 ps=1.58 w=0.5 l=0.5
Cw0 select xpositive_node2 1.2062e-16
Cw1 tap vss 2.24412e-15
.ends core
