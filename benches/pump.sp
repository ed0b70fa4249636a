pump bench: clock_gen driving pump_pos and pump_neg
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/spice/pump_pos.spice
.include $ROOT/spice/pump_neg.spice

.param freq=2k load=1n start=1

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 10
vlogic logic 0 {vddl}
rlogic logic vddl 10

* clock and run through 1 kOhm, 20 ns edges, and the sequencer's output buffers
vclock clock_source 0 pulse(0 {vddl} {0.25/freq} 20n 20n {0.5/freq-20n} {1/freq})
rclock clock_source clock_in 1k
xbuffer_clock clock_in clock vddl 0 buffer_vddl
vrun run_source 0 {vddl}
rrun run_source run_in 1k
xbuffer_run run_in run vddl 0 buffer_vddl

xclock clock run phase_a phase_b phi1 phi2 vdd vddl 0 clock_gen
xpos phase_a phase_b vdd tap_p2 tap_p3 fly1a fly1b fly2a fly2b 0 pump_pos
xneg phase_a phase_b vdd tap_n1 tap_n2 0 pump_neg

* limiter gates of two muxp and wire
cphi1 phi1 0 100f
cphi2 phi2 0 100f
cfly1a fly1a tap_p2 40f
cfly1b fly1b tap_p2 40f
cfly2a fly2a tap_p3 40f
cfly2b fly2b tap_p3 40f

* tap wire and electrode leakage
cwire_p2 tap_p2 0 0.2p
cwire_p3 tap_p3 0 0.2p
cwire_n1 tap_n1 0 0.2p
cwire_n2 tap_n2 0 0.2p
rload_p2 tap_p2 0 {2*vdd/load}
rload_p3 tap_p3 0 {3*vdd/load}
rload_n1 tap_n1 0 {vdd/load}
rload_n2 tap_n2 0 {2*vdd/load}

* near-settled start for the 2 kHz runs, every capacitor node given held through the operating point
.ic v(vdd)={vdd} v(vddl)={vddl} v(clock)=0 v(run)={vddl} v(phase_a)=0 v(phase_b)={vdd}
.ic v(xclock.xsample.clock_n)={vddl} v(xclock.xsample.master)=0 v(xclock.xsample.master_n)={vddl} v(xclock.run_s)={vddl} v(xclock.run_n)=0
.ic v(xclock.gate)=0 v(xclock.gate_n)={vddl} v(xclock.set)=0 v(xclock.set_n)={vdd} v(xclock.run_hv)={vdd} v(xclock.run_n_hv)=0
.ic v(xclock.early_a)=0 v(xclock.early_b)={vdd} v(xclock.xnonoverlap.slow_a)={vdd} v(xclock.xnonoverlap.slow_b)=0
.ic v(tap_p2)={vdd+start*0.98*vdd} v(tap_p3)={vdd+start*1.94*vdd} v(fly1a)={vdd} v(fly1b)={vdd+start*0.98*vdd}
.ic v(xpos.plate2a)={vdd} v(xpos.plate2b)={vdd+start*0.98*vdd} v(fly2a)={vdd+start*0.98*vdd} v(fly2b)={vdd+start*1.94*vdd}
.ic v(tap_n1)={-start*0.99*vdd} v(tap_n2)={-start*1.95*vdd} v(xneg.fly1a)={-start*0.99*vdd} v(xneg.fly1b)=0
.ic v(xneg.plate2a)={-start*0.99*vdd} v(xneg.plate2b)=0 v(xneg.fly2a)={-start*1.95*vdd} v(xneg.fly2b)={-start*0.99*vdd}

.option method=gear

.control
save v(tap_p2) v(tap_p3) v(tap_n1) v(tap_n2) v(supply) v(logic) i(vsupply) i(vlogic)
tran 1u 4m 0 5u
meas tran tap_p2_v avg v(tap_p2) from=3m to=4m
meas tran tap_p3_v avg v(tap_p3) from=3m to=4m
meas tran tap_n1_v avg v(tap_n1) from=3m to=4m
meas tran tap_n2_v avg v(tap_n2) from=3m to=4m
meas tran i_vdd avg i(vsupply) from=3m to=4m
meas tran i_vddl avg i(vlogic) from=3m to=4m
meas tran v_supply avg v(supply) from=3m to=4m
meas tran v_logic avg v(logic) from=3m to=4m
let power = -1e9*(v_supply*i_vdd + v_logic*i_vddl)
echo "tap_p2_v = $&tap_p2_v"
echo "tap_p3_v = $&tap_p3_v"
echo "tap_n1_v = $&tap_n1_v"
echo "tap_n2_v = $&tap_n2_v"
echo "power_nw = $&power"
rusage totcputime
.endc
.end
