v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 / 0.5, diode-connected, n-well on the anode: the electrode never stands more than a threshold above node3, even while tap_p3 droops under the other pair's ramp} -460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -200 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l1 lab=anode}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l2 lab=anode}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l3 lab=cathode}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l4 lab=cathode}
C {devices/iopin.sym} -700 -200 0 0 {name=p1 lab=anode}
C {devices/iopin.sym} -700 -170 0 0 {name=p2 lab=cathode}
