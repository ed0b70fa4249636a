v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.42 / 1, long to cut crowbar on slow clock edges} -460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -200 0 0 {name=M1 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 1, long to cut crowbar on slow clock edges} -200 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 -200 0 0 {name=M2 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 1, long to cut crowbar on slow clock edges} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -200 0 0 {name=M3 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 1, gs falls only once gp is high (SP off)} 320 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -200 0 0 {name=M4 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 1, long to cut crowbar on slow clock edges} 580 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -200 0 0 {name=M5 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 1, long to cut crowbar on slow clock edges} 840 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=M6 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 1, holds SP off while deselected} -460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 60 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 1, gp falls only once gs is high (S off)} -200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 60 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 1, three in series for a high trip point} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 60 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 1, three in series for a high trip point} 320 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 60 0 0 {name=M10 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {S, 0.42 / 1, fills C_P in about 50 ns, and no faster, so chain-node edges stay slow against the well selectors} 580 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 60 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {SP, 0.42 / 1, as slow as S, gate at lo keeps cp above lo + VTP} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 60 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {C_P, 22 x 22 um, about 1 pF, bottom plate on the rail} -460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 320 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l1 lab=hi}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l2 lab=hi}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l4 lab=gs}
C {devices/lab_pin.sym} -120 -230 0 1 {name=l5 lab=hi}
C {devices/lab_pin.sym} -120 -200 0 1 {name=l6 lab=hi}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l7 lab=gp}
C {devices/lab_pin.sym} -120 -170 0 1 {name=l8 lab=gs}
C {devices/lab_pin.sym} 140 -230 0 1 {name=l9 lab=gs}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l10 lab=body}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 140 -170 0 1 {name=l12 lab=xs}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l13 lab=xs}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l14 lab=body}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l15 lab=gp}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l16 lab=lo}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l17 lab=hi}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l18 lab=hi}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l19 lab=b}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l20 lab=gp}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l21 lab=hi}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l22 lab=hi}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l23 lab=gs}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l24 lab=gp}
C {devices/lab_pin.sym} -380 30 0 1 {name=l25 lab=hi}
C {devices/lab_pin.sym} -380 60 0 1 {name=l26 lab=hi}
C {devices/lab_pin.sym} -420 60 0 0 {name=l27 lab=sel}
C {devices/lab_pin.sym} -380 90 0 1 {name=l28 lab=gp}
C {devices/lab_pin.sym} -120 30 0 1 {name=l29 lab=gp}
C {devices/lab_pin.sym} -120 60 0 1 {name=l30 lab=body}
C {devices/lab_pin.sym} -160 60 0 0 {name=l31 lab=gs}
C {devices/lab_pin.sym} -120 90 0 1 {name=l32 lab=xp1}
C {devices/lab_pin.sym} 140 30 0 1 {name=l33 lab=xp1}
C {devices/lab_pin.sym} 140 60 0 1 {name=l34 lab=body}
C {devices/lab_pin.sym} 100 60 0 0 {name=l35 lab=b}
C {devices/lab_pin.sym} 140 90 0 1 {name=l36 lab=xp2}
C {devices/lab_pin.sym} 400 30 0 1 {name=l37 lab=xp2}
C {devices/lab_pin.sym} 400 60 0 1 {name=l38 lab=body}
C {devices/lab_pin.sym} 360 60 0 0 {name=l39 lab=sel}
C {devices/lab_pin.sym} 400 90 0 1 {name=l40 lab=lo}
C {devices/lab_pin.sym} 660 30 0 1 {name=l41 lab=hi}
C {devices/lab_pin.sym} 660 60 0 1 {name=l42 lab=hi}
C {devices/lab_pin.sym} 620 60 0 0 {name=l43 lab=gs}
C {devices/lab_pin.sym} 660 90 0 1 {name=l44 lab=cp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l45 lab=cp}
C {devices/lab_pin.sym} 920 60 0 1 {name=l46 lab=hi}
C {devices/lab_pin.sym} 880 60 0 0 {name=l47 lab=gp}
C {devices/lab_pin.sym} 920 90 0 1 {name=l48 lab=node}
C {devices/lab_pin.sym} -400 290 0 1 {name=l49 lab=cp}
C {devices/lab_pin.sym} -400 350 0 1 {name=l50 lab=lo}
C {devices/ipin.sym} -700 -200 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -700 -170 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -700 -140 0 0 {name=p3 lab=sel}
C {devices/iopin.sym} -700 -110 0 0 {name=p4 lab=node}
C {devices/iopin.sym} -700 -80 0 0 {name=p5 lab=lo}
C {devices/iopin.sym} -700 -20 0 0 {name=p7 lab=body}
C {devices/iopin.sym} -700 -50 0 0 {name=p6 lab=hi}
C {devices/ipin.sym} -700 10 0 0 {name=p8 lab=hold}
C {devices/iopin.sym} -700 40 0 0 {name=p9 lab=keep}
T {0.42 / 1, holds xs at keep while gp is low} -460 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 580 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 550 0 1 {name=l51 lab=keep}
C {devices/lab_pin.sym} -380 580 0 1 {name=l52 lab=hi}
C {devices/lab_pin.sym} -420 580 0 0 {name=l53 lab=gp}
C {devices/lab_pin.sym} -380 610 0 1 {name=l54 lab=xs}
T {0.42 / 1, holds xp1 at keep while b is low} -200 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 580 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -120 550 0 1 {name=l55 lab=keep}
C {devices/lab_pin.sym} -120 580 0 1 {name=l56 lab=hi}
C {devices/lab_pin.sym} -160 580 0 0 {name=l57 lab=b}
C {devices/lab_pin.sym} -120 610 0 1 {name=l58 lab=xp1}
T {0.42 / 1, holds xp2 at keep while deselected} 60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 580 0 0 {name=M15 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 140 550 0 1 {name=l59 lab=keep}
C {devices/lab_pin.sym} 140 580 0 1 {name=l60 lab=hi}
C {devices/lab_pin.sym} 100 580 0 0 {name=l61 lab=sel}
C {devices/lab_pin.sym} 140 610 0 1 {name=l62 lab=xp2}
T {1 / 0.5, holds the node at hi while the tap above is selected, stiff enough that the first dump on the next chain node, coupled through D1 and its well capacitor, cannot lift it} 320 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 580 0 0 {name=M16 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 400 550 0 1 {name=l63 lab=hi}
C {devices/lab_pin.sym} 400 580 0 1 {name=l64 lab=hi}
C {devices/lab_pin.sym} 360 580 0 0 {name=l65 lab=hold}
C {devices/lab_pin.sym} 400 610 0 1 {name=l66 lab=node}
T {0.42 / 1, holds xp1 at keep while deselected, because b alone leaves it floating for half of each cycle} 580 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 580 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 550 0 1 {name=l67 lab=keep}
C {devices/lab_pin.sym} 660 580 0 1 {name=l68 lab=hi}
C {devices/lab_pin.sym} 620 580 0 0 {name=l69 lab=sel}
C {devices/lab_pin.sym} 660 610 0 1 {name=l70 lab=xp1}
