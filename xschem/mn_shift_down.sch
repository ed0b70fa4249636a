v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -100 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l_m1_s lab=high}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l_m1_b lab=high}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l_m1_g lab=inb}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l_m1_d lab=set}
T {set path, 2 / 0.5, many times the latch} -260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -50 -100 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -30 -130 0 1 {name=l_m2_s lab=high}
C {devices/lab_pin.sym} -30 -100 0 1 {name=l_m2_b lab=high}
C {devices/lab_pin.sym} -70 -100 0 0 {name=l_m2_g lab=in}
C {devices/lab_pin.sym} -30 -70 0 1 {name=l_m2_d lab=reset}
T {reset path, as M1} -10 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l_m3_d lab=set}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l_m3_g lab=mid}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l_m3_s lab=out}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l_m3_b lab=low}
T {cascode at mid keeps out below mid - VTH, 2 / 0.5} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -100 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 -130 0 1 {name=l_m4_d lab=reset}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l_m4_g lab=mid}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l_m4_s lab=outb}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l_m4_b lab=low}
T {cascode, as M3} 490 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 120 0 0 {name=M5 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 90 0 1 {name=l_m5_d lab=out}
C {devices/lab_pin.sym} -320 120 0 0 {name=l_m5_g lab=outb}
C {devices/lab_pin.sym} -280 150 0 1 {name=l_m5_s lab=low}
C {devices/lab_pin.sym} -280 120 0 1 {name=l_m5_b lab=low}
T {latch, 0.42 / 4, so a low domain still flips} -260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -50 120 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -30 90 0 1 {name=l_m6_d lab=outb}
C {devices/lab_pin.sym} -70 120 0 0 {name=l_m6_g lab=out}
C {devices/lab_pin.sym} -30 150 0 1 {name=l_m6_s lab=low}
C {devices/lab_pin.sym} -30 120 0 1 {name=l_m6_b lab=low}
T {latch, as M5} -10 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 120 0 0 {name=M7 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 1 {name=l_m7_s lab=mid}
C {devices/lab_pin.sym} 220 120 0 1 {name=l_m7_b lab=vss}
C {devices/lab_pin.sym} 180 120 0 0 {name=l_m7_g lab=outb}
C {devices/lab_pin.sym} 220 150 0 1 {name=l_m7_d lab=out}
T {restores out to mid, 0.42 / 4, n-well at vss} 240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 120 0 0 {name=M8 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 90 0 1 {name=l_m8_s lab=mid}
C {devices/lab_pin.sym} 470 120 0 1 {name=l_m8_b lab=vss}
C {devices/lab_pin.sym} 430 120 0 0 {name=l_m8_g lab=out}
C {devices/lab_pin.sym} 470 150 0 1 {name=l_m8_d lab=outb}
T {as M7} 490 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 340 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 310 0 1 {name=l_c1_p lab=out}
C {devices/lab_pin.sym} -300 370 0 1 {name=l_c1_m lab=low}
T {4 x 4 um, about 35 fF, keeps the kick from the other side under 0.3 V} -260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -50 340 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -50 310 0 1 {name=l_c2_p lab=outb}
C {devices/lab_pin.sym} -50 370 0 1 {name=l_c2_m lab=low}
T {as C1} -10 290 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -600 -170 0 0 {name=p2 lab=inb}
C {devices/opin.sym} -600 -140 0 0 {name=p3 lab=out}
C {devices/opin.sym} -600 -110 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -600 -80 0 0 {name=p5 lab=high}
C {devices/iopin.sym} -600 -50 0 0 {name=p6 lab=mid}
C {devices/iopin.sym} -600 -20 0 0 {name=p7 lab=low}
C {devices/iopin.sym} -600 10 0 0 {name=p8 lab=vss}
T {NMOS in a p-well of 13 x 5.5 um in a 15.1 x 7.6 um deep n-well at vss with its n-well ring, junctions in muxn} -600 -40 0 0 0.2 0.2 {}
