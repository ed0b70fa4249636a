v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -100 0 0 {name=M1 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l_m1_s lab=source}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l_m1_b lab=vss}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l_m1_g lab=gate}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l_m1_d lab=guard}
T {S0, 1 / 1, n-well at vss, drain held near tap_n1 + VTP by the guard} -260 -150 0 0 0.2 0.2 {}
T {R_0, drawn as R_N} -310 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 280 0 0 {name=R1 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 250 0 1 {name=l_r1_p lab=vss}
C {devices/lab_pin.sym} -300 310 0 1 {name=l_r1_m lab=chain_1}
C {devices/lab_pin.sym} -320 280 0 0 {name=l_r1_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} -220 280 0 0 {name=R2 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -220 250 0 1 {name=l_r2_p lab=chain_1}
C {devices/lab_pin.sym} -220 310 0 1 {name=l_r2_m lab=chain_2}
C {devices/lab_pin.sym} -240 280 0 0 {name=l_r2_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} -140 280 0 0 {name=R3 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 250 0 1 {name=l_r3_p lab=chain_2}
C {devices/lab_pin.sym} -140 310 0 1 {name=l_r3_m lab=chain_3}
C {devices/lab_pin.sym} -160 280 0 0 {name=l_r3_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} -60 280 0 0 {name=R4 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -60 250 0 1 {name=l_r4_p lab=chain_3}
C {devices/lab_pin.sym} -60 310 0 1 {name=l_r4_m lab=chain_4}
C {devices/lab_pin.sym} -80 280 0 0 {name=l_r4_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 280 0 0 {name=R5 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l_r5_p lab=chain_4}
C {devices/lab_pin.sym} 20 310 0 1 {name=l_r5_m lab=chain_5}
C {devices/lab_pin.sym} 0 280 0 0 {name=l_r5_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 280 0 0 {name=R6 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 250 0 1 {name=l_r6_p lab=chain_5}
C {devices/lab_pin.sym} 100 310 0 1 {name=l_r6_m lab=chain_6}
C {devices/lab_pin.sym} 80 280 0 0 {name=l_r6_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 280 0 0 {name=R7 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 250 0 1 {name=l_r7_p lab=chain_6}
C {devices/lab_pin.sym} 180 310 0 1 {name=l_r7_m lab=chain_7}
C {devices/lab_pin.sym} 160 280 0 0 {name=l_r7_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 280 0 0 {name=R8 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 250 0 1 {name=l_r8_p lab=chain_7}
C {devices/lab_pin.sym} 260 310 0 1 {name=l_r8_m lab=chain_8}
C {devices/lab_pin.sym} 240 280 0 0 {name=l_r8_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 340 280 0 0 {name=R9 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 250 0 1 {name=l_r9_p lab=chain_8}
C {devices/lab_pin.sym} 340 310 0 1 {name=l_r9_m lab=chain_9}
C {devices/lab_pin.sym} 320 280 0 0 {name=l_r9_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 280 0 0 {name=R10 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 250 0 1 {name=l_r10_p lab=chain_9}
C {devices/lab_pin.sym} 420 310 0 1 {name=l_r10_m lab=chain_10}
C {devices/lab_pin.sym} 400 280 0 0 {name=l_r10_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 280 0 0 {name=R11 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 250 0 1 {name=l_r11_p lab=chain_10}
C {devices/lab_pin.sym} 500 310 0 1 {name=l_r11_m lab=chain_11}
C {devices/lab_pin.sym} 480 280 0 0 {name=l_r11_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 280 0 0 {name=R12 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 250 0 1 {name=l_r12_p lab=chain_11}
C {devices/lab_pin.sym} 580 310 0 1 {name=l_r12_m lab=chain_12}
C {devices/lab_pin.sym} 560 280 0 0 {name=l_r12_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 280 0 0 {name=R13 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 250 0 1 {name=l_r13_p lab=chain_12}
C {devices/lab_pin.sym} 660 310 0 1 {name=l_r13_m lab=chain_13}
C {devices/lab_pin.sym} 640 280 0 0 {name=l_r13_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 280 0 0 {name=R14 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 250 0 1 {name=l_r14_p lab=chain_13}
C {devices/lab_pin.sym} 740 310 0 1 {name=l_r14_m lab=chain_14}
C {devices/lab_pin.sym} 720 280 0 0 {name=l_r14_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 280 0 0 {name=R15 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 250 0 1 {name=l_r15_p lab=chain_14}
C {devices/lab_pin.sym} 820 310 0 1 {name=l_r15_m lab=chain_15}
C {devices/lab_pin.sym} 800 280 0 0 {name=l_r15_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 280 0 0 {name=R16 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 250 0 1 {name=l_r16_p lab=chain_15}
C {devices/lab_pin.sym} 900 310 0 1 {name=l_r16_m lab=chain_16}
C {devices/lab_pin.sym} 880 280 0 0 {name=l_r16_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 280 0 0 {name=R17 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 250 0 1 {name=l_r17_p lab=chain_16}
C {devices/lab_pin.sym} 980 310 0 1 {name=l_r17_m lab=chain_17}
C {devices/lab_pin.sym} 960 280 0 0 {name=l_r17_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1060 280 0 0 {name=R18 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l_r18_p lab=chain_17}
C {devices/lab_pin.sym} 1060 310 0 1 {name=l_r18_m lab=chain_18}
C {devices/lab_pin.sym} 1040 280 0 0 {name=l_r18_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 280 0 0 {name=R19 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 250 0 1 {name=l_r19_p lab=chain_18}
C {devices/lab_pin.sym} 1140 310 0 1 {name=l_r19_m lab=chain_19}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l_r19_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 280 0 0 {name=R20 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l_r20_p lab=chain_19}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l_r20_m lab=chain_20}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l_r20_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 280 0 0 {name=R21 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l_r21_p lab=chain_20}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l_r21_m lab=chain_21}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l_r21_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 280 0 0 {name=R22 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l_r22_p lab=chain_21}
C {devices/lab_pin.sym} 1380 310 0 1 {name=l_r22_m lab=chain_22}
C {devices/lab_pin.sym} 1360 280 0 0 {name=l_r22_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 280 0 0 {name=R23 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 250 0 1 {name=l_r23_p lab=chain_22}
C {devices/lab_pin.sym} 1460 310 0 1 {name=l_r23_m lab=chain_23}
C {devices/lab_pin.sym} 1440 280 0 0 {name=l_r23_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1540 280 0 0 {name=R24 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 250 0 1 {name=l_r24_p lab=chain_23}
C {devices/lab_pin.sym} 1540 310 0 1 {name=l_r24_m lab=chain_24}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l_r24_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 280 0 0 {name=R25 W=0.35 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l_r25_p lab=chain_24}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l_r25_m lab=source}
C {devices/lab_pin.sym} 1600 280 0 0 {name=l_r25_b lab=vss}
C {devices/ipin.sym} -600 -200 0 0 {name=p1 lab=gate}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=electrode}
C {devices/iopin.sym} -600 -140 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -600 -110 0 0 {name=p4 lab=tap_n1}
T {1 / 1, gate at tap_n1 keeps S0 off the electrode voltage, which cuts its gate-induced drain leakage} -360 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -400 0 0 {name=M2 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l1 lab=guard}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l3 lab=tap_n1}
C {devices/lab_pin.sym} -280 -370 0 1 {name=l4 lab=electrode}
