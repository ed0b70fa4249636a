muxp_targets: three muxp held at targets 1, 2 and 3 on the real positive pump, 5 kHz
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/spice/pump_pos.spice
.include $ROOT/spice/muxp.spice

.param freq=5k t_stop=12m
.csparam t_stop={t_stop}

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 10
vlogic logic 0 {vddl}
rlogic logic vddl 10

* clock and run through 1 kOhm and the sequencer's output buffers
vclock clock_source 0 pulse(0 {vddl} {0.25/freq} 20n 20n {0.5/freq-20n} {1/freq})
rclock clock_source clock_in 1k
xbuffer_clock clock_in clock vddl 0 buffer_vddl
rrun vddl run_in 1k
xbuffer_run run_in run vddl 0 buffer_vddl

xclock clock run phase_a phase_b phi1 phi2 vdd vddl 0 clock_gen
xpos phase_a phase_b vdd tap_p2 tap_p3 fly1a fly1b fly2a fly2b 0 pump_pos
cwire_p2 tap_p2 0 0.2p
cwire_p3 tap_p3 0 0.2p

* selects: held high or low through the vddl buffers
rhigh vddl high_in 1k
xhigh high_in high vddl 0 buffer_vddl
rlow 0 low_in 1k
xlow low_in low vddl 0 buffer_vddl

xmuxp1 high low low low phi1 phi2 fly1a fly1b fly2a fly2b vdd tap_p2 tap_p3 vddl 0 electrode1 muxp
xmuxp2 high high low low phi1 phi2 fly1a fly1b fly2a fly2b vdd tap_p2 tap_p3 vddl 0 electrode2 muxp
xmuxp3 high high high low phi1 phi2 fly1a fly1b fly2a fly2b vdd tap_p2 tap_p3 vddl 0 electrode3 muxp
celectrode1 electrode1 0 10.5p
celectrode2 electrode2 0 10.5p
celectrode3 electrode3 0 10.5p

