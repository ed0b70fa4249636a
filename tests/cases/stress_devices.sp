two of every rated kit device, as subcircuit instances
.subckt hvgm vdd vss
xnfet_one nfet1_d nfet1_g nfet1_s nfet1_b sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xnfet_two nfet2_d nfet2_g nfet2_s nfet2_b sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpfet_one pfet1_d pfet1_g pfet1_s pfet1_b sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpfet_two pfet2_d pfet2_g pfet2_s pfet2_b sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xmim_one mim1_a mim1_c sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
xmim_two mim2_a mim2_c sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
xdiode_one diode1_a diode1_c sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8
xdiode_two diode2_a diode2_c sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xwell_one well1_a well1_c sky130_fd_pr__diode_pw2nd_11v0 area=100 perim=40
xwell_two well2_a well2_c sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
xlimit vdd nfet1_d vss sky130_fd_pr__res_high_po w=0.35 l=10 mult=1 m=1
cwire nfet1_d vss 1f
.ends
xhvgm vdd 0 hvgm
vvdd vdd 0 3.3
.tran 1u 2m
.end
