limiter: one muxp ramped through its three taps at 5 kHz, held, then released
.include $ROOT/spice/wells.spice
.include $ROOT/spice/muxp.spice
.include $ROOT/benches/rated.spice

* Sparse 1.3 in place of KLU: with KLU this deck stopped with a timestep too small at a
* phase edge (6.3 ms at tt), with every node still and phi1 within 4 uV of 0 V.
* Sparse 1.3 with the same tolerances runs through. At tt it gives the held level and
* the charge per cycle within 0.1 %, the tap currents within 3 % and every stress
* margin within 1 mV of KLU with abstol=1e-11, which also runs through.
.option sparse

.param period = 200u
.param t_select1 = {1.25 * period}
.param t_select2 = {t_select1 + 16 * period}
.param t_select3 = {t_select1 + 32 * period}
.param t_drop = {t_select3 + 60 * period}
.param t_release = {t_drop + period}

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 10
vlogic vddl_source 0 {vddl}
rlogic vddl_source vddl 10

* taps as the pump's Thevenin source, stacked reservoirs
vtap2 tap2_source 0 {2 * vdd}
rtap2 tap2_source tap_p2 50Meg
vtap3 tap3_source 0 {3 * vdd}
rtap3 tap3_source tap_p3 50Meg
creservoir2 tap_p2 vdd 10p
creservoir3 tap_p3 tap_p2 10p

* pump flying nodes, crossing with no dead time, high in phase_a
* stacked on the lower tap, so they follow tap droop as the pump's top plates do
vfly1a fly1a_source vdd pulse(0 {vdd} 0 50n 50n {0.5 * period - 50n} {period})
rfly1a fly1a_source fly1a 1k
vfly1b fly1b_source vdd pulse({vdd} 0 0 50n 50n {0.5 * period - 50n} {period})
rfly1b fly1b_source fly1b 1k
vfly2a fly2a_source tap_p2 pulse(0 {vdd} 0 50n 50n {0.5 * period - 50n} {period})
rfly2a fly2a_source fly2a 1k
vfly2b fly2b_source tap_p2 pulse({vdd} 0 0 50n 50n {0.5 * period - 50n} {period})
rfly2b fly2b_source fly2b 1k

* limiter phases, phi1 inside phase_a and phi2 inside phase_b
vphi1 phi1_source 0 pulse(0 {vdd} 50n 20n 20n {0.5 * period - 120n} {period})
rphi1 phi1_source phi1 1k
vphi2 phi2_source 0 pulse(0 {vdd} {0.5 * period + 50n} 20n 20n {0.5 * period - 120n} {period})
rphi2 phi2_source phi2 1k

* sequencer outputs through the vddl buffers
vselect1 select1_source 0 pwl(0 0 {t_select1} 0 {t_select1 + 20n} {vddl} {t_drop} {vddl} {t_drop + 20n} 0)
rselect1 select1_source select1_in 1k
xbuffer1 select1_in select1 vddl 0 buffer_vddl
vselect2 select2_source 0 pwl(0 0 {t_select2} 0 {t_select2 + 20n} {vddl} {t_drop} {vddl} {t_drop + 20n} 0)
rselect2 select2_source select2_in 1k
xbuffer2 select2_in select2 vddl 0 buffer_vddl
vselect3 select3_source 0 pwl(0 0 {t_select3} 0 {t_select3 + 20n} {vddl} {t_drop} {vddl} {t_drop + 20n} 0)
rselect3 select3_source select3_in 1k
xbuffer3 select3_in select3 vddl 0 buffer_vddl
vrelease release_source 0 pwl(0 0 {t_release} 0 {t_release + 20n} {vddl})
rrelease release_source release_in 1k
xbufferr release_in release vddl 0 buffer_vddl

* ammeters on the muxp tap pins
vsense2 tap_p2 tap_p2_muxp 0
vsense3 tap_p3 tap_p3_muxp 0
xmuxp select1 select2 select3 release phi1 phi2 fly1a fly1b fly2a fly2b vdd tap_p2_muxp tap_p3_muxp vddl 0 electrode muxp

