latch: both pairs held at tap_p3 and tap_n2, 2 kHz clock
.include $ROOT/benches/macro.spice
.include $ROOT/benches/supplies_charged.spice
.include $ROOT/benches/hold_both.spice

* trtol stays at 1, as XSPICE sets it in the benches with the sequencer, because the
* default of 7 moved power by 4 % and ripple by 5 % in this bench at tt
.option trtol=1

* device bypass moved held_diff_v by 3 mV, ripple and power by under 1 %, at 0.67 of
* the run time (tt)
.option bypass=1

.param t_stop=12m window=2m
.csparam t_stop={t_stop} window={window}
vclock clock_source 0 pulse(0 {vddl} 250u 20n 20n 250u 500u)

.tran 1u {t_stop} 0 20u
.control
save v(pair_a_pos) v(pair_a_neg) v(pair_b_pos) v(pair_b_neg) v(xhvgm.tap_p3) v(xhvgm.tap_n2)
save i(vvdd) i(vvddl) v(vdd_source) v(vddl_source)
run

let t_end = t_stop
let t_window = t_end - window
let t_first = t_window + 0.5m
let t_last = t_end - 0.5m
let diff_a = v(pair_a_pos) - v(pair_a_neg)
let diff_b = v(pair_b_pos) - v(pair_b_neg)
meas tran min_a min diff_a from=$&t_window to=$&t_end
meas tran min_b min diff_b from=$&t_window to=$&t_end

* ripple per clock period, so the slow rise of a settling electrode is not counted
let t_2 = t_window + 0.5m
let t_3 = t_window + 1m
let t_4 = t_window + 1.5m
meas tran pp_a1 pp diff_a from=$&t_window to=$&t_2
meas tran pp_a2 pp diff_a from=$&t_2 to=$&t_3
meas tran pp_a3 pp diff_a from=$&t_3 to=$&t_4
meas tran pp_a4 pp diff_a from=$&t_4 to=$&t_end
meas tran pp_b1 pp diff_b from=$&t_window to=$&t_2
meas tran pp_b2 pp diff_b from=$&t_2 to=$&t_3
meas tran pp_b3 pp diff_b from=$&t_3 to=$&t_4
meas tran pp_b4 pp diff_b from=$&t_4 to=$&t_end

* cycle averages at both ends of the window, per electrode magnitude
let mag_ap = v(pair_a_pos)
let mag_an = -v(pair_a_neg)
let mag_bp = v(pair_b_pos)
let mag_bn = -v(pair_b_neg)
meas tran ap_first avg mag_ap from=$&t_window to=$&t_first
meas tran ap_last avg mag_ap from=$&t_last to=$&t_end
meas tran an_first avg mag_an from=$&t_window to=$&t_first
meas tran an_last avg mag_an from=$&t_last to=$&t_end
meas tran bp_first avg mag_bp from=$&t_window to=$&t_first
meas tran bp_last avg mag_bp from=$&t_last to=$&t_end
meas tran bn_first avg mag_bn from=$&t_window to=$&t_first
meas tran bn_last avg mag_bn from=$&t_last to=$&t_end
let drift = ap_last - ap_first
if (an_last - an_first) < drift
  let drift = an_last - an_first
end
if (bp_last - bp_first) < drift
  let drift = bp_last - bp_first
end
if (bn_last - bn_first) < drift
  let drift = bn_last - bn_first
end

* supply power over whole 2 kHz cycles
let supply = -(v(vdd_source) * i(vvdd) + v(vddl_source) * i(vvddl))
meas tran supply_power avg supply from=$&t_window to=$&t_end
meas tran tap_p3 avg v(xhvgm.tap_p3) from=$&t_window to=$&t_end
meas tran tap_n2 avg v(xhvgm.tap_n2) from=$&t_window to=$&t_end

let held = min_a
if min_b < held
  let held = min_b
end
let ripple = max(max(max(pp_a1, pp_a2), max(pp_a3, pp_a4)), max(max(pp_b1, pp_b2), max(pp_b3, pp_b4)))
let power = supply_power * 1e9
let drift_mv = drift * 1e3
let ripple_mv = ripple * 1e3
echo "drift_mv = $&drift_mv"
echo "tap_p3_v = $&tap_p3"
echo "tap_n2_v = $&tap_n2"
echo "held_a_v = $&min_a"
echo "held_b_v = $&min_b"
* a falling electrode means the true settled level is lower than the window shows
if drift_mv > -1
  echo "held_diff_v = $&held"
else
  echo "latch: an electrode falls by more than 1 mV over the window, so no held differential is given"
end
echo "ripple_mv = $&ripple_mv"
echo "power_nw = $&power"
.endc
.end
