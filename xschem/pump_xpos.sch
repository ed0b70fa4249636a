v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 / 1, input switch, small for little crossing loss} -220 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -100 0 0 {name=M1 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l1 lab=fly_a}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=fly_b}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=nbody}
T {1 / 1, input switch} 80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -100 0 0 {name=M2 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l5 lab=fly_b}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 lab=fly_a}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l7 lab=in}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=nbody}
T {1 / 1, output switch, n-well at the stage output} 380 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=M3 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=fly_b}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l11 lab=fly_a}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=well_a}
T {1 / 1, output switch} 680 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -100 0 0 {name=M4 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l14 lab=fly_a}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l15 lab=fly_b}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l16 lab=well_b}
T {5 pF flying capacitor, bottom plate driven} -220 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 100 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} -200 70 0 1 {name=l17 lab=fly_a}
C {devices/lab_pin.sym} -200 130 0 1 {name=l18 lab=plate_a}
T {5 pF flying capacitor, bottom plate driven} 80 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 1 {name=l19 lab=fly_b}
C {devices/lab_pin.sym} 100 130 0 1 {name=l20 lab=plate_b}
T {10 pF reservoir, stacked on the input} 380 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 400 130 0 1 {name=l22 lab=in}
T {4 / 0.5, well to fly_a while fly_a is the higher} -220 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 300 0 0 {name=M5 W=4 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 1 {name=l30 lab=well_a}
C {devices/lab_pin.sym} -220 300 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} -180 330 0 1 {name=l32 lab=fly_a}
C {devices/lab_pin.sym} -180 300 0 1 {name=l33 lab=well_a}
T {4 / 0.5, well to out} 80 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 300 0 0 {name=M6 W=4 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l34 lab=well_a}
C {devices/lab_pin.sym} 80 300 0 0 {name=l35 lab=fly_a}
C {devices/lab_pin.sym} 120 330 0 1 {name=l36 lab=out}
C {devices/lab_pin.sym} 120 300 0 1 {name=l37 lab=well_a}
T {4 / 0.5, well to fly_b while fly_b is the higher} 380 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=M7 W=4 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l38 lab=well_b}
C {devices/lab_pin.sym} 380 300 0 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 420 330 0 1 {name=l40 lab=fly_b}
C {devices/lab_pin.sym} 420 300 0 1 {name=l41 lab=well_b}
T {4 / 0.5, well to out} 680 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 300 0 0 {name=M8 W=4 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l42 lab=well_b}
C {devices/lab_pin.sym} 680 300 0 0 {name=l43 lab=fly_b}
C {devices/lab_pin.sym} 720 330 0 1 {name=l44 lab=out}
C {devices/lab_pin.sym} 720 300 0 1 {name=l45 lab=well_b}
C {devices/iopin.sym} -500 10 0 0 {name=p8 lab=well_a}
C {devices/iopin.sym} -500 40 0 0 {name=p9 lab=well_b}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=plate_a}
C {devices/ipin.sym} -500 -170 0 0 {name=p2 lab=plate_b}
C {devices/iopin.sym} -500 -140 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -500 -110 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -500 -80 0 0 {name=p5 lab=fly_a}
C {devices/iopin.sym} -500 -50 0 0 {name=p6 lab=fly_b}
C {devices/iopin.sym} -500 -20 0 0 {name=p7 lab=nbody}
T {200 kOhm, holds the well at out while both selectors are off} -220 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 500 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 470 0 1 {name=l46 lab=well_a}
C {devices/lab_pin.sym} -200 530 0 1 {name=l47 lab=out}
C {devices/lab_pin.sym} -220 500 0 0 {name=l48 lab=well_a}
T {200 kOhm, holds the well at out while both selectors are off} 80 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 500 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 470 0 1 {name=l49 lab=well_b}
C {devices/lab_pin.sym} 100 530 0 1 {name=l50 lab=out}
C {devices/lab_pin.sym} 80 500 0 0 {name=l51 lab=well_b}
