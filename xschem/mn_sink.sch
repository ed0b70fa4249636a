v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -100 0 0 {name=M1 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l_m1_d lab=drain}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l_m1_g lab=gate}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l_m1_s lab=source}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l_m1_b lab=tap_n2}
T {S1, weakly on, 1 / 1} -260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -50 -100 0 0 {name=R1 W=0.35 L=1330 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -50 -130 0 1 {name=l_r1_p lab=source}
C {devices/lab_pin.sym} -50 -70 0 1 {name=l_r1_m lab=tap_n2}
C {devices/lab_pin.sym} -70 -100 0 0 {name=l_r1_b lab=vss}
T {R_N, 0.35 x 1330 um, about 1.3 MOhm} -10 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 -100 0 0 {name=D1 model=diode_pw2nd_11v0 area=60 perim="32 rs_int=0" spiceprefix=X}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l_d1_a lab=tap_n2}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l_d1_c lab=vss}
T {p-well at tap_n2 over deep n-well, 8 x 7.5 um, kit 11 V p-well junction, no series resistance because the kit value stalls the solver} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 450 -100 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=90 perim=38 spiceprefix=X}
C {devices/lab_pin.sym} 450 -70 0 1 {name=l_d2_a lab=vss}
C {devices/lab_pin.sym} 450 -130 0 1 {name=l_d2_c lab=vss}
T {deep n-well at vss, 10 x 9 um} 490 -150 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -200 0 0 {name=p1 lab=gate}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=drain}
C {devices/iopin.sym} -600 -140 0 0 {name=p3 lab=source}
C {devices/iopin.sym} -600 -110 0 0 {name=p4 lab=tap_n2}
C {devices/iopin.sym} -600 -80 0 0 {name=p5 lab=vss}