* near-settled start: pump charged, electrodes and chains near their held levels
.ic v(vdd)={vdd} v(vddl)={vddl} v(clock)=0 v(run)={vddl} v(phase_a)=0 v(phase_b)={vdd}
.ic v(xclock.xsample.clock_n)={vddl} v(xclock.xsample.master)=0 v(xclock.xsample.master_n)={vddl} v(xclock.run_s)={vddl} v(xclock.run_n)=0
.ic v(xclock.gate)=0 v(xclock.gate_n)={vddl} v(xclock.set)=0 v(xclock.set_n)={vdd} v(xclock.run_hv)={vdd} v(xclock.run_n_hv)=0
.ic v(xclock.early_a)=0 v(xclock.early_b)={vdd} v(xclock.xnonoverlap.slow_a)={vdd} v(xclock.xnonoverlap.slow_b)=0
.ic v(tap_p2)={1.95*vdd} v(tap_p3)={2.85*vdd} v(fly1a)={vdd} v(fly1b)={1.95*vdd}
.ic v(xpos.plate2a)={vdd} v(xpos.plate2b)={1.95*vdd} v(fly2a)={1.95*vdd} v(fly2b)={2.85*vdd}
.ic v(xmuxp1.xcore.node1)={vdd} v(xmuxp1.xcore.node2)={vdd-0.5} v(xmuxp1.node3)={vdd-1} v(electrode1)={vdd-1.5}
.ic v(xmuxp2.xcore.node1)={vdd} v(xmuxp2.xcore.node2)={1.95*vdd} v(xmuxp2.node3)={1.95*vdd-0.5} v(electrode2)={1.95*vdd-1}
.ic v(xmuxp3.xcore.node1)={vdd} v(xmuxp3.xcore.node2)={1.95*vdd} v(xmuxp3.node3)={2.85*vdd} v(electrode3)={2.85*vdd-0.6}
.ic v(xmuxp1.xcore.sel1)={vdd} v(xmuxp1.xcore.sel1b)=0 v(xmuxp1.xcore.sel2_d1)=0 v(xmuxp1.xcore.sel2_d1b)={vdd} v(xmuxp1.xcore.sel3_d1)=0 v(xmuxp1.xcore.sel3_d1b)={vdd}
.ic v(xmuxp1.xcore.sel2)={vdd} v(xmuxp1.xcore.sel2b)={1.95*vdd} v(xmuxp1.xcore.sel3_d2)={vdd} v(xmuxp1.xcore.sel3_d2b)={1.95*vdd} v(xmuxp1.xcore.sel3)={1.95*vdd} v(xmuxp1.xcore.sel3b)={2.85*vdd}
.ic v(xmuxp2.xcore.sel1)={vdd} v(xmuxp2.xcore.sel1b)=0 v(xmuxp2.xcore.sel2_d1)={vdd} v(xmuxp2.xcore.sel2_d1b)=0 v(xmuxp2.xcore.sel3_d1)=0 v(xmuxp2.xcore.sel3_d1b)={vdd}
.ic v(xmuxp2.xcore.sel2)={1.95*vdd} v(xmuxp2.xcore.sel2b)={vdd} v(xmuxp2.xcore.sel3_d2)={vdd} v(xmuxp2.xcore.sel3_d2b)={1.95*vdd} v(xmuxp2.xcore.sel3)={1.95*vdd} v(xmuxp2.xcore.sel3b)={2.85*vdd}
.ic v(xmuxp3.xcore.sel1)={vdd} v(xmuxp3.xcore.sel1b)=0 v(xmuxp3.xcore.sel2_d1)={vdd} v(xmuxp3.xcore.sel2_d1b)=0 v(xmuxp3.xcore.sel3_d1)={vdd} v(xmuxp3.xcore.sel3_d1b)=0
.ic v(xmuxp3.xcore.sel2)={1.95*vdd} v(xmuxp3.xcore.sel2b)={vdd} v(xmuxp3.xcore.sel3_d2)={1.95*vdd} v(xmuxp3.xcore.sel3_d2b)={vdd} v(xmuxp3.xcore.sel3)={2.85*vdd} v(xmuxp3.xcore.sel3b)={1.95*vdd}
.ic v(xmuxp1.xcore.rel)=0 v(xmuxp1.xcore.relb)={vdd} v(xmuxp2.xcore.rel)=0 v(xmuxp2.xcore.relb)={vdd} v(xmuxp3.xcore.rel)=0 v(xmuxp3.xcore.relb)={vdd}

.option method=gear

.control
save v(tap_p2) v(tap_p3) v(electrode1) v(electrode2) v(electrode3)
save v(xmuxp1.xcore.node1) v(xmuxp1.xcore.node2) v(xmuxp1.node3) v(xmuxp1.well1) v(xmuxp1.well2)
save v(xmuxp2.xcore.node1) v(xmuxp2.xcore.node2) v(xmuxp2.node3) v(xmuxp2.well1) v(xmuxp2.well2)
save v(xmuxp3.xcore.node1) v(xmuxp3.xcore.node2) v(xmuxp3.node3) v(xmuxp3.well1) v(xmuxp3.well2)
tran 1u $&t_stop 0 5u

* levels over the last cycle, and their drift over the last ten
let t_cycle = t_stop - 200u
let t_ten = t_stop - 2m
meas tran target1_v avg v(electrode1) from=$&t_cycle to=$&t_stop
meas tran target2_v avg v(electrode2) from=$&t_cycle to=$&t_stop
meas tran target3_v avg v(electrode3) from=$&t_cycle to=$&t_stop
meas tran tap_p3_v avg v(tap_p3) from=$&t_cycle to=$&t_stop
let t_ten_end = t_ten + 200u
meas tran early1 avg v(electrode1) from=$&t_ten to=$&t_ten_end
meas tran early2 avg v(electrode2) from=$&t_ten to=$&t_ten_end
meas tran early3 avg v(electrode3) from=$&t_ten to=$&t_ten_end
let drift1_mv_per_ms = (target1_v - early1) / 1.8 * 1e3
let drift2_mv_per_ms = (target2_v - early2) / 1.8 * 1e3
let drift3_mv_per_ms = (target3_v - early3) / 1.8 * 1e3

