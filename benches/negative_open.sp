negative_open: pair b held at tap_n2, pair a's negative asked, and pair b's withdrawn a cycle later
.include $ROOT/benches/sequenced.spice
.include $ROOT/benches/supplies_charged.spice
.param dwell_cycles=16 release_cycles=0

* Both pairs are released and grounded by 7 ms, and pair b's negative switch closes at
* 7.7 ms. negative_a rises at 15.0 ms and negative_b falls 0.4 ms later, so with no
* wait pair b's switch would open on the edge after pair a's closes. Pair a's
* electrode and the taps are read 4 ms after pair b's switch has opened.
.param t_stop=27m
.csparam t_stop={t_stop}
vclock clock_source 0 pulse(0 {vddl} 100u 20n 20n 100u 200u)
vreset reset_source 0 pwl(0 0 500u 0 500.02u {vddl})
venable enable_source 0 {vddl}
vta1 target_a1_source 0 0
vta0 target_a0_source 0 0
vtb1 target_b1_source 0 0
vtb0 target_b0_source 0 0
vna negative_a_source 0 pwl(0 0 15m 0 15.00002m {vddl})
vnb negative_b_source 0 pwl(0 0 7m 0 7.00002m {vddl} 15.4m {vddl} 15.40002m 0)

.tran 1u {t_stop} 0 20u
.control
save v(run) v(negative_on_a) v(negative_on_b) v(pair_a_neg) v(xhvgm.tap_n1) v(xhvgm.tap_n2) v(vdd)
run

* the sequencer must have raised run, or the co-simulation did not load
meas tran run_rise when v(run)=0.9 rise=1
let run_ms = run_rise * 1e3
echo "run_ms = $&run_ms"

meas tran close_a when v(negative_on_a)=0.9 rise=1
meas tran open_b when v(negative_on_b)=0.9 fall=1
let close_a_ms = close_a * 1e3
let open_b_ms = open_b * 1e3
echo "close_a_ms = $&close_a_ms"
echo "open_b_ms = $&open_b_ms"

* a read past the stop time would keep a stale value
let t_read = open_b + 4m
if t_read > t_stop
  echo "negative_open: pair b's switch opened too late to be read 4 ms after"
else
  meas tran negative_a_v find v(pair_a_neg) at=$&t_read
  meas tran tap_n1_v find v(xhvgm.tap_n1) at=$&t_read
  meas tran tap_n2_v find v(xhvgm.tap_n2) at=$&t_read
  meas tran vdd_v find v(vdd) at=$&t_read
  echo "negative_a_v = $&negative_a_v"
  echo "tap_n1_v = $&tap_n1_v"
  echo "tap_n2_v = $&tap_n2_v"
  let level_vdd = negative_a_v / vdd_v
  echo "level_vdd = $&level_vdd"
end
.endc
.end
