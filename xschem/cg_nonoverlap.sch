v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 / 0.5, phi1 pull-up while phase_a is high} -220 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -100 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=phase_b}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l3 lab=slow_b}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=vdd}
T {0.8 MOhm, slow rise into C1 sets the 50 ns gap} 80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -100 0 0 {name=R1 W=0.35 L=900 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l5 lab=slow_b}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l6 lab=phi1}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l7 lab=vss}
T {1 / 0.5, phi1 falls ahead of phase_a} 380 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l8 lab=phi1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l9 lab=early_b}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l11 lab=vss}
T {50 fF, the limiter and release gates add about 17 fF} 680 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l12 lab=phi1}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l13 lab=vss}
T {2 / 0.5, phi2 stays low while stopped} -220 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 100 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -220 100 0 0 {name=l15 lab=run_n}
C {devices/lab_pin.sym} -180 130 0 1 {name=l16 lab=p2}
C {devices/lab_pin.sym} -180 100 0 1 {name=l17 lab=vdd}
T {1 / 0.5, phi2 pull-up while phase_b is high} 80 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 100 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l18 lab=p2}
C {devices/lab_pin.sym} 80 100 0 0 {name=l19 lab=phase_a}
C {devices/lab_pin.sym} 120 130 0 1 {name=l20 lab=slow_a}
C {devices/lab_pin.sym} 120 100 0 1 {name=l21 lab=vdd}
T {0.8 MOhm, slow rise into C2 sets the 50 ns gap} 380 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R2 W=0.35 L=900 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 70 0 1 {name=l22 lab=slow_a}
C {devices/lab_pin.sym} 400 130 0 1 {name=l23 lab=phi2}
C {devices/lab_pin.sym} 380 100 0 0 {name=l24 lab=vss}
T {1 / 0.5, phi2 falls ahead of phase_b} 680 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=M16 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l25 lab=phi2}
C {devices/lab_pin.sym} 680 100 0 0 {name=l26 lab=early_a}
C {devices/lab_pin.sym} 720 130 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l28 lab=vss}
T {1 / 0.5, phi2 low while stopped} -220 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 300 0 0 {name=M18 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 1 {name=l29 lab=phi2}
C {devices/lab_pin.sym} -220 300 0 0 {name=l30 lab=run_n}
C {devices/lab_pin.sym} -180 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -180 300 0 1 {name=l32 lab=vss}
T {50 fF, the limiter and release gates add about 17 fF} 80 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 1 {name=l33 lab=phi2}
C {devices/lab_pin.sym} 100 330 0 1 {name=l34 lab=vss}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=early_a}
C {devices/ipin.sym} -500 -170 0 0 {name=p2 lab=early_b}
C {devices/ipin.sym} -500 -140 0 0 {name=p3 lab=phase_a}
C {devices/ipin.sym} -500 -110 0 0 {name=p4 lab=phase_b}
C {devices/ipin.sym} -500 -80 0 0 {name=p5 lab=run_n}
C {devices/opin.sym} -500 -50 0 0 {name=p6 lab=phi1}
C {devices/opin.sym} -500 -20 0 0 {name=p7 lab=phi2}
C {devices/iopin.sym} -500 10 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -500 40 0 0 {name=p9 lab=vss}
T {0.5 / 0.5, empties slow_b once phase_b is high} 380 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=M19 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l35 lab=slow_b}
C {devices/lab_pin.sym} 380 300 0 0 {name=l36 lab=phase_b}
C {devices/lab_pin.sym} 420 330 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l38 lab=vss}
T {0.5 / 0.5, empties slow_a once phase_a is high} 680 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=M20 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l39 lab=slow_a}
C {devices/lab_pin.sym} 680 300 0 0 {name=l40 lab=phase_a}
C {devices/lab_pin.sym} 720 330 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l42 lab=vss}
