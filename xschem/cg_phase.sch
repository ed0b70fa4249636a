v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 / 0.5, first stage} -220 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -100 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=set}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l3 lab=early_b}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=vdd}
T {1 / 0.5, first stage} 80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -100 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l5 lab=early_b}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 lab=set}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=vss}
T {2 / 0.5, first stage} 380 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=set_n}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l11 lab=early_a}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=vdd}
T {1 / 0.5, first stage} 680 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -100 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l13 lab=early_a}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l14 lab=set_n}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l16 lab=vss}
T {0.5 / 2, weak cross-coupling pulls the two edges together} -220 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 100 0 0 {name=M5 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -220 100 0 0 {name=l18 lab=early_b}
C {devices/lab_pin.sym} -180 130 0 1 {name=l19 lab=early_a}
C {devices/lab_pin.sym} -180 100 0 1 {name=l20 lab=vdd}
T {0.5 / 2, weak cross-coupling} 80 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=M6 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l21 lab=early_a}
C {devices/lab_pin.sym} 80 100 0 0 {name=l22 lab=early_b}
C {devices/lab_pin.sym} 120 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 120 100 0 1 {name=l24 lab=vss}
T {0.5 / 2, weak cross-coupling} 380 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 100 0 0 {name=M7 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 380 100 0 0 {name=l26 lab=early_a}
C {devices/lab_pin.sym} 420 130 0 1 {name=l27 lab=early_b}
C {devices/lab_pin.sym} 420 100 0 1 {name=l28 lab=vdd}
T {0.5 / 2, weak cross-coupling} 680 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=M8 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l29 lab=early_b}
C {devices/lab_pin.sym} 680 100 0 0 {name=l30 lab=early_a}
C {devices/lab_pin.sym} 720 130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l32 lab=vss}
T {10 / 0.5 nf 2, drives both stage-1 plates a} -220 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 300 0 0 {name=M9 W=10 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -220 300 0 0 {name=l34 lab=early_b}
C {devices/lab_pin.sym} -180 330 0 1 {name=l35 lab=phase_a}
C {devices/lab_pin.sym} -180 300 0 1 {name=l36 lab=vdd}
T {1.5 / 0.5, weak pull-down so the phases cross near mid-rail} 80 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 300 0 0 {name=M10 W=1.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l37 lab=phase_a}
C {devices/lab_pin.sym} 80 300 0 0 {name=l38 lab=early_b}
C {devices/lab_pin.sym} 120 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 120 300 0 1 {name=l40 lab=vss}
T {10 / 0.5 nf 2, drives both stage-1 plates b} 380 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=M11 W=10 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 lab=early_a}
C {devices/lab_pin.sym} 420 330 0 1 {name=l43 lab=phase_b}
C {devices/lab_pin.sym} 420 300 0 1 {name=l44 lab=vdd}
T {1.5 / 0.5, weak pull-down so the phases cross near mid-rail} 680 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=M12 W=1.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l45 lab=phase_b}
C {devices/lab_pin.sym} 680 300 0 0 {name=l46 lab=early_a}
C {devices/lab_pin.sym} 720 330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l48 lab=vss}
T {1 / 0.5, holds set low while stopped} 980 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -100 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l49 lab=set}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l50 lab=run_n}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l52 lab=vss}
T {2 / 0.5, holds set_n high while stopped} 980 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 100 0 0 {name=M14 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 980 100 0 0 {name=l54 lab=run}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l55 lab=set_n}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l56 lab=vdd}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=set}
C {devices/ipin.sym} -500 -170 0 0 {name=p2 lab=set_n}
C {devices/opin.sym} -500 -140 0 0 {name=p3 lab=early_a}
C {devices/opin.sym} -500 -110 0 0 {name=p4 lab=early_b}
C {devices/opin.sym} -500 -80 0 0 {name=p5 lab=phase_a}
C {devices/opin.sym} -500 -50 0 0 {name=p6 lab=phase_b}
C {devices/ipin.sym} -500 -260 0 0 {name=p9 lab=run}
C {devices/ipin.sym} -500 -230 0 0 {name=p10 lab=run_n}
C {devices/iopin.sym} -500 -20 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -500 10 0 0 {name=p8 lab=vss}
