v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 / 0.5, diode-connected, a quarter of a selector, so a selector holds the well while the hold current is far below a threshold} -460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -200 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {4 / 0.5, well to anode while forward, wide so the well follows small anode steps} -200 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 -200 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {4 / 0.5, well to cathode while blocking, wide so the well follows small cathode steps} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -200 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l1 lab=anode}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l2 lab=well}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l3 lab=cathode}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l4 lab=cathode}
C {devices/lab_pin.sym} -120 -230 0 1 {name=l5 lab=anode}
C {devices/lab_pin.sym} -120 -200 0 1 {name=l6 lab=well}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l7 lab=cathode}
C {devices/lab_pin.sym} -120 -170 0 1 {name=l8 lab=well}
C {devices/lab_pin.sym} 140 -230 0 1 {name=l9 lab=cathode}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l10 lab=well}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l11 lab=anode}
C {devices/lab_pin.sym} 140 -170 0 1 {name=l12 lab=well}
C {devices/iopin.sym} -700 -200 0 0 {name=p1 lab=anode}
C {devices/iopin.sym} -700 -170 0 0 {name=p2 lab=cathode}
C {devices/iopin.sym} -700 -140 0 0 {name=p3 lab=well}
T {C_W, 5 x 5 um, about three times the well's own capacitance, so the well follows a fast anode step that is too small to turn the selectors on} -460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 100 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 70 0 1 {name=l13 lab=well}
C {devices/lab_pin.sym} -400 130 0 1 {name=l14 lab=anode}
