v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.42 / 0.5, only drives the writer gate} -460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -200 0 0 {name=M1 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 0.5, only drives the writer gate} -200 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -200 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {2 / 0.5, beats the latch at 1.6 V of gate drive} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -200 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {2 / 0.5, beats the latch at 1.6 V of gate drive} 320 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -200 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 2, weak so the writer wins} 580 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -200 0 0 {name=M5 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 2, weak so the writer wins} 840 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=M6 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l1 lab=vddl}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l2 lab=vddl}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l4 lab=inb}
C {devices/lab_pin.sym} -120 -230 0 1 {name=l5 lab=inb}
C {devices/lab_pin.sym} -120 -200 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} -120 -170 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 140 -230 0 1 {name=l9 lab=outb}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 140 -170 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l15 lab=inb}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l20 lab=outb}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l23 lab=outb}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l24 lab=out}
C {devices/ipin.sym} -700 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -700 -170 0 0 {name=p2 lab=out}
C {devices/opin.sym} -700 -140 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -700 -110 0 0 {name=p4 lab=vddl}
C {devices/iopin.sym} -700 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -700 -50 0 0 {name=p6 lab=vss}
T {4 x 4 um on each output, because an output with no load was pulled 0.66 V below vss through the writer's gate when the vddl input fell in about 1 ns} -460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 320 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 290 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} -400 350 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 320 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 290 0 1 {name=l27 lab=outb}
C {devices/lab_pin.sym} -140 350 0 1 {name=l28 lab=vss}
