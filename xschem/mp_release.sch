v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.42 / 0.5, small load on phi1} -460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -200 0 0 {name=M1 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 0.5} -200 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 -200 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 0.5, small load on phi1} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -200 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 0.5} 320 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -200 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 0.5, drives only S_D1} 580 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -200 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 0.5, drives only S_D1} 840 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -200 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 0.5, small load on phi2} -460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 60 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 0.5, in series, so g2 is phi2 or relb} -200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 60 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 0.5, small load on phi2} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 60 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 0.5, holds S_D2 on between releases} 320 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 60 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 0.5, drives only S_D2} 580 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 60 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 0.5, drives only S_D2} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 60 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {S_D1, 0.42 / 1, gate at vdd caps cd at VDD - VTH} -460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 320 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {S_D2, 0.42 / 1, on between releases, so cd never floats} -200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 320 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {C_D, 38 x 38 um, about 2.9 pF, so a release from the held level takes about 20 cycles} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 320 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l3 lab=phi1}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l4 lab=g1b}
C {devices/lab_pin.sym} -120 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -120 -200 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l7 lab=rel}
C {devices/lab_pin.sym} -120 -170 0 1 {name=l8 lab=g1b}
C {devices/lab_pin.sym} 140 -230 0 1 {name=l9 lab=g1b}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l11 lab=phi1}
C {devices/lab_pin.sym} 140 -170 0 1 {name=l12 lab=x1}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l13 lab=x1}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l15 lab=rel}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l19 lab=g1b}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l20 lab=g1}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l21 lab=g1}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l23 lab=g1b}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} -380 30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -380 60 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} -420 60 0 0 {name=l27 lab=phi2}
C {devices/lab_pin.sym} -380 90 0 1 {name=l28 lab=y2}
C {devices/lab_pin.sym} -120 30 0 1 {name=l29 lab=y2}
C {devices/lab_pin.sym} -120 60 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} -160 60 0 0 {name=l31 lab=relb}
C {devices/lab_pin.sym} -120 90 0 1 {name=l32 lab=g2b}
C {devices/lab_pin.sym} 140 30 0 1 {name=l33 lab=g2b}
C {devices/lab_pin.sym} 140 60 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 100 60 0 0 {name=l35 lab=phi2}
C {devices/lab_pin.sym} 140 90 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 400 30 0 1 {name=l37 lab=g2b}
C {devices/lab_pin.sym} 400 60 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 360 60 0 0 {name=l39 lab=relb}
C {devices/lab_pin.sym} 400 90 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 660 30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 660 60 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 620 60 0 0 {name=l43 lab=g2b}
C {devices/lab_pin.sym} 660 90 0 1 {name=l44 lab=g2}
C {devices/lab_pin.sym} 920 30 0 1 {name=l45 lab=g2}
C {devices/lab_pin.sym} 920 60 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 880 60 0 0 {name=l47 lab=g2b}
C {devices/lab_pin.sym} 920 90 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} -380 290 0 1 {name=l49 lab=guard}
C {devices/lab_pin.sym} -380 320 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} -420 320 0 0 {name=l51 lab=g1}
C {devices/lab_pin.sym} -380 350 0 1 {name=l52 lab=cd}
C {devices/lab_pin.sym} -120 290 0 1 {name=l53 lab=cd}
C {devices/lab_pin.sym} -120 320 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} -160 320 0 0 {name=l55 lab=g2}
C {devices/lab_pin.sym} -120 350 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 120 290 0 1 {name=l57 lab=cd}
C {devices/lab_pin.sym} 120 350 0 1 {name=l58 lab=vss}
C {devices/ipin.sym} -700 -200 0 0 {name=p1 lab=rel}
C {devices/ipin.sym} -700 -230 0 0 {name=p7 lab=relb}
C {devices/ipin.sym} -700 -170 0 0 {name=p2 lab=phi1}
C {devices/ipin.sym} -700 -140 0 0 {name=p3 lab=phi2}
C {devices/iopin.sym} -700 -110 0 0 {name=p4 lab=electrode}
C {devices/iopin.sym} -700 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -700 -50 0 0 {name=p6 lab=vss}
T {0.42 / 1, gate at vdd keeps S_D1 off the electrode voltage, which cuts its gate-induced drain leakage} -460 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 580 0 0 {name=M15 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 550 0 1 {name=l59 lab=electrode}
C {devices/lab_pin.sym} -380 580 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} -420 580 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -380 610 0 1 {name=l62 lab=guard}
T {C_G, 4 x 4 um, gives the guard node a capacitance, so the solver cannot leave it at a stray level between two weak devices} -200 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 580 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 550 0 1 {name=l63 lab=guard}
C {devices/lab_pin.sym} -140 610 0 1 {name=l64 lab=vss}
