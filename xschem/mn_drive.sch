v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -100 0 0 {name=M1 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l_m1_s lab=pull_up}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l_m1_b lab=vss}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l_m1_g lab=in}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l_m1_d lab=out}
T {switch, minimum size} -260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -50 -100 0 0 {name=M2 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -30 -130 0 1 {name=l_m2_s lab=high}
C {devices/lab_pin.sym} -30 -100 0 1 {name=l_m2_b lab=vss}
C {devices/lab_pin.sym} -70 -100 0 0 {name=l_m2_g lab=low}
C {devices/lab_pin.sym} -30 -70 0 1 {name=l_m2_d lab=pull_up}
T {starved, 0.42 / 20, about 1.5 uA into C1, at the rail so that pull_up sits at high while M1 is off} -10 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=M3 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l_m3_d lab=pull_down}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l_m3_g lab=high}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l_m3_s lab=low}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l_m3_b lab=low}
T {starved, 0.42 / 20, about 5 uA into C1, at the rail so that pull_down sits at low while M4 is off} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -100 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 -130 0 1 {name=l_m4_d lab=out}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l_m4_g lab=in}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l_m4_s lab=pull_down}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l_m4_b lab=low}
T {switch, minimum size} 490 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 120 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 90 0 1 {name=l_c1_p lab=out}
C {devices/lab_pin.sym} -300 150 0 1 {name=l_c1_m lab=low}
T {30 x 30 um, about 1.8 pF, so that S1 turns on over microseconds and the blocking element's well can follow its cathode} -260 70 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -170 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -140 0 0 {name=p3 lab=high}
C {devices/iopin.sym} -600 -110 0 0 {name=p4 lab=low}
C {devices/iopin.sym} -600 -80 0 0 {name=p5 lab=vss}
T {NMOS in a p-well of 23 x 4 um in a 25.1 x 6.1 um deep n-well at vss with its n-well ring, PMOS in an n-well at vss, junctions in muxn} -600 -40 0 0 0.2 0.2 {}
