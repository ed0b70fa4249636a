v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 / 0.5, clock inverter} -220 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -100 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l1 lab=vddl}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=clock}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l3 lab=clock_n}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=vddl}
T {0.5 / 0.5, clock inverter} 80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -100 0 0 {name=M2 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l5 lab=clock_n}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 lab=clock}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=vss}
T {1 / 0.5, master input} 380 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 lab=vddl}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=clock_n}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l11 lab=m1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=vddl}
T {1 / 0.5, master input} 680 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -100 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l13 lab=m1}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l14 lab=run}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l15 lab=master}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l16 lab=vddl}
T {0.5 / 0.5, master input} -220 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 100 0 0 {name=M5 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 1 {name=l17 lab=master}
C {devices/lab_pin.sym} -220 100 0 0 {name=l18 lab=run}
C {devices/lab_pin.sym} -180 130 0 1 {name=l19 lab=m2}
C {devices/lab_pin.sym} -180 100 0 1 {name=l20 lab=vss}
T {0.5 / 0.5, master input} 80 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=M6 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l21 lab=m2}
C {devices/lab_pin.sym} 80 100 0 0 {name=l22 lab=clock}
C {devices/lab_pin.sym} 120 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 120 100 0 1 {name=l24 lab=vss}
T {1 / 0.5, master keeper} 380 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 100 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l25 lab=vddl}
C {devices/lab_pin.sym} 380 100 0 0 {name=l26 lab=master}
C {devices/lab_pin.sym} 420 130 0 1 {name=l27 lab=master_n}
C {devices/lab_pin.sym} 420 100 0 1 {name=l28 lab=vddl}
T {0.5 / 0.5, master keeper} 680 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=M8 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l29 lab=master_n}
C {devices/lab_pin.sym} 680 100 0 0 {name=l30 lab=master}
C {devices/lab_pin.sym} 720 130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l32 lab=vss}
T {0.5 / 1, weak master feedback} -220 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 300 0 0 {name=M9 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 1 {name=l33 lab=vddl}
C {devices/lab_pin.sym} -220 300 0 0 {name=l34 lab=clock}
C {devices/lab_pin.sym} -180 330 0 1 {name=l35 lab=m3}
C {devices/lab_pin.sym} -180 300 0 1 {name=l36 lab=vddl}
T {0.5 / 1, weak master feedback} 80 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 300 0 0 {name=M10 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l37 lab=m3}
C {devices/lab_pin.sym} 80 300 0 0 {name=l38 lab=master_n}
C {devices/lab_pin.sym} 120 330 0 1 {name=l39 lab=master}
C {devices/lab_pin.sym} 120 300 0 1 {name=l40 lab=vddl}
T {0.5 / 1, weak master feedback} 380 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=M11 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l41 lab=master}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 lab=master_n}
C {devices/lab_pin.sym} 420 330 0 1 {name=l43 lab=m4}
C {devices/lab_pin.sym} 420 300 0 1 {name=l44 lab=vss}
T {0.5 / 1, weak master feedback} 680 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=M12 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l45 lab=m4}
C {devices/lab_pin.sym} 680 300 0 0 {name=l46 lab=clock_n}
C {devices/lab_pin.sym} 720 330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l48 lab=vss}
T {1 / 0.5, slave input} -220 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 500 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 470 0 1 {name=l49 lab=vddl}
C {devices/lab_pin.sym} -220 500 0 0 {name=l50 lab=clock}
C {devices/lab_pin.sym} -180 530 0 1 {name=l51 lab=s1}
C {devices/lab_pin.sym} -180 500 0 1 {name=l52 lab=vddl}
T {1 / 0.5, slave input} 80 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 500 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 1 {name=l53 lab=s1}
C {devices/lab_pin.sym} 80 500 0 0 {name=l54 lab=master_n}
C {devices/lab_pin.sym} 120 530 0 1 {name=l55 lab=run_n}
C {devices/lab_pin.sym} 120 500 0 1 {name=l56 lab=vddl}
T {0.5 / 0.5, slave input} 380 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 500 0 0 {name=M15 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l57 lab=run_n}
C {devices/lab_pin.sym} 380 500 0 0 {name=l58 lab=master_n}
C {devices/lab_pin.sym} 420 530 0 1 {name=l59 lab=s2}
C {devices/lab_pin.sym} 420 500 0 1 {name=l60 lab=vss}
T {0.5 / 0.5, slave input} 680 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 500 0 0 {name=M16 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l61 lab=s2}
C {devices/lab_pin.sym} 680 500 0 0 {name=l62 lab=clock_n}
C {devices/lab_pin.sym} 720 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 720 500 0 1 {name=l64 lab=vss}
T {2 / 0.5, drives the run shifter and the gate} -220 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 700 0 0 {name=M17 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 670 0 1 {name=l65 lab=vddl}
C {devices/lab_pin.sym} -220 700 0 0 {name=l66 lab=run_n}
C {devices/lab_pin.sym} -180 730 0 1 {name=l67 lab=run_s}
C {devices/lab_pin.sym} -180 700 0 1 {name=l68 lab=vddl}
T {1 / 0.5, drives the run shifter and the gate} 80 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 700 0 0 {name=M18 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 1 {name=l69 lab=run_s}
C {devices/lab_pin.sym} 80 700 0 0 {name=l70 lab=run_n}
C {devices/lab_pin.sym} 120 730 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 120 700 0 1 {name=l72 lab=vss}
T {0.5 / 1, weak slave feedback} 380 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 700 0 0 {name=M19 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l73 lab=vddl}
C {devices/lab_pin.sym} 380 700 0 0 {name=l74 lab=clock_n}
C {devices/lab_pin.sym} 420 730 0 1 {name=l75 lab=s3}
C {devices/lab_pin.sym} 420 700 0 1 {name=l76 lab=vddl}
T {0.5 / 1, weak slave feedback} 680 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 700 0 0 {name=M20 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l77 lab=s3}
C {devices/lab_pin.sym} 680 700 0 0 {name=l78 lab=run_s}
C {devices/lab_pin.sym} 720 730 0 1 {name=l79 lab=run_n}
C {devices/lab_pin.sym} 720 700 0 1 {name=l80 lab=vddl}
T {0.5 / 1, weak slave feedback} -220 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 900 0 0 {name=M21 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 870 0 1 {name=l81 lab=run_n}
C {devices/lab_pin.sym} -220 900 0 0 {name=l82 lab=run_s}
C {devices/lab_pin.sym} -180 930 0 1 {name=l83 lab=s4}
C {devices/lab_pin.sym} -180 900 0 1 {name=l84 lab=vss}
T {0.5 / 1, weak slave feedback} 80 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 900 0 0 {name=M22 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 1 {name=l85 lab=s4}
C {devices/lab_pin.sym} 80 900 0 0 {name=l86 lab=clock}
C {devices/lab_pin.sym} 120 930 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 120 900 0 1 {name=l88 lab=vss}
T {2 / 0.5, gate nand} 380 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 900 0 0 {name=M23 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l89 lab=vddl}
C {devices/lab_pin.sym} 380 900 0 0 {name=l90 lab=clock}
C {devices/lab_pin.sym} 420 930 0 1 {name=l91 lab=gate_n}
C {devices/lab_pin.sym} 420 900 0 1 {name=l92 lab=vddl}
T {2 / 0.5, gate nand} 680 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 900 0 0 {name=M24 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 1 {name=l93 lab=vddl}
C {devices/lab_pin.sym} 680 900 0 0 {name=l94 lab=run_s}
C {devices/lab_pin.sym} 720 930 0 1 {name=l95 lab=gate_n}
C {devices/lab_pin.sym} 720 900 0 1 {name=l96 lab=vddl}
T {2 / 0.5, gate nand, stacked} -220 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 1100 0 0 {name=M25 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 1070 0 1 {name=l97 lab=gate_n}
C {devices/lab_pin.sym} -220 1100 0 0 {name=l98 lab=clock}
C {devices/lab_pin.sym} -180 1130 0 1 {name=l99 lab=g1}
C {devices/lab_pin.sym} -180 1100 0 1 {name=l100 lab=vss}
T {2 / 0.5, gate nand, stacked} 80 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1100 0 0 {name=M26 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l101 lab=g1}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l102 lab=run_s}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l104 lab=vss}
T {4 / 0.5, drives the shifter input} 380 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1100 0 0 {name=M27 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l105 lab=vddl}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l106 lab=gate_n}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l107 lab=gate}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l108 lab=vddl}
T {2 / 0.5, drives the shifter input} 680 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1100 0 0 {name=M28 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l109 lab=gate}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l110 lab=gate_n}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l112 lab=vss}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=clock}
C {devices/ipin.sym} -500 -170 0 0 {name=p2 lab=run}
C {devices/opin.sym} -500 -140 0 0 {name=p3 lab=gate}
C {devices/opin.sym} -500 -110 0 0 {name=p4 lab=gate_n}
C {devices/opin.sym} -500 -80 0 0 {name=p5 lab=run_s}
C {devices/opin.sym} -500 -50 0 0 {name=p6 lab=run_n}
C {devices/iopin.sym} -500 -20 0 0 {name=p7 lab=vddl}
C {devices/iopin.sym} -500 10 0 0 {name=p8 lab=vss}
T {18 fF, holds the stack node against gate kick} -220 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1300 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 1270 0 1 {name=l113 lab=m1}
C {devices/lab_pin.sym} -200 1330 0 1 {name=l114 lab=vddl}
T {18 fF, holds the stack node against gate kick} 80 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1300 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1270 0 1 {name=l115 lab=m2}
C {devices/lab_pin.sym} 100 1330 0 1 {name=l116 lab=vss}
T {18 fF, holds the stack node against gate kick} 380 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1300 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1270 0 1 {name=l117 lab=m3}
C {devices/lab_pin.sym} 400 1330 0 1 {name=l118 lab=vddl}
T {18 fF, holds the stack node against gate kick} 680 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1300 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1270 0 1 {name=l119 lab=m4}
C {devices/lab_pin.sym} 700 1330 0 1 {name=l120 lab=vss}
T {18 fF, holds the stack node against gate kick} -220 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1500 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 1470 0 1 {name=l121 lab=s1}
C {devices/lab_pin.sym} -200 1530 0 1 {name=l122 lab=vddl}
T {18 fF, holds the stack node against gate kick} 80 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1500 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1470 0 1 {name=l123 lab=s2}
C {devices/lab_pin.sym} 100 1530 0 1 {name=l124 lab=vss}
T {18 fF, holds the stack node against gate kick} 380 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=C7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 1 {name=l125 lab=s3}
C {devices/lab_pin.sym} 400 1530 0 1 {name=l126 lab=vddl}
T {18 fF, holds the stack node against gate kick} 680 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1500 0 0 {name=C8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l127 lab=s4}
C {devices/lab_pin.sym} 700 1530 0 1 {name=l128 lab=vss}
T {18 fF, holds the nand stack node against gate kick} 980 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1500 0 0 {name=C9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 1 {name=l129 lab=g1}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l130 lab=vss}
T {clocked devices sit at the rails, so a stack node never shares charge with master or run_n} -220 -230 0 0 0.2 0.2 {}
