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
C {devices/lab_pin.sym} -280 -130 0 1 {name=l_m1_d lab=anode}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l_m1_g lab=anode}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l_m1_s lab=cathode}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l_m1_b lab=well}
T {blocking element, 1 / 1, narrow and long so that it leaks little while it blocks and M3 with M4 carries many times its current at the same gate voltage} -260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -50 -100 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -30 -130 0 1 {name=l_m2_d lab=well}
C {devices/lab_pin.sym} -70 -100 0 0 {name=l_m2_g lab=cathode}
C {devices/lab_pin.sym} -30 -70 0 1 {name=l_m2_s lab=anode}
C {devices/lab_pin.sym} -30 -100 0 1 {name=l_m2_b lab=well}
T {well to anode while blocking, 4 / 0.5, small because its gate couples the cathode into the well when tap_n2 jumps} -10 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=M3 W=48 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l_m3_d lab=well}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l_m3_g lab=anode}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l_m3_s lab=stack}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l_m3_b lab=well}
T {well to cathode while conducting, 48 / 0.5 in four fingers. When S1 turns on, the cathode falls by several hundred mV within microseconds, before the element conducts, and M3 with M4 must move the well's charge with less than a threshold on their gates} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -100 0 0 {name=M4 W=48 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 -130 0 1 {name=l_m4_d lab=stack}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l_m4_g lab=anode}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l_m4_s lab=cathode}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l_m4_b lab=well}
T {as M3, in series with it to cut the leakage from the cathode while the element blocks} 490 -150 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=anode}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=cathode}
C {devices/iopin.sym} -600 -140 0 0 {name=p3 lab=well}
T {p-well 20 x 14 um in a 22.1 x 16.1 um deep n-well at vss with its n-well ring, junctions in muxn} -600 -40 0 0 0.2 0.2 {}
