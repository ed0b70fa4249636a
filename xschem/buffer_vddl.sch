v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 / 0.5 and 1 / 0.5, light load on the bridge} -240 -140 0 0 0.2 0.2 {}
T {8 / 0.5 and 4 / 0.5, drives the shifter inputs and wire} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 -60 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 60 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -60 0 0 {name=M3 W=8 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 60 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -140 -90 0 1 {name=l1 lab=vddl}
C {devices/lab_pin.sym} -140 -60 0 1 {name=l2 lab=vddl}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} -140 -30 0 1 {name=l4 lab=mid}
C {devices/lab_pin.sym} -140 30 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} -180 60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -140 60 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -140 90 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 160 -90 0 1 {name=l9 lab=vddl}
C {devices/lab_pin.sym} 160 -60 0 1 {name=l10 lab=vddl}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l12 lab=out}
C {devices/lab_pin.sym} 160 30 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 120 60 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 160 60 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 160 90 0 1 {name=l16 lab=vss}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=in}
C {devices/opin.sym} -340 -100 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=vddl}
C {devices/iopin.sym} -400 -30 0 0 {name=p4 lab=vss}
