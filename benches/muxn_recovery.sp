muxn recovery: tap_n1 after a discharged electrode is switched to tap_n2, at 5 kHz and 2 kHz
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/spice/pump_neg.spice
.include $ROOT/spice/muxn.spice
.param period=200u t_switch=10m

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 10
vlogic vddl_source 0 {vddl}
rlogic vddl_source vddl 10

* the negative pump, taps charged at the start and settled for 10 ms before the switch
vclock clock_source 0 pulse(0 {vddl} {period/2} 20n 20n {period/2} {period})
rclock clock_source clock_in 1k
xbuffer_clock clock_in clock vddl 0 buffer_vddl
xbuffer_run vddl run vddl 0 buffer_vddl
xclock clock run phase_a phase_b phi1 phi2 vdd vddl 0 clock_gen
xpump phase_a phase_b vdd tap_n1 tap_n2 0 pump_neg
cplates_a phase_a 0 5p
cplates_b phase_b 0 5p
cwire_n1 tap_n1 0 0.2p
cwire_n2 tap_n2 0 0.2p
.ic v(tap_n1)={-vdd} v(tap_n2)={-2*vdd} v(electrode)=0

* grounded electrode, one empty period, then negative for the rest of the run
vground ground_source 0 pwl(0 {vddl} {t_switch-period} {vddl} {t_switch-period+20n} 0)
rground ground_source ground_in 1k
xbuffer_ground ground_in ground vddl 0 buffer_vddl
vnegative negative_source 0 pwl(0 0 {t_switch} 0 {t_switch+20n} {vddl})
rnegative negative_source negative_in 1k
xbuffer_negative negative_in negative vddl 0 buffer_vddl

xmuxn ground negative vdd vddl 0 tap_n1 tap_n2 electrode muxn
celectrode electrode 0 10p
croute electrode 0 0.5p

.control
save v(tap_n1) v(tap_n2) v(electrode)

* tap_n1 droops when the electrode's charge is shared with tap_n2, and the stage-2
* driver then pulls it back; recovered means back within 10 % of the droop
tran 1u 18m 0 10u
let cycle = 200u
meas tran level_n1 avg v(tap_n1) from=9m to=10m
meas tran peak_n1 max v(tap_n1) from=10m
let droop_5k_v = peak_n1 - level_n1
let back = level_n1 + 0.1 * droop_5k_v
meas tran cross when v(tap_n1)=$&back fall=last
meas tran final_n1 avg v(tap_n1) from=17m to=18m
let recover_5k_cycles = (cross - 10m) / cycle
let offset_5k_mv = (final_n1 - level_n1) * 1e3
echo "droop_5k_v = $&droop_5k_v"
echo "recover_5k_cycles = $&recover_5k_cycles"
echo "offset_5k_mv = $&offset_5k_mv"

alterparam period=500u
reset
tran 1u 30m 0 10u
let cycle = 500u
meas tran level_n1 avg v(tap_n1) from=9m to=10m
meas tran peak_n1 max v(tap_n1) from=10m
let droop_2k_v = peak_n1 - level_n1
let back = level_n1 + 0.1 * droop_2k_v
meas tran cross when v(tap_n1)=$&back fall=last
meas tran final_n1 avg v(tap_n1) from=28m to=30m
let recover_2k_cycles = (cross - 10m) / cycle
let offset_2k_mv = (final_n1 - level_n1) * 1e3
echo "droop_2k_v = $&droop_2k_v"
echo "recover_2k_cycles = $&recover_2k_cycles"
echo "offset_2k_mv = $&offset_2k_mv"
.endc
.end
