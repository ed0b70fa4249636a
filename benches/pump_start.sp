pump start: clock_gen, pump_pos and pump_neg from zero at 5 kHz
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/spice/pump_pos.spice
.include $ROOT/spice/pump_neg.spice

.param freq=5k load=1n t_run=200u

* supplies from zero
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vlogic logic 0 pwl(0 0 10u {vddl})
rlogic logic vddl 10

* clock and run as the sequencer gives them, run high from a clock edge in reset
vclock clock_source 0 pulse(0 {vddl} {0.5/freq} 20n 20n {0.5/freq-20n} {1/freq})
rclock clock_source clock_in 1k
xbuffer_clock clock_in clock vddl 0 buffer_vddl
vrun run_source 0 pwl(0 0 {t_run} 0 {t_run+20n} {vddl})
rrun run_source run_in 1k
xbuffer_run run_in run vddl 0 buffer_vddl

xclock clock run phase_a phase_b phi1 phi2 vdd vddl 0 clock_gen
xpos phase_a phase_b vdd tap_p2 tap_p3 fly1a fly1b fly2a fly2b 0 pump_pos
xneg phase_a phase_b vdd tap_n1 tap_n2 0 pump_neg

* limiter gates of two muxp and wire
cphi1 phi1 0 100f
cphi2 phi2 0 100f
cfly1a fly1a 0 0.1p
cfly1b fly1b 0 0.1p
cfly2a fly2a 0 0.1p
cfly2b fly2b 0 0.1p

* tap wire and electrode leakage
cwire_p2 tap_p2 0 0.2p
cwire_p3 tap_p3 0 0.2p
cwire_n1 tap_n1 0 0.2p
cwire_n2 tap_n2 0 0.2p
rload_p2 tap_p2 0 {2*vdd/load}
rload_p3 tap_p3 0 {3*vdd/load}
rload_n1 tap_n1 0 {vdd/load}
rload_n2 tap_n2 0 {2*vdd/load}

.option method=gear
.tran 1u 3m 0 5u

.control
save all
run
write pump_start.raw
meas tran tap_p3_v find v(tap_p3) at=2.99m
meas tran tap_n2_v find v(tap_n2) at=2.99m
echo "tap_p3_v = $&tap_p3_v"
echo "tap_n2_v = $&tap_n2_v"
rusage totcputime
.endc
.end