* defined start: taps settled, electrode and chain empty, every select latch deselected
.ic v(tap_p2)={2 * vdd} v(tap_p3)={3 * vdd} v(electrode)=0
.ic v(xmuxp.xcore.node1)=0 v(xmuxp.xcore.node2)=0 v(xmuxp.node3)=0
.ic v(xmuxp.xcore.sel1)=0 v(xmuxp.xcore.sel1b)={vdd} v(xmuxp.xcore.sel2_d1)=0 v(xmuxp.xcore.sel2_d1b)={vdd}
.ic v(xmuxp.xcore.sel3_d1)=0 v(xmuxp.xcore.sel3_d1b)={vdd} v(xmuxp.xcore.rel)=0 v(xmuxp.xcore.relb)={vdd}
.ic v(xmuxp.xcore.sel2)={vdd} v(xmuxp.xcore.sel2b)={2 * vdd}
.ic v(xmuxp.xcore.sel3_d2)={vdd} v(xmuxp.xcore.sel3_d2b)={2 * vdd}
.ic v(xmuxp.xcore.sel3)={2 * vdd} v(xmuxp.xcore.sel3b)={3 * vdd}

* electrode and its route
celectrode electrode 0 10p
cwire electrode 0 0.5p

* stop 80 periods after the release, written out for the stress script
.tran 2u 34.85m

.control
save all
run
write limiter.raw
let period = 200u
let t_select1 = 1.25 * period
let t_select3 = t_select1 + 32 * period
let t_drop = t_select3 + 60 * period
let t_release = t_drop + period
let c_electrode = 10.5p

* held level over the last cycle of the hold
let t_from = t_drop - period
meas tran held avg v(electrode) from=$&t_from to=$&t_drop
let target = 0.9 * held
meas tran t_ramp when v(electrode)=$&target rise=1
let ramp_ms = (t_ramp - t_select1) * 1e3

* charge per cycle over the first two cycles of the tap_p3 step
let t_early = t_select3 + 2 * period
meas tran v_start find v(electrode) at=$&t_select3
meas tran v_early find v(electrode) at=$&t_early
let charge_pc = (v_early - v_start) * c_electrode / 2 * 1e12

meas tran t_low when v(electrode)=0.3 fall=last
let release_cycles = (t_low - t_release) / period

* power over the last five whole cycles of the hold
* the fly sources sit on their lower tap, so their own power is taken across them
let p_supply = -v(vdd_source) * i(vsupply) - v(vddl_source) * i(vlogic)
let p_taps = -v(tap2_source) * i(vtap2) - v(tap3_source) * i(vtap3)
let p_clocks = -(v(fly1a_source) - v(vdd)) * i(vfly1a) - (v(fly1b_source) - v(vdd)) * i(vfly1b)
let p_clocks = p_clocks - (v(fly2a_source) - v(tap_p2)) * i(vfly2a) - (v(fly2b_source) - v(tap_p2)) * i(vfly2b)
let p_clocks = p_clocks - v(phi1_source) * i(vphi1) - v(phi2_source) * i(vphi2)
let p_total = p_supply + p_taps + p_clocks
let t_from = t_drop - 5 * period
meas tran power_supply avg p_supply from=$&t_from to=$&t_drop
meas tran power_taps avg p_taps from=$&t_from to=$&t_drop
meas tran power_clocks avg p_clocks from=$&t_from to=$&t_drop
meas tran power avg p_total from=$&t_from to=$&t_drop
let power_nw = power * 1e9
let power_supply_nw = power_supply * 1e9
let power_taps_nw = power_taps * 1e9
let power_clocks_nw = power_clocks * 1e9

* tap currents and electrode drift over the same cycles
meas tran tap2_current avg i(vtap2) from=$&t_from to=$&t_drop
meas tran tap3_current avg i(vtap3) from=$&t_from to=$&t_drop
meas tran tap_p3_held avg v(tap_p3) from=$&t_from to=$&t_drop
meas tran v_from find v(electrode) at=$&t_from
let tap2_na = -tap2_current * 1e9
let tap3_na = -tap3_current * 1e9
let drift_mv_per_cycle = (held - v_from) / 4.5 * 1e3

