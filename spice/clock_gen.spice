* pump and limiter phases from the vddl clock

.subckt clock_gen clock run phase_a phase_b phi1 phi2 vdd vddl vss
xsample clock run gate gate_n run_s run_n vddl vss cg_sampler
xshift_clock gate gate_n set set_n vdd vss cg_shifter
* run shifter toggles only when run changes
xshift_run run_s run_n run_hv run_n_hv vdd vss cg_shifter
xphase set set_n early_a early_b phase_a phase_b vdd vss cg_phase
xnonoverlap early_a early_b phase_a phase_b run_n_hv phi1 phi2 vdd vss cg_nonoverlap
.ends clock_gen
