v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 / 0.5 writer, drain sees two domains (rated 10.5 V)} -460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -200 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {1 / 0.5 writer, drain sees two domains (rated 10.5 V)} -200 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -200 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {2 / 0.5 clamp, stops outb near mid + VTP so no gate sees two domains} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -200 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {2 / 0.5 clamp, stops out near mid + VTP so no gate sees two domains} 320 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -200 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 20, weak against the clamp, so a domain still below VTP at start-up draws nA, not tens of nA} 580 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -200 0 0 {name=M5 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 20, weak against the clamp, so a domain still below VTP at start-up draws nA, not tens of nA} 840 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=M6 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 1, keeper gated by the writer node, so it never fights the latch} -460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 60 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {0.42 / 1, keeper gated by the writer node, so it never fights the latch} -200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 60 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l1 lab=pullb}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l2 lab=bot_body}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l4 lab=bot}
C {devices/lab_pin.sym} -120 -230 0 1 {name=l5 lab=pull}
C {devices/lab_pin.sym} -120 -200 0 1 {name=l6 lab=bot_body}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l7 lab=inb}
C {devices/lab_pin.sym} -120 -170 0 1 {name=l8 lab=bot}
C {devices/lab_pin.sym} 140 -230 0 1 {name=l9 lab=outb}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l10 lab=top}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 140 -170 0 1 {name=l12 lab=pullb}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l14 lab=top}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l15 lab=mid}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l16 lab=pull}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l17 lab=top}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l18 lab=top}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l20 lab=outb}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l21 lab=top}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l22 lab=top}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l23 lab=outb}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l24 lab=out}
C {devices/lab_pin.sym} -380 30 0 1 {name=l25 lab=outb}
C {devices/lab_pin.sym} -380 60 0 1 {name=l26 lab=mid_body}
C {devices/lab_pin.sym} -420 60 0 0 {name=l27 lab=pull}
C {devices/lab_pin.sym} -380 90 0 1 {name=l28 lab=mid}
C {devices/lab_pin.sym} -120 30 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} -120 60 0 1 {name=l30 lab=mid_body}
C {devices/lab_pin.sym} -160 60 0 0 {name=l31 lab=pullb}
C {devices/lab_pin.sym} -120 90 0 1 {name=l32 lab=mid}
C {devices/ipin.sym} -700 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -700 -170 0 0 {name=p2 lab=inb}
C {devices/opin.sym} -700 -140 0 0 {name=p3 lab=out}
C {devices/opin.sym} -700 -110 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -700 -80 0 0 {name=p5 lab=bot}
C {devices/iopin.sym} -700 -50 0 0 {name=p6 lab=mid}
C {devices/iopin.sym} -700 -20 0 0 {name=p7 lab=top}
C {devices/iopin.sym} -700 10 0 0 {name=p8 lab=bot_body}
C {devices/iopin.sym} -700 40 0 0 {name=p9 lab=mid_body}
