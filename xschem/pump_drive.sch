v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 / 0.5, plate driver, n-well at the domain top} -220 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -100 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l1 lab=high}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=in_a}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l3 lab=out_a}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=high}
T {2 / 0.5, plate driver} 80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -100 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l5 lab=out_a}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 lab=in_a}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l7 lab=low}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=nbody}
T {4 / 0.5, plate driver} 380 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 lab=high}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=in_b}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l11 lab=out_b}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=high}
T {2 / 0.5, plate driver} 680 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -100 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l13 lab=out_b}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l14 lab=in_b}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l15 lab=low}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l16 lab=nbody}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=in_a}
C {devices/ipin.sym} -500 -170 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} -500 -140 0 0 {name=p3 lab=out_a}
C {devices/opin.sym} -500 -110 0 0 {name=p4 lab=out_b}
C {devices/iopin.sym} -500 -80 0 0 {name=p5 lab=high}
C {devices/iopin.sym} -500 -50 0 0 {name=p6 lab=low}
C {devices/iopin.sym} -500 -20 0 0 {name=p7 lab=nbody}
T {1 / 0.5, low_well to low while high is above it} -220 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 100 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 1 {name=l17 lab=low_well}
C {devices/lab_pin.sym} -220 100 0 0 {name=l18 lab=high}
C {devices/lab_pin.sym} -180 130 0 1 {name=l19 lab=low}
C {devices/lab_pin.sym} -180 100 0 1 {name=l20 lab=low_well}
T {1 / 0.5, low_well to high while low is above it} 80 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l21 lab=low_well}
C {devices/lab_pin.sym} 80 100 0 0 {name=l22 lab=low}
C {devices/lab_pin.sym} 120 130 0 1 {name=l23 lab=high}
C {devices/lab_pin.sym} 120 100 0 1 {name=l24 lab=low_well}
C {devices/iopin.sym} -500 10 0 0 {name=p8 lab=low_well}
