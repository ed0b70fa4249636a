* pump and limiter phases from the vddl clock

.subckt clock_gen clock run phase_a phase_b phi1 phi2 vdd vddl vss
xsample clock run gate gate_n run_s run_n vddl vss cg_sampler
xshift_clock gate gate_n set set_n vdd vss cg_shifter
* run shifter toggles only when run changes
* The fall of run_n pulled run_hv 0.52 V below vss through the pull-down's gate overlap,
* so run_hv carries 10 fF. The clock shifter is left without one because the load slows
* its edges and cost 2.5 nW in a hold.
xshift_run run_s run_n run_hv run_n_hv vdd vss cg_shifter
xhold_run run_hv vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
* The clock shifter has no defined state while vddl and vdd ramp, and its half-switched
* outputs toggled the pump plates. The run shifter comes up stopped, so cg_phase holds set
* and set_n parked from it while run is low.
xphase set set_n early_a early_b phase_a phase_b run_hv run_n_hv vdd vss cg_phase
xnonoverlap early_a early_b phase_a phase_b run_n_hv phi1 phi2 vdd vss cg_nonoverlap
.ends clock_gen
