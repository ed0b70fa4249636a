* sequencer in Icarus through d_cosim, with kit-device buffers on vddl
* dwell and release_time are programmed as instance parameters

.subckt sequencer_io clock reset_n enable target_a1 target_a0 target_b1 target_b0 negative_a negative_b
+ run select_a1 select_a2 select_a3 release_a ground_a negative_on_a
+ select_b1 select_b2 select_b3 release_b ground_b negative_on_b vddl vss
+ dwell=16 release_time=32

* programmed words as constant logic levels
.param dw7={floor(dwell/128)} dw6={floor(dwell/64)-2*floor(dwell/128)}
.param dw5={floor(dwell/32)-2*floor(dwell/64)} dw4={floor(dwell/16)-2*floor(dwell/32)}
.param dw3={floor(dwell/8)-2*floor(dwell/16)} dw2={floor(dwell/4)-2*floor(dwell/8)}
.param dw1={floor(dwell/2)-2*floor(dwell/4)} dw0={dwell-2*floor(dwell/2)}
.param rt7={floor(release_time/128)} rt6={floor(release_time/64)-2*floor(release_time/128)}
.param rt5={floor(release_time/32)-2*floor(release_time/64)} rt4={floor(release_time/16)-2*floor(release_time/32)}
.param rt3={floor(release_time/8)-2*floor(release_time/16)} rt2={floor(release_time/4)-2*floor(release_time/8)}
.param rt1={floor(release_time/2)-2*floor(release_time/4)} rt0={release_time-2*floor(release_time/2)}
vdw7 a_dw7 0 {dw7} 
vdw6 a_dw6 0 {dw6}
vdw5 a_dw5 0 {dw5}
vdw4 a_dw4 0 {dw4}
vdw3 a_dw3 0 {dw3}
vdw2 a_dw2 0 {dw2}
vdw1 a_dw1 0 {dw1}
vdw0 a_dw0 0 {dw0}
vrt7 a_rt7 0 {rt7}
vrt6 a_rt6 0 {rt6}
vrt5 a_rt5 0 {rt5}
vrt4 a_rt4 0 {rt4}
vrt3 a_rt3 0 {rt3}
vrt2 a_rt2 0 {rt2}
vrt1 a_rt1 0 {rt1}
vrt0 a_rt0 0 {rt0}
awords [a_dw7 a_dw6 a_dw5 a_dw4 a_dw3 a_dw2 a_dw1 a_dw0 a_rt7 a_rt6 a_rt5 a_rt4 a_rt3 a_rt2 a_rt1 a_rt0]
+ [dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 rt7 rt6 rt5 rt4 rt3 rt2 rt1 rt0] word_bridge
.model word_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10n fall_delay=10n)

* pad inputs, one threshold so no edge passes through unknown
ainputs [clock reset_n enable target_a1 target_a0 target_b1 target_b0 negative_a negative_b]
+ [d_clock d_reset_n d_enable d_ta1 d_ta0 d_tb1 d_tb0 d_na d_nb] input_bridge
.model input_bridge adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10n fall_delay=10n)

* logic, one input vector and one output vector, highest bit first
alogic [d_clock d_reset_n d_enable d_ta1 d_ta0 d_tb1 d_tb0 d_na d_nb
+ dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 rt7 rt6 rt5 rt4 rt3 rt2 rt1 rt0]
+ [d_run d_sa3 d_sa2 d_sa1 d_ra d_ga d_na_on d_sb3 d_sb2 d_sb1 d_rb d_gb d_nb_on] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=20n

aoutputs [d_run d_sa3 d_sa2 d_sa1 d_ra d_ga d_na_on d_sb3 d_sb2 d_sb1 d_rb d_gb d_nb_on]
+ [b_run b_sa3 b_sa2 b_sa1 b_ra b_ga b_na_on b_sb3 b_sb2 b_sb1 b_rb b_gb b_nb_on] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=20n t_fall=20n)

* output drivers
xbuf_run b_run run vddl vss buffer_vddl
xbuf_sa1 b_sa1 select_a1 vddl vss buffer_vddl
xbuf_sa2 b_sa2 select_a2 vddl vss buffer_vddl
xbuf_sa3 b_sa3 select_a3 vddl vss buffer_vddl
xbuf_ra b_ra release_a vddl vss buffer_vddl
xbuf_ga b_ga ground_a vddl vss buffer_vddl
xbuf_na b_na_on negative_on_a vddl vss buffer_vddl
xbuf_sb1 b_sb1 select_b1 vddl vss buffer_vddl
xbuf_sb2 b_sb2 select_b2 vddl vss buffer_vddl
xbuf_sb3 b_sb3 select_b3 vddl vss buffer_vddl
xbuf_rb b_rb release_b vddl vss buffer_vddl
xbuf_gb b_gb ground_b vddl vss buffer_vddl
xbuf_nb b_nb_on negative_on_b vddl vss buffer_vddl
.ends
