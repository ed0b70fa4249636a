v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -100 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l_m1_s lab=vddl}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l_m1_b lab=vddl}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l_m1_g lab=in}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l_m1_d lab=inb}
T {input inverter for the complement, 1 / 0.5} -260 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -50 -100 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -30 -130 0 1 {name=l_m2_d lab=inb}
C {devices/lab_pin.sym} -70 -100 0 0 {name=l_m2_g lab=in}
C {devices/lab_pin.sym} -30 -70 0 1 {name=l_m2_s lab=vss}
C {devices/lab_pin.sym} -30 -100 0 1 {name=l_m2_b lab=vss}
T {minimum width} -10 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l_m3_d lab=outb}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l_m3_g lab=in}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l_m3_s lab=vss}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l_m3_b lab=vss}
T {1 / 0.5, overpowers the latch at vddl 1.6 V} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -100 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 -130 0 1 {name=l_m4_d lab=out}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l_m4_g lab=inb}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l_m4_s lab=vss}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l_m4_b lab=vss}
T {1 / 0.5, as M3} 490 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 120 0 0 {name=M5 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 90 0 1 {name=l_m5_s lab=vdd}
C {devices/lab_pin.sym} -280 120 0 1 {name=l_m5_b lab=vdd}
C {devices/lab_pin.sym} -320 120 0 0 {name=l_m5_g lab=out}
C {devices/lab_pin.sym} -280 150 0 1 {name=l_m5_d lab=outb}
T {weak latch load, 0.42 / 2} -260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -50 120 0 0 {name=M6 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -30 90 0 1 {name=l_m6_s lab=vdd}
C {devices/lab_pin.sym} -30 120 0 1 {name=l_m6_b lab=vdd}
C {devices/lab_pin.sym} -70 120 0 0 {name=l_m6_g lab=outb}
C {devices/lab_pin.sym} -30 150 0 1 {name=l_m6_d lab=out}
T {weak latch load, 0.42 / 2} -10 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 120 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 90 0 1 {name=l_c1_p lab=out}
C {devices/lab_pin.sym} 200 150 0 1 {name=l_c1_m lab=vss}
T {3 x 3 um, about 20 fF, absorbs the input kick} 240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 120 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 90 0 1 {name=l_c2_p lab=outb}
C {devices/lab_pin.sym} 450 150 0 1 {name=l_c2_m lab=vss}
T {as C1} 490 70 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -170 0 0 {name=p2 lab=out}
C {devices/opin.sym} -600 -140 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -600 -110 0 0 {name=p4 lab=vddl}
C {devices/iopin.sym} -600 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -50 0 0 {name=p6 lab=vss}
