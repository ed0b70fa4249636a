muxp_actuate: actuate run with the blocking chain of both muxp saved, well forward bias and tap droop
.include $ROOT/benches/hvgm_bench.spice
.include $ROOT/benches/supplies_charged.spice
.param dwell_cycles=16 release_cycles=0
.param t_ramp=20m t_stop=36m
.csparam t_ramp={t_ramp} t_stop={t_stop}

* pair b is brought up and settled first, then pair a is asked for tap_p3
vclock clock_source 0 pulse(0 {vddl} 100u 20n 20n 100u 200u)
vreset reset_source 0 pwl(0 0 500u 0 500.02u {vddl})
venable enable_source 0 {vddl}
vta1 target_a1_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vddl})
vta0 target_a0_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vddl})
vtb1 target_b1_source 0 {vddl}
vtb0 target_b0_source 0 {vddl}
vna negative_a_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vddl})
vnb negative_b_source 0 {vddl}

.tran 1u {t_stop} 0 20u
.control
save v(run) v(pair_a_pos) v(pair_a_neg) v(pair_b_pos) v(pair_b_neg) v(xhvgm.tap_p2) v(xhvgm.tap_p3)
save v(xhvgm.xmuxp_a.xcore.node1) v(xhvgm.xmuxp_a.xcore.node2) v(xhvgm.xmuxp_a.node3)
save v(xhvgm.xmuxp_b.xcore.node1) v(xhvgm.xmuxp_b.xcore.node2) v(xhvgm.xmuxp_b.node3)
save v(xhvgm.xmuxp_a.well1) v(xhvgm.xmuxp_a.well2)
save v(xhvgm.xmuxp_b.well1) v(xhvgm.xmuxp_b.well2)
run

meas tran run_rise when v(run)=0.9 rise=1
let run_ms = run_rise * 1e3
echo "run_ms = $&run_ms"

* droop of tap_p3 and node3 below the holding electrode while pair a ramps
let droop_tap = v(pair_b_pos) - v(xhvgm.tap_p3)
let droop_node3 = v(pair_b_pos) - v(xhvgm.xmuxp_b.node3)
meas tran tap_droop_v max droop_tap from=$&t_ramp to=$&t_stop
meas tran node3_droop_v max droop_node3 from=$&t_ramp to=$&t_stop
meas tran tap_p3_low min v(xhvgm.tap_p3) from=$&t_ramp to=$&t_stop
let t_before = t_ramp - 200u
meas tran held_b avg v(pair_b_pos) from=$&t_before to=$&t_ramp
meas tran tap_p3_held avg v(xhvgm.tap_p3) from=$&t_before to=$&t_ramp
meas tran node3_b_held avg v(xhvgm.xmuxp_b.node3) from=$&t_before to=$&t_ramp
let t_last = t_stop - 1m
meas tran final_a avg v(pair_a_pos) from=$&t_last to=$&t_stop

* forward bias of each blocking element's well against its higher terminal, whole run
let high_a1 = (v(xhvgm.xmuxp_a.xcore.node1) + v(xhvgm.xmuxp_a.xcore.node2) + abs(v(xhvgm.xmuxp_a.xcore.node1) - v(xhvgm.xmuxp_a.xcore.node2))) / 2
let high_a2 = (v(xhvgm.xmuxp_a.xcore.node2) + v(xhvgm.xmuxp_a.node3) + abs(v(xhvgm.xmuxp_a.xcore.node2) - v(xhvgm.xmuxp_a.node3))) / 2
let high_a3 = (v(xhvgm.xmuxp_a.node3) + v(pair_a_pos) + abs(v(xhvgm.xmuxp_a.node3) - v(pair_a_pos))) / 2
let high_b1 = (v(xhvgm.xmuxp_b.xcore.node1) + v(xhvgm.xmuxp_b.xcore.node2) + abs(v(xhvgm.xmuxp_b.xcore.node1) - v(xhvgm.xmuxp_b.xcore.node2))) / 2
let high_b2 = (v(xhvgm.xmuxp_b.xcore.node2) + v(xhvgm.xmuxp_b.node3) + abs(v(xhvgm.xmuxp_b.xcore.node2) - v(xhvgm.xmuxp_b.node3))) / 2
let high_b3 = (v(xhvgm.xmuxp_b.node3) + v(pair_b_pos) + abs(v(xhvgm.xmuxp_b.node3) - v(pair_b_pos))) / 2
let forward_a1 = high_a1 - v(xhvgm.xmuxp_a.well1)
let forward_a2 = high_a2 - v(xhvgm.xmuxp_a.well2)
let forward_a3 = high_a3 - v(xhvgm.xmuxp_a.node3)
let forward_b1 = high_b1 - v(xhvgm.xmuxp_b.well1)
let forward_b2 = high_b2 - v(xhvgm.xmuxp_b.well2)
let forward_b3 = high_b3 - v(xhvgm.xmuxp_b.node3)
meas tran well_a1_forward_v max forward_a1
meas tran well_a2_forward_v max forward_a2
meas tran well_a3_forward_v max forward_a3
meas tran well_b1_forward_v max forward_b1
meas tran well_b2_forward_v max forward_b2
meas tran well_b3_forward_v max forward_b3
meas tran well_b3_forward_ramp_v max forward_b3 from=$&t_ramp to=$&t_stop

echo "held_b_v = $&held_b"
echo "tap_p3_held_v = $&tap_p3_held"
echo "node3_b_held_v = $&node3_b_held"
echo "tap_droop_v = $&tap_droop_v"
echo "node3_droop_v = $&node3_droop_v"
echo "tap_p3_low_v = $&tap_p3_low"
echo "final_a_v = $&final_a"
echo "well_a1_forward_v = $&well_a1_forward_v"
echo "well_a2_forward_v = $&well_a2_forward_v"
echo "well_a3_forward_v = $&well_a3_forward_v"
echo "well_b1_forward_v = $&well_b1_forward_v"
echo "well_b2_forward_v = $&well_b2_forward_v"
echo "well_b3_forward_v = $&well_b3_forward_v"
echo "well_b3_forward_ramp_v = $&well_b3_forward_ramp_v"
.endc
.end
