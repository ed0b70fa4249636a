v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 / 0.5, overpowers M3 from a 1.6 V gate} -220 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -100 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l1 lab=out_n}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=vss}
T {4 / 0.5, overpowers M4 from a 1.6 V gate} 80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -100 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=vss}
T {0.5 / 1, weak latch load} 380 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=M3 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=out}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l11 lab=out_n}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=vdd}
T {0.5 / 1, weak latch load} 680 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -100 0 0 {name=M4 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l14 lab=out_n}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l15 lab=out}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l16 lab=vdd}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -500 -170 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -500 -140 0 0 {name=p3 lab=out}
C {devices/opin.sym} -500 -110 0 0 {name=p4 lab=out_n}
C {devices/iopin.sym} -500 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -500 -50 0 0 {name=p6 lab=vss}
