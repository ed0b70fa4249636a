the same devices in the other order, as primitive elements where the kit has a model card
.subckt hvgm vdd vss
rwire nfet1_d vss 100
cwire nfet1_d vss 1f
xlimit vdd nfet1_d vss sky130_fd_pr__res_high_po w=0.35 l=10 mult=1 m=1
dwell_two well2_a well2_c sky130_fd_pr__model__parasitic__diode_ps2dn_diode area=100 pj=40
dwell_one well1_a well1_c sky130_fd_pr__diode_pw2nd_11v0__no_rs area=100 pj=40
xdiode_two diode2_a diode2_c sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xdiode_one diode1_a diode1_c sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8
cmim_two mim2_a mim2_c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cmim_one mim1_a mim1_c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
mpfet_two pfet2_d pfet2_g pfet2_s pfet2_b sky130_fd_pr__pfet_g5v0d10v5__model.3 l=0.5 w=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
mpfet_one pfet1_d pfet1_g pfet1_s pfet1_b sky130_fd_pr__pfet_g5v0d10v5__model l=0.5 w=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
mnfet_two nfet2_d nfet2_g nfet2_s nfet2_b sky130_fd_pr__nfet_g5v0d10v5__model l = 0.5 w = 1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
mnfet_one nfet1_d nfet1_g nfet1_s nfet1_b sky130_fd_pr__nfet_g5v0d10v5__model l=0.5 w=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.ends
vvdd vdd 0 3.3
xhvgm vdd 0 hvgm
.tran 1u 2m 0 1u
.end
