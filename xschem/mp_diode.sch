v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 / 0.5, diode-connected} -460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -200 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l1 lab=anode}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l2 lab=well}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l3 lab=cathode}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l4 lab=cathode}
T {4 / 0.5, well to rail while the cathode is a threshold below it. Pulled down, the well stops a threshold above the cathode.} -200 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 -200 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -120 -230 0 1 {name=l5 lab=well}
C {devices/lab_pin.sym} -120 -200 0 1 {name=l6 lab=well}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l7 lab=cathode}
C {devices/lab_pin.sym} -120 -170 0 1 {name=l8 lab=rail}
T {4 / 0.5, well to cathode once the cathode is a threshold above top} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -200 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 140 -230 0 1 {name=l9 lab=cathode}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l10 lab=well}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l11 lab=top}
C {devices/lab_pin.sym} 140 -170 0 1 {name=l12 lab=well}
T {1 / 0.5, ties the well to tie while tieb is low} 320 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -200 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l13 lab=tie}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l14 lab=tie}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l15 lab=tieb}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l16 lab=well}
T {rail driver, out at low while midb is high and at mid while it is low} -460 -20 0 0 0.2 0.2 {}
T {M6 0.42 / 1: midb stops near low + VTP until its shifter completes, where a 1 / 0.5 NMOS crowbarred mid into low; less gate than the 1 / 0.5, because more gate on midb latched the select-2 shifter closed at power-up} -460 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 60 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 30 0 1 {name=l17 lab=mid}
C {devices/lab_pin.sym} -380 60 0 1 {name=l18 lab=mid}
C {devices/lab_pin.sym} -420 60 0 0 {name=l19 lab=midb}
C {devices/lab_pin.sym} -380 90 0 1 {name=l20 lab=out}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 60 0 0 {name=M6 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -120 30 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} -120 60 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -160 60 0 0 {name=l23 lab=midb}
C {devices/lab_pin.sym} -120 90 0 1 {name=l24 lab=low}
C {devices/iopin.sym} -700 -200 0 0 {name=p1 lab=anode}
C {devices/iopin.sym} -700 -170 0 0 {name=p2 lab=cathode}
C {devices/iopin.sym} -700 -140 0 0 {name=p3 lab=well}
C {devices/iopin.sym} -700 -110 0 0 {name=p4 lab=rail}
C {devices/iopin.sym} -700 -80 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -700 -50 0 0 {name=p6 lab=low}
C {devices/iopin.sym} -700 -20 0 0 {name=p7 lab=mid}
C {devices/iopin.sym} -700 10 0 0 {name=p8 lab=midb}
C {devices/iopin.sym} -700 40 0 0 {name=p9 lab=top}
C {devices/iopin.sym} -700 70 0 0 {name=p10 lab=tie}
C {devices/iopin.sym} -700 100 0 0 {name=p11 lab=tieb}
C {devices/iopin.sym} -700 130 0 0 {name=p12 lab=vss}
T {C_W, 5 x 5 um, carries the well with fast anode steps and holds it while no tie does} -460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 320 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 290 0 1 {name=l25 lab=well}
C {devices/lab_pin.sym} -400 350 0 1 {name=l26 lab=anode}