* tap current between clock edges in the last whole cycle of the hold, both phases
let t_cycle = t_drop - 1.25 * period
let t_quiet_a = t_cycle + 20u
let t_quiet_a_end = t_cycle + 0.5 * period - 5u
let t_quiet_b = t_cycle + 0.5 * period + 20u
let t_quiet_b_end = t_cycle + period - 5u
meas tran static2_a avg i(vsense2) from=$&t_quiet_a to=$&t_quiet_a_end
meas tran static2_b avg i(vsense2) from=$&t_quiet_b to=$&t_quiet_b_end
meas tran static3_a avg i(vsense3) from=$&t_quiet_a to=$&t_quiet_a_end
meas tran static3_b avg i(vsense3) from=$&t_quiet_b to=$&t_quiet_b_end
let static_tap2_pa = (abs(static2_a) + abs(static2_b) + abs(abs(static2_a) - abs(static2_b))) / 2 * 1e12
let static_tap3_pa = (abs(static3_a) + abs(static3_b) + abs(abs(static3_a) - abs(static3_b))) / 2 * 1e12

* tap_p3 cell switches: S from tap_p3 to cp, SP from cp to node3
let vds_s = vecmax(abs(v(tap_p3) - v(xmuxp.xcore.xlimit3.cp)))
let vds_sp = vecmax(abs(v(xmuxp.xcore.xlimit3.cp) - v(xmuxp.node3)))
let stress_max_vds = (vds_s + vds_sp + abs(vds_s - vds_sp)) / 2

* blocking wells: forward bias of the higher terminal into its well
let high1 = (v(xmuxp.xcore.node1) + v(xmuxp.xcore.node2) + abs(v(xmuxp.xcore.node1) - v(xmuxp.xcore.node2))) / 2
let high2 = (v(xmuxp.xcore.node2) + v(xmuxp.node3) + abs(v(xmuxp.xcore.node2) - v(xmuxp.node3))) / 2
let high3 = (v(xmuxp.node3) + v(electrode) + abs(v(xmuxp.node3) - v(electrode))) / 2
let forward1 = vecmax(high1 - v(xmuxp.well1))
let forward2 = vecmax(high2 - v(xmuxp.well2))
* the well of D3 is node3 itself
let forward3 = vecmax(high3 - v(xmuxp.node3))
echo "well1_forward_v = $&forward1"
echo "well2_forward_v = $&forward2"
echo "well3_forward_v = $&forward3"

* blocking-element selectors take their gates from the other terminal
let gate1 = vecmax(abs(v(xmuxp.xcore.node1) - v(xmuxp.xcore.node2)))
let gate2 = vecmax(abs(v(xmuxp.xcore.node2) - v(xmuxp.node3)))
let gate3 = vecmax(abs(v(xmuxp.node3) - v(electrode)))
let selector_vgs_max = (gate1 + gate2 + abs(gate1 - gate2)) / 2
let selector_vgs_max = (selector_vgs_max + gate3 + abs(selector_vgs_max - gate3)) / 2
echo "selector_vgs_max = $&selector_vgs_max"

* S and SP of the tap_p3 cell on together: gate drive left on the weaker one
let drive_s = v(tap_p3) - v(xmuxp.xcore.xlimit3.gs)
let drive_sp = v(tap_p3) - v(xmuxp.xcore.xlimit3.gp)
let overlap_v = vecmax((drive_s + drive_sp - abs(drive_s - drive_sp)) / 2)

echo "ramp_ms = $&ramp_ms"
echo "held_v = $&held"
echo "charge_pc = $&charge_pc"
echo "release_cycles = $&release_cycles"
echo "power_nw = $&power_nw"
echo "stress_max_vds = $&stress_max_vds"
echo "overlap_v = $&overlap_v"
echo "power_supply_nw = $&power_supply_nw"
echo "power_taps_nw = $&power_taps_nw"
echo "power_clocks_nw = $&power_clocks_nw"
echo "tap2_na = $&tap2_na"
echo "tap3_na = $&tap3_na"
echo "tap_p3_v = $&tap_p3_held"
echo "drift_mv_per_cycle = $&drift_mv_per_cycle"
echo "static_tap2_pa = $&static_tap2_pa"
echo "static_tap3_pa = $&static_tap3_pa"
.endc
.end
