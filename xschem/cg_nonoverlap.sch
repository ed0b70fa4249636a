v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.5 / 10, slow rise sets the gap after phase_a falls} -220 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -100 0 0 {name=M1 W=0.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=phase_a}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l3 lab=slow_a}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=vdd}
T {1 / 0.5, fast fall} 80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -100 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l5 lab=slow_a}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 lab=phase_a}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=vss}
T {50 fF, gap timing} 380 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l9 lab=slow_a}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l10 lab=vss}
T {0.5 / 2, long to bound crowbar on the slow edge} 680 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -100 0 0 {name=M3 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l12 lab=slow_a}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l13 lab=late_a}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l14 lab=vdd}
T {0.5 / 2, long to bound crowbar on the slow edge} -220 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 100 0 0 {name=M4 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 1 {name=l15 lab=late_a}
C {devices/lab_pin.sym} -220 100 0 0 {name=l16 lab=slow_a}
C {devices/lab_pin.sym} -180 130 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} -180 100 0 1 {name=l18 lab=vss}
T {0.5 / 10, slow rise sets the gap after phase_b falls} 80 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 100 0 0 {name=M5 W=0.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 80 100 0 0 {name=l20 lab=phase_b}
C {devices/lab_pin.sym} 120 130 0 1 {name=l21 lab=slow_b}
C {devices/lab_pin.sym} 120 100 0 1 {name=l22 lab=vdd}
T {1 / 0.5, fast fall} 380 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l23 lab=slow_b}
C {devices/lab_pin.sym} 380 100 0 0 {name=l24 lab=phase_b}
C {devices/lab_pin.sym} 420 130 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l26 lab=vss}
T {50 fF, gap timing} 680 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 1 {name=l27 lab=slow_b}
C {devices/lab_pin.sym} 700 130 0 1 {name=l28 lab=vss}
T {0.5 / 2, long to bound crowbar on the slow edge} -220 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 300 0 0 {name=M7 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -220 300 0 0 {name=l30 lab=slow_b}
C {devices/lab_pin.sym} -180 330 0 1 {name=l31 lab=late_b}
C {devices/lab_pin.sym} -180 300 0 1 {name=l32 lab=vdd}
T {0.5 / 2, long to bound crowbar on the slow edge} 80 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 300 0 0 {name=M8 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l33 lab=late_b}
C {devices/lab_pin.sym} 80 300 0 0 {name=l34 lab=slow_b}
C {devices/lab_pin.sym} 120 330 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 120 300 0 1 {name=l36 lab=vss}
T {3 / 0.5, phi1 nor, stacked} 380 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=M9 W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=early_b}
C {devices/lab_pin.sym} 420 330 0 1 {name=l39 lab=p1}
C {devices/lab_pin.sym} 420 300 0 1 {name=l40 lab=vdd}
T {3 / 0.5, phi1 nor, stacked} 680 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 300 0 0 {name=M10 W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l41 lab=p1}
C {devices/lab_pin.sym} 680 300 0 0 {name=l42 lab=late_b}
C {devices/lab_pin.sym} 720 330 0 1 {name=l43 lab=phi1}
C {devices/lab_pin.sym} 720 300 0 1 {name=l44 lab=vdd}
T {1 / 0.5, phi1 nor} -220 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 500 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 470 0 1 {name=l45 lab=phi1}
C {devices/lab_pin.sym} -220 500 0 0 {name=l46 lab=early_b}
C {devices/lab_pin.sym} -180 530 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} -180 500 0 1 {name=l48 lab=vss}
T {1 / 0.5, phi1 nor} 80 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 500 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 1 {name=l49 lab=phi1}
C {devices/lab_pin.sym} 80 500 0 0 {name=l50 lab=late_b}
C {devices/lab_pin.sym} 120 530 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l52 lab=vss}
T {4 / 0.5, phi2 nor, stacked} 380 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 500 0 0 {name=M13 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 380 500 0 0 {name=l54 lab=run_n}
C {devices/lab_pin.sym} 420 530 0 1 {name=l55 lab=p2}
C {devices/lab_pin.sym} 420 500 0 1 {name=l56 lab=vdd}
T {4 / 0.5, phi2 nor, stacked} 680 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 500 0 0 {name=M14 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l57 lab=p2}
C {devices/lab_pin.sym} 680 500 0 0 {name=l58 lab=early_a}
C {devices/lab_pin.sym} 720 530 0 1 {name=l59 lab=p3}
C {devices/lab_pin.sym} 720 500 0 1 {name=l60 lab=vdd}
T {4 / 0.5, phi2 nor, stacked} -220 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 700 0 0 {name=M15 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 670 0 1 {name=l61 lab=p3}
C {devices/lab_pin.sym} -220 700 0 0 {name=l62 lab=late_a}
C {devices/lab_pin.sym} -180 730 0 1 {name=l63 lab=phi2}
C {devices/lab_pin.sym} -180 700 0 1 {name=l64 lab=vdd}
T {1 / 0.5, phi2 nor} 80 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 700 0 0 {name=M16 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 1 {name=l65 lab=phi2}
C {devices/lab_pin.sym} 80 700 0 0 {name=l66 lab=early_a}
C {devices/lab_pin.sym} 120 730 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 120 700 0 1 {name=l68 lab=vss}
T {1 / 0.5, phi2 nor} 380 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 700 0 0 {name=M17 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l69 lab=phi2}
C {devices/lab_pin.sym} 380 700 0 0 {name=l70 lab=late_a}
C {devices/lab_pin.sym} 420 730 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 420 700 0 1 {name=l72 lab=vss}
T {1 / 0.5, phi2 nor} 680 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 700 0 0 {name=M18 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l73 lab=phi2}
C {devices/lab_pin.sym} 680 700 0 0 {name=l74 lab=run_n}
C {devices/lab_pin.sym} 720 730 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 720 700 0 1 {name=l76 lab=vss}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=early_a}
C {devices/ipin.sym} -500 -170 0 0 {name=p2 lab=early_b}
C {devices/ipin.sym} -500 -140 0 0 {name=p3 lab=phase_a}
C {devices/ipin.sym} -500 -110 0 0 {name=p4 lab=phase_b}
C {devices/ipin.sym} -500 -80 0 0 {name=p5 lab=run_n}
C {devices/opin.sym} -500 -50 0 0 {name=p6 lab=phi1}
C {devices/opin.sym} -500 -20 0 0 {name=p7 lab=phi2}
C {devices/iopin.sym} -500 10 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -500 40 0 0 {name=p9 lab=vss}
