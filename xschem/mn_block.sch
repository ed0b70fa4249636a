v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -100 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l_m1_d lab=anode}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l_m1_g lab=anode}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l_m1_s lab=cathode}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l_m1_b lab=well}
T {blocking element, 2 / 0.5} -260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -50 -100 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -30 -130 0 1 {name=l_m2_d lab=well}
C {devices/lab_pin.sym} -70 -100 0 0 {name=l_m2_g lab=cathode}
C {devices/lab_pin.sym} -30 -70 0 1 {name=l_m2_s lab=anode}
C {devices/lab_pin.sym} -30 -100 0 1 {name=l_m2_b lab=well}
T {well to anode while blocking, 4 / 0.5} -10 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l_m3_d lab=well}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l_m3_g lab=anode}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l_m3_s lab=cathode}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l_m3_b lab=well}
T {well to cathode while conducting, 4 / 0.5} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 450 -100 0 0 {name=D1 model=diode_pw2nd_11v0 area=60 perim="32 rs_int=0" spiceprefix=X}
C {devices/lab_pin.sym} 450 -70 0 1 {name=l_d1_a lab=well}
C {devices/lab_pin.sym} 450 -130 0 1 {name=l_d1_c lab=vss}
T {own p-well over deep n-well, 8 x 7.5 um, kit 11 V p-well junction, no series resistance because the kit value stalls the solver} 490 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} -300 120 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=90 perim=38 spiceprefix=X}
C {devices/lab_pin.sym} -300 150 0 1 {name=l_d2_a lab=vss}
C {devices/lab_pin.sym} -300 90 0 1 {name=l_d2_c lab=vss}
T {deep n-well at vss, 10 x 9 um} -260 70 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=anode}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=cathode}
C {devices/iopin.sym} -600 -140 0 0 {name=p3 lab=vss}