* well forward bias against the higher terminal over the second half, each chain element
let t_half = t_stop / 2
let high1 = (v(xmuxp1.xcore.node1) + v(xmuxp1.xcore.node2) + abs(v(xmuxp1.xcore.node1) - v(xmuxp1.xcore.node2))) / 2
let high2 = (v(xmuxp1.xcore.node2) + v(xmuxp1.node3) + abs(v(xmuxp1.xcore.node2) - v(xmuxp1.node3))) / 2
let high3 = (v(xmuxp1.node3) + v(electrode1) + abs(v(xmuxp1.node3) - v(electrode1))) / 2
let forward1 = high1 - v(xmuxp1.well1)
let forward2 = high2 - v(xmuxp1.well2)
let forward3 = high3 - v(xmuxp1.node3)
meas tran target1_well1_forward_v max forward1 from=$&t_half to=$&t_stop
meas tran target1_well2_forward_v max forward2 from=$&t_half to=$&t_stop
meas tran target1_well3_forward_v max forward3 from=$&t_half to=$&t_stop
echo "target1_well1_forward_v = $&target1_well1_forward_v"
echo "target1_well2_forward_v = $&target1_well2_forward_v"
echo "target1_well3_forward_v = $&target1_well3_forward_v"
let high1 = (v(xmuxp2.xcore.node1) + v(xmuxp2.xcore.node2) + abs(v(xmuxp2.xcore.node1) - v(xmuxp2.xcore.node2))) / 2
let high2 = (v(xmuxp2.xcore.node2) + v(xmuxp2.node3) + abs(v(xmuxp2.xcore.node2) - v(xmuxp2.node3))) / 2
let high3 = (v(xmuxp2.node3) + v(electrode2) + abs(v(xmuxp2.node3) - v(electrode2))) / 2
let forward1 = high1 - v(xmuxp2.well1)
let forward2 = high2 - v(xmuxp2.well2)
let forward3 = high3 - v(xmuxp2.node3)
meas tran target2_well1_forward_v max forward1 from=$&t_half to=$&t_stop
meas tran target2_well2_forward_v max forward2 from=$&t_half to=$&t_stop
meas tran target2_well3_forward_v max forward3 from=$&t_half to=$&t_stop
echo "target2_well1_forward_v = $&target2_well1_forward_v"
echo "target2_well2_forward_v = $&target2_well2_forward_v"
echo "target2_well3_forward_v = $&target2_well3_forward_v"
let high1 = (v(xmuxp3.xcore.node1) + v(xmuxp3.xcore.node2) + abs(v(xmuxp3.xcore.node1) - v(xmuxp3.xcore.node2))) / 2
let high2 = (v(xmuxp3.xcore.node2) + v(xmuxp3.node3) + abs(v(xmuxp3.xcore.node2) - v(xmuxp3.node3))) / 2
let high3 = (v(xmuxp3.node3) + v(electrode3) + abs(v(xmuxp3.node3) - v(electrode3))) / 2
let forward1 = high1 - v(xmuxp3.well1)
let forward2 = high2 - v(xmuxp3.well2)
let forward3 = high3 - v(xmuxp3.node3)
meas tran target3_well1_forward_v max forward1 from=$&t_half to=$&t_stop
meas tran target3_well2_forward_v max forward2 from=$&t_half to=$&t_stop
meas tran target3_well3_forward_v max forward3 from=$&t_half to=$&t_stop
echo "target3_well1_forward_v = $&target3_well1_forward_v"
echo "target3_well2_forward_v = $&target3_well2_forward_v"
echo "target3_well3_forward_v = $&target3_well3_forward_v"
echo "target1_v = $&target1_v"
echo "target2_v = $&target2_v"
echo "target3_v = $&target3_v"
echo "tap_p3_v = $&tap_p3_v"
echo "drift1_mv_per_ms = $&drift1_mv_per_ms"
echo "drift2_mv_per_ms = $&drift2_mv_per_ms"
echo "drift3_mv_per_ms = $&drift3_mv_per_ms"
.endc
.end
