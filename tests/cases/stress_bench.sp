sources, bridges and a co-simulated sequencer around the macro belong to the bench
.subckt logic in out vddl vss
vword word 0 1
aword [word] [word_d] bridge_in
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5)
asequencer [in word_d] [out_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["./sequencer.vvp"] delay=20n
aout [out_d] [out] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8)
xbuffer out n2 vddl vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1
.ends
.subckt hvgm vdd vss
xgood n1 n2 n3 n4 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1
.ends
xhvgm vdd 0 hvgm
xlogic clock select vddl 0 logic
vvdd vdd 0 3.3
vvddl vddl 0 1.8
vclock clock 0 pulse(0 1.8 100u 20n 20n 100u 200u)
eprobe probe 0 vdd 0 1
dclamp clock vddl plain
.model plain d is=1e-14
rpad clock 0 1meg
cpad clock 0 0.1p
.tran 1u 2m
.end
