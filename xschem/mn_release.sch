v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -100 0 0 {name=M1 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l_m1_s lab=source}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l_m1_b lab=vss}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l_m1_g lab=gate}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l_m1_d lab=electrode}
T {S0, 1 / 1, n-well at vss} -260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -50 -100 0 0 {name=R1 W=0.35 L=1330 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -50 -130 0 1 {name=l_r1_p lab=vss}
C {devices/lab_pin.sym} -50 -70 0 1 {name=l_r1_m lab=source}
C {devices/lab_pin.sym} -70 -100 0 0 {name=l_r1_b lab=vss}
T {R_0, 0.35 x 1330 um, as R_N} -10 -150 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -200 0 0 {name=p1 lab=gate}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=electrode}
C {devices/iopin.sym} -600 -140 0 0 {name=p3 lab=vss}
