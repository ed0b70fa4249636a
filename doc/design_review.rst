Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation from the
kit's model cards, and again later from the plan and the specification alone.
Each row is a failing case that the review showed, with its fix and the bench,
row or test that covers it. Rows 1 to 9 come from the first review, rows 10 to 13
from the second, rows 14 to 27 from the review of the first cut, which read
its netlists, benches, stress script and sequencer and ran them at tt, row 28
from a later reading of the sequencer, row 29 from a run of the macro with the
two pairs asked a cycle apart, row 30 from a wake of both pairs on the extracted
cores at low supply and cold, row 31 from the block benches at the crossed
corners, and row 32 from the same wake as row 30 after the fix of row 31.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A junction blocking diode in a well is the emitter of a parasitic bipolar
       transistor. tap_n2 must then supply beta + 1 times each electrode's charge,
       so wake takes over 60 ms. The kit's two-terminal diode models hide the
       collector current, so simulation would pass.
     - high
     - Blocking elements are diode-connected MOS. No junction carries forward
       current in a signal path.
     - stress (forward body junctions), wake, actuate
   * - 2
     - The original's NMOS limiter switch between the diode chain and the electrode
       needs a gate near 10.8 V with the electrode held at 10.1 V, above tap_p3.
     - high
     - One PMOS limiter cell per tap ahead of the diode chain, gated between
       tap_(k-1) and tap_k, with C_Pk from its node to tap_(k-1).
     - stress, latch, actuate
   * - 3
     - One-hot selection leaves the lower chain nodes floating low after a release
       or at wake, so D1 sees 5.7 V and D2 7.3 V in reverse.
     - high
     - Thermometer select, so every active chain node sits at its own tap.
     - stress (wake, release and reselect)
   * - 4
     - A one-cycle dwell puts 5.4 V to 8.4 V across a limiter capacitor.
     - high
     - Dwell of at least 16 cycles in the sequencer, one tap a step, every ramp
       from tap_p1 after a reset or release.
     - stress (ramp at the shortest dwell), sequencer bench
   * - 5
     - The HV-MUXN bound (VDD - VTH)/R_N holds only in DC. A 5 ns gate edge drags
       about 20 fF at the source of S1 through the electrode, about 11 uA peak at
       ff_hot.
     - high
     - Current-starved last stage on both gate drives, R_N and R_0 about 1.3 MOhm,
       pad current measured with the real shifters.
     - negpeak, peak_negative_current_mismatch
   * - 6
     - Enable low with a pair held stops the pump while the electrodes hold, so the
       last blocking elements see 7 V within 50 ms.
     - high
     - The sequencer releases both pairs with the clock running before it lowers
       run. Stopped pump phases park complementary.
     - stress (enable low and high), sequencer bench
   * - 7
     - A dead time on the pump phases puts both plates of a stage at one level, so
       the cross-coupled stage runs backward and loses about 1.2 V at tap_p3.
     - medium
     - Complementary pump phases with no dead time. Non-overlap only on the
       limiter and release switches.
     - latch, held_typical
   * - 8
     - Both electrodes of the holding pair drift toward ground, so the pair moves
       twice the single-electrode budget.
     - medium
     - The pair's charge over the ramp is held to 2 pC (40 pA per electrode at
       ff_hot). The ramping pair's negative side switches before its first
       positive step.
     - actuate (disturbance)
   * - 9
     - One run per bench and no planted faults in the CPU budget put CI over its
       time.
     - high
     - A run table, benches that start from a short preamble, faults aimed at
       single-run rows.
     - the time of the whole CI run
   * - 10
     - A diode-connected blocking MOS with its well at the source forward-biases
       its drain junction into the well when it blocks. Held at tap_p3, D1 and D2
       leak the chain into vdd, and the muxn blocking NMOS lets a drooping tap_n2
       pull a holding electrode.
     - high
     - The well of every blocking element follows the higher (PMOS) or lower
       (NMOS) of its two terminals through a cross-coupled selector pair. The
       selectors leave up to one threshold of forward bias on the muxp wells while
       the terminals are within a threshold of each other, so the stress row is
       still open.
     - stress (forward body junctions), latch, actuate
   * - 11
     - A latch run started from settled initial conditions reports its own start,
       and a window of 2 ms cannot see a slow fall.
     - high
     - The latch bench starts every electrode below its settled level, so it
       charges toward it, and gives a held differential only if no electrode falls
       by more than 1 mV over the window. The figure is then a lower bound.
     - latch (drift_mv)
   * - 12
     - Reset during a hold stops the clocks that the release path needs, so the
       electrode stays charged, and the reset edge swaps negative for ground with
       no break cycle.
     - high
     - Reset opens every electrode switch. On leaving reset the sequencer raises
       run and completes a clocked release of both pairs before any select or
       stop, whatever enable is.
     - wake (reset path), reset, sequencer bench (not built yet)
   * - 13
     - release_time had no minimum, so a step down could leave the electrode above
       its new target, and a value of 0 removed nothing.
     - high
     - release_time is clamped to at least 32 cycles. A release from the held
       level to under 0.3 V took 18 cycles at tt on the limiter bench, with C_D
       enlarged to about 2.9 pF. The slow corners are not yet simulated.
     - limiter (release_cycles), stress (release and reselect), sequencer bench
       (not built yet)
   * - 14
     - The well of the conducting blocking element floats in a hold, because it
       carries less than a threshold and both selectors are off, and drifts into
       forward bias (0.32 V on D3 at tt). A fixed tie fails when the other pair
       lifts tap_n2 by 3 V or droops tap_p3.
     - high
     - D3's n-well is tied to node3, after the droop of tap_p3 under the other
       pair's ramp was measured (the electrode stays within 0.17 V above node3 at
       ff_hot). The muxn element is 1 / 1 with two 48 / 0.5 selectors to the
       cathode in series, sized for the start of a negative switch, the worst case
       found (0.24 V at ff_hot). D1's well is tied to tap_p2 from the rise of
       select 2, before cell 2 dumps, and otherwise to vdd through a switch gated
       by node2, with the anode selector removed. D2 keeps its cross-coupled
       selectors and a MIM to its anode, and still lags the step to select 3 by
       0.60 V at tt, so the rating rows stay open.
     - stress, stress_reset, wake (device ratings); muxp_actuate and muxn_wells
       (well bias per element)
   * - 15
     - ``rs_int=0`` on the kit's p-well diode is not a parameter of that
       subcircuit, so the stiff series branch stayed in every isolated p-well.
     - high
     - Every isolated p-well calls the kit's rs-free card through ``well_pw2nd``.
     - wake at every corner, pump, limiter
   * - 16
     - Reset during a hold stops the pump with both electrodes charged, so the
       taps decay under them for as long as reset is held.
     - high
     - Reset is caught at once and sampled on the clock. It opens every switch,
       then grounds and releases both pairs with the clock running after an empty
       cycle, and the clock runs for as long as reset is held. A pulse of any
       width runs the whole sequence, and every output is known from the first
       clock edge in reset.
     - stress_reset (reset held 60 ms in a hold), stress (one-cycle reset pulse in
       a ramp), reset
   * - 17
     - A withdrawn request still closes a switch for one cycle, because the gap
       states set the switch whatever the request has become.
     - medium
     - The empty cycle before every select and negative switch looks at the
       request again and returns to the released or grounded state if it has gone.
     - sequencer bench (not built yet)
   * - 18
     - Target and negative inputs reach several state flops unsynchronised, so a
       change skewed across an edge can read as a spurious release or a tap that
       was not asked for.
     - medium
     - Two-flop synchronisers on every input, and a target taken only once two
       synchronised samples agree (4 to 5 cycles of latency, in the README).
     - sequencer bench (not built yet)
   * - 19
     - After enable low and high the first select comes 4 cycles after run rises,
       before the pump has recharged, and the stress run reports Vgs 9.6 V on a
       limiter latch device of cell 1 after the restart.
     - medium
     - The first switch toward the pump waits 16 cycles after run rises. The 9.6 V
       was on a floating NMOS stack node of the limiter latch, set by the solver
       within one step at a clock edge, which the stress measurement now names
       with its terminal voltages. Each such node is now pulled to a keep rail
       while its devices are off.
     - stress (enable low and high); stress measurement listing
   * - 20
     - The disturbance is counted only as a fall while pair b still rises, so a
       400 mV disturbance would read 0 mV, and ramp_ms is taken against pair b.
     - high
     - Pair b must move by at most 1 mV/ms over the millisecond before the ramp,
       or no figure is given. The disturbance is the largest deviation either way
       from pair b's level at the ramp start, and ramp_ms is taken against pair a's
       own final level.
     - actuate
   * - 21
     - Wake judges t90 against a final level that has not settled and prints its
       slope in V/ms under an mV/ms name.
     - medium
     - The slope is printed in mV/ms, and no t90 is given while either pair still
       moves by more than 30 mV/ms at the end of the run.
     - wake
   * - 22
     - The stress measurement reads only x lines, maps ground names before ports,
       accepts a waveform cut short, and its tests pass with a doubled limit or a
       swapped sign.
     - medium
     - Every element form is rated or refused, a port named like a ground is
       refused, the time axis must reach the stop time, and every rated quantity
       has a known-answer test in both orders.
     - tests/test_stress.py
   * - 23
     - No stress run rates power-up from zero.
     - medium
     - The wake run saves every node that a rated device touches, and the stress
       measurement rates it.
     - wake (device_ratings_wake)
   * - 24
     - R_N and R_0 are single 1330 um strips that no layout draws, and the well
       sizes are below the kit's enclosure rules.
     - medium
     - R_N and R_0 are 25 segments of 0.35 x 53 um each (1.34 MOhm at tt). Wells
       are sized from the rules and their junctions sit above the drawn cells.
     - negpeak at every corner, both supply ends and 12 mismatch samples
   * - 25
     - A relaxed tolerance made a near-floating node in mn_drive fall to -14 V.
     - medium
     - No tolerance is relaxed. The starved devices of mn_drive sit on the rail
       side, so no node there floats. The default trapezoidal steps still put
       pull_up at -7.3 V for one timepoint in a held-reset run, which a charge
       tolerance of 1e-16 and Gear integration both removed with every other margin
       within 17 mV, so the benches that the stress measurement rates use Gear.
     - stress, stress_reset, wake
   * - 26
     - The CPU time of the whole run is over its budget, from the cost of each
       clock edge and long runs.
     - medium
     - KLU for every simulation (the same figures in 0.63 of the time), a latch
       bench that starts below its settled levels with static selects, shorter
       benches, a cheaper clock edge, steps of at most 0.5 us in negpeak, a 2 kHz
       clock while the held reset has stopped the pump, and device bypass in the
       latch bench (its figures within 1 % at tt).
     - the run table in the README
   * - 27
     - The lower targets lose one threshold for each blocking element in their
       path, so target 1 settles near 1.6 V and target 2 near 5.3 V at tt.
     - low
     - Each level is given at every corner in the README. Recovering the drops
       needs a switch across each blocking element with a gate drive referenced to
       its own terminals, which is left for the stretch row.
     - muxp_targets (block bench, every locked corner)
   * - 28
     - Reset forced only its own flop, so a power-up state could keep a select
       with release, or ground with negative, or stall the macro for good.
     - high
     - While reset is caught every state moves toward the release, and a switch
       closes only after the one it excludes has been open a whole cycle.
     - reset (40 random power-ups)
   * - 29
     - A negative switch moving a cycle after the other pair's closure stalled
       its sink-gate shifter in the drooped domain, collapsing the negative
       pump.
     - high
     - Negative switches move only after 32 cycles of recovery, or together on
       one edge.
     - second_negative, negative_open
   * - 30
     - A static hold of node2 at tap_p2 under select 3 joined the pump to an
       electrode near vdd, collapsing it on the extracted cores.
     - high
     - Cell 2 alone holds node2; C_H to vdd absorbs node3's kick.
     - wake_hold (outside CI)
   * - 31
     - In the limiter bench at slow NMOS, fast PMOS and 0 C, D1's rail driver
       crowbarred tap_p2 into vdd while sel2b waited at vdd + VTP, so xup2 never
       flipped and tap_p2 collapsed.
     - medium
     - The rail driver's NMOS is 0.42 / 1.
     - limiter_held_crossed (make crossed)
   * - 32
     - Below vdd + VTP the select-2 shifter cannot be written, so stray capacitance
       sets its power-up state; a 0.42 / 4 gate on sel2b latched it closed on the
       extracted cores, stalling the pump.
     - high
     - Rail-driver NMOS 0.42 / 1, less gate than before; a defined state is not built.
     - wake_startup (make wake-extracted)
