Design failures
===============

Each entry is a failure that a simulation showed while the first cut was built,
with its cause and its fix.

Kit well-diode models stall the solver
--------------------------------------

The p-well to deep n-well diode (``sky130_fd_pr__model__parasitic__diode_pw2dn``)
and the 11 V p-well diode (``sky130_fd_pr__diode_pw2nd_11v0``) carry a series
resistance of about 1e-9 Ohm divided by the area in um2. A 100 um2 well then has a
branch of about 1e11 S inside the diode, and the reverse current loses all
precision: a test diode at 5 V reverse and 70 C gave exactly 0 A, where the same
junction without the series branch gives 7 pA. A reverse-biased well diode sourced
tens of microamps, a 10 pF tap moved by volts per microsecond, and the limiter and
pump benches either stalled or drove tap_n2 into breakdown.

The first fix set ``rs_int=0`` on the instance. That subcircuit declares no such
parameter and ngspice drops an undeclared instance parameter without a word, so the
fix did nothing. Every isolated p-well now uses ``well_pw2nd`` (spice/wells.spice),
which calls the kit's rs-free card ``sky130_fd_pr__diode_pw2nd_11v0__no_rs`` with
the same area and perimeter. Deep n-wells and n-wells to the substrate use
``sky130_fd_pr__model__parasitic__diode_ps2dn`` with the anode at vss, where the
same fault does not appear.

Well junctions inside drawable leaves
-------------------------------------

The leaf cells carried their own well and deep n-well junctions as diode instances,
sized from wells below the kit's enclosure rules (a 16 x 10 um p-well in a
16 x 14 um deep n-well). Magic does not extract well junctions as devices, so the
drawn cells would fail LVS and their extracted netlists would lose the leakage at
70 C. Every such junction now sits in the SPICE block above the leaf (muxp, muxn and
the pumps), sized from the wells that the layout will draw, with the outline in a
comment beside it.

Deep n-well diode reversed
--------------------------

The deep n-well diode under the stage-2 switches of pump_pos was entered with its
anode at tap_p2. The operating point then drew 164 mA from vdd and clamped tap_p2
one diode drop above ground. The anode is now at vss.

P-wells at vdd over a deep n-well at tap_p2
-------------------------------------------

The stage-2 plate-driver NMOS of pump_pos, and the domain-2 NMOS of muxp, first sat
in a p-well at vdd over a deep n-well at tap_p2. At any start from zero tap_p2 is
below vdd, so that junction is forward-biased. It drew about 150 mA in the pump's
operating point and stopped the macro run at 4 us. Those NMOS now sit in the
substrate, where their sources at vdd keep at most 3.47 V of body-source reverse
bias, within the 5.5 V rating.

Supplies stepped at time zero
-----------------------------

With vdd present at full value in the first operating point and every tap at zero,
the operating point found forward well junctions from vdd into the taps. The macro
benches now ramp vdd and vddl from zero over 10 us, as a supply does.

Unknown logic on a clock edge
-----------------------------

An ``adc_bridge`` with separate low and high thresholds passes each edge through an
unknown state. The sequencer's registers sampled the unknown on the clock edge and
held X for the rest of the run. Every bridge into the sequencer now has one threshold
at half of vddl.

Long-channel stacks in the muxn drivers
---------------------------------------

Two 0.42 / 20 devices in series in the current-starved drivers put a node of a few
attofarads between two large gate charges, and the solver reported -21 V on it at
every edge. One 0.42 / 20 device in each direction is used instead, with a MIM on the
output sized for the edge. The kit's models bin these devices only up to L = 20.2 um.

Shifter contention after a negative switch
------------------------------------------

With a 0.42 / 1 latch and a 1 / 0.5 set path, the vdd to tap_n1 shifter could not
flip while tap_n1 had drooped to -2 V after the electrode was switched negative. The
contention current from vdd into tap_n1 exceeded what the pump supplies, tap_n1 rose
to -0.8 V, and S0 could no longer be turned on. The set paths are now 2 / 0.5 and the
latches 0.42 / 4. A release within about 1 ms of the negative switch still fails,
which the sequencer's two-cycle hold does not yet prevent (see the weak points in the
datasheet section of the README).

Shifter outputs kicked past their rails
---------------------------------------

Fast input edges and the strong set path pushed the muxn shifter outputs up to
0.75 V beyond their rails, forward-biasing the latch PMOS drains. MIM capacitors on
every latch node (20 fF and 35 fF) and 1 / 0.5 input NMOS hold them within the rails.

Blocking well at S1 turn-on
---------------------------

The drain of S1 fell 0.45 V in 0.13 us, before either well selector of the muxn
blocking element reached its threshold, and the well junction to the cathode reached
0.34 V. A 2 / 0.5 blocking NMOS with 4 / 0.5 selectors brought it to 0.28 V at tt.

Select shifter stuck half-switched
----------------------------------

In the muxp domain shifter the mid-rail keepers were cross-coupled to the outputs.
The clamp stops the falling output at the mid rail plus abs(VTP), which left the
keeper on the other output on with about 1 V of drive, fighting the PMOS that had to
flip. The fight sagged tap_p2 through the pump's output resistance, the domain
shrank to about 1 V and the shifter could no longer finish. It then held 46 nA from
tap_p2 for good. The keepers are now gated by the writer nodes, so each turns off as
soon as its writer pulls and never opposes the latch.

Release too slow
----------------

With C_D near 1 pF a release from the held level took 56 cycles, which would put the
release that follows every reset into the 25 ms start-up budget. C_D is now about
2.9 pF and the release takes 18 cycles at tt.

Tight relative tolerance stops the macro run
--------------------------------------------

With reltol at 1e-4 the whole macro stopped with a timestep too small at the first
pump edge, on a select input. The default tolerance passes the same edge, so the
configuration sets none. The macro benches also limit the step to 20 us instead of
the print step, which had held the step at 1 us between clock edges.

Co-simulation that does not load
--------------------------------

A d_cosim model whose compiled sequencer is missing prints a message and leaves every
output at zero, so the run goes on with the pump stopped and the electrodes
released. Every macro bench now measures the first rise of run and uses it in a
printed figure (run_ms), so a missing sequencer voids the run.

Forward bias of the blocking-element wells
------------------------------------------

The cross-coupled well selectors of the muxp blocking elements switch only when the
two terminals differ by more than abs(VTP), about 1 V. A smaller step on the higher
terminal forward-biases its junction into the well until the well catches up.
Widening the selectors from 0.42 to 4 um cut the worst case on D3 from 0.98 V to
0.50 V but barely moved D1 and D2 (0.99 V and 0.94 V), against the 0.3 V rating.

In a hold D3 carries less than a threshold, so neither selector conducts and its
well sank by its own leakage to the substrate (0.35 V forward at tt, 0.55 V at
ff_hot). The tap_p3 droop under the other pair's ramp was measured before any tie
was chosen: at most 0.35 V, and the holding electrode rose at most 0.17 V above
node3 at ff_hot. D3 is therefore one diode-connected PMOS with its n-well tied to
node3 (mp_diode_tied), and its well no longer appears among the stress misses.

D1 and D2 keep their selectors, which now carry the leakage of every well
downstream and hold their wells within 0.20 V in a hold at every corner run. At each
phi2 dump, while the limiter steps an anode within about 50 ns, the wells lagged by
up to 0.99 V (D1) and 0.94 V (D2) at tt in the limiter bench. A 5 x 5 um MIM from each
well to its anode now carries the well along with an anode step: 0.58 V at tt and
0.59 V at ss_hot in the limiter bench. What remains is the cathode overtaking the
anode within one dump at the start of a step, for about 100 ns, before either
selector reaches its threshold (0.76 V on D1 in the stress run at tt). A second MIM
from each well to its cathode removed those events but raised the anode events to
0.64 V and stopped the limiter run with a timestep too small, so it was not kept.
Neither was S_P with L = 4, which gained nothing. This stays open on the
device-rating rows.

Muxn blocking well lags its cathode when S1 turns on
----------------------------------------------------

In a hold the muxn blocking well sat within 0.04 V, so the case read from the
netlists did not appear. The worst case is the start of a negative switch. In the
ground state sink_drain floats within tens of millivolts of the electrode, and the
current of S1, which grows exponentially as it turns on, drops sink_drain by several
hundred millivolts within about a microsecond, before the element conducts. The
selector to the cathode has less than a threshold of drive then, and the well
reached 0.32 V forward at ss_hot. The blocking element is now 1 / 1, the selector to
the cathode is two 48 / 0.5 devices in series, and S1's gate turns on over
microseconds, which gives 0.24 V at ff_hot. The narrow element costs about 80 mV of
negative hold level at tt.

A single wide selector (32 / 0.5) cut the forward bias but its off current, with
3.5 V across it, raised a holding electrode by 208 mV in 5 ms at ff_hot. Capacitance
on sink_drain (130 fF to tap_n1 or tap_n2) coupled the floating node above the
electrode, so it fell further at the switch (0.28 to 0.33 V at ss_cold), and was not
kept.

Release capacitor held at vdd charged a grounded electrode
----------------------------------------------------------

C_D floated between releases. Holding it at vdd pushed its charge into a grounded
electrode through S_D1 at reset, and D3's junction went 0.27 V forward at ff_hot.
S_D2 now holds C_D at vss between releases (mp_release's relb input).

Floating nodes read as stress
-----------------------------

The node pull_up in mn_drive sat between an off switch and the starved device, and
with a relaxed tolerance it fell to -14 V in a 15 us triangle. The starved devices
now sit on the rail side, so pull_up and pull_down are held at their rails.

The inner nodes of the limiter latch's NMOS stacks (xs, xp1, xp2) had no DC path
while both neighbouring devices were off. The solver set cell 1's xp1 to 4.7 to
9.6 V within one step of 44 to 76 ns after a clock edge, with no charge source
present, and the stress measurement reported Vgs 9.6 V on the latch. The limiter
bench also ran more than 8 times slower. A 0.42 / 1 PMOS now pulls each inner node to
a keep rail whenever the device below it is off. The keep rail is vdd in cell 2,
whose NMOS sit in the substrate, because tap_p2 there would put their sources more
than 5.5 V above the body. xp1 now stays between -0.14 and 3.94 V in the stress run.

Node1 lifted by node2 before phi2
---------------------------------

Cells 2 and 3 dump on the pump edge, about 50 ns before cell 1 dumps in phi2. In
between, node1 floated and rose with node2 through D1, and S_P1's drain junction
went 0.97 V forward into its n-well at vdd. A PMOS now holds node1 at vdd while
select 2 is up. Widened to 1 / 0.5, it brings the overshoot in the stress run at tt
from 0.39 V to 0.12 V.

Release switches leak by gate-induced drain leakage
---------------------------------------------------

The off release switches (S_D1 in muxp, S0 in muxn) carried the whole electrode
voltage from drain to gate, and their gate-induced drain leakage set how fast a held
pair drifts: 19 pA on the positive electrode and 27 pA on the negative one at tt, by
op points of the release cells. A guard device in series now takes most of that
voltage, with its gate at vdd (NMOS, positive side) or tap_n1 (PMOS, negative side):
10.8 pA on the negative electrode at tt and 11.7 pA at ff_hot, 35 pA on the positive
one at ff_hot (from 80 pA). The rest is mostly the simulator's minimum conductance of
1e-12 S across each junction. The node between a guard and its switch once reached
10.1 V for one timepoint in a release, and a 4 x 4 um MIM to vss now holds it.

Pump switch wells forward-biased at start-up
--------------------------------------------

The stage-1 plates have edges of about 1 ns. While a flying node carries a large
charge through a 1 / 1 switch (start from zero, the first edges after the taps were
charged, a tap loaded by a discharged electrode), the channel cannot follow, and the
junction of a well tied to a fixed rail takes the current: up to 1.5 V forward on the
output PMOS of pump_pos (n-well at tap_p2) and on the stage-1 PMOS of pump_neg
(n-well at vss). The stiff forward junctions, with the kit's body resistance
network, also stopped the wake run from zero with a timestep too small at an early
pump edge.

Each output switch now has its own well, held at the higher (pump_pos) or lower
(pump_neg) of its flying node and its tap by two selectors, so the overshoot itself
turns a selector on and the transfer runs through the channel. pump_neg's stage-1
input PMOS sit in an n-well at vdd, which a flying node never exceeds. In the pump
start-up bench at tt the least margin went from -1.52 V to -0.53 V. Stage 2 of
pump_pos still forward-biases by about 0.5 V at start-up. Starved plate drivers were
tried and not kept, because a weak driver lets the plate that a 5 pF flying
capacitor couples to leave its rails (0.73 V forward on the driver's junctions).

A second pass tied stage 2's NMOS p-well to vdd through a switch gated by tap_p2,
gated stage 2's flying-side well selectors by the opposite flying node, and held
those wells with 50 fF to tap_p3. It brought stage 2 within 0.05 V of its rating in
the start-up bench (least margin -0.25 V, then set by stage 1 and clock_gen), but
with it the wake run at ss_hot stopped with a timestep too small at 0.3 ms, on a
well node of pump_neg, where the design without it runs to its end. It was not kept.

Pump phases crossed near ground
-------------------------------

The rising output of the clock shifter is slow, so in cg_phase the falling phase
always led and the two phases crossed at 0.2 to 0.65 V instead of near mid-rail, and
the cross-coupled stages ran backward for part of each edge. The phase drivers'
pull-down is now W = 1.5 in place of 4, which moves the crossing to 1.1 to 1.9 V and
raises every tap by 6 to 42 mV in the pump bench.

Short non-overlap, and a costly phi delay
-----------------------------------------

The gap between phi1 and phi2 was 20 to 45 ns across the corners, short of the
plan's 50 ns, because the ramp of an L = 10 um PMOS tripped the following
L = 2 um inverter early. The same slow ramp through a high-gain stage made a 17 ns
transition of its own at every edge and took 36 % of the solver's iterations in a
static hold. Each phi now rises through a 0.8 MOhm res_high_po into its own 50 fF
MIM, with no inverter after it. The gap is 37 to 65 ns, and a clock edge costs
about 22 % fewer iterations.

Subcircuit port named like a ground
-----------------------------------

ngspice ties a subcircuit port named 0 or gnd to ground and drops the node passed
to it (a small deck with such a port read 0.500 V where the connection would give
0.625 V). The stress measurement now refuses such a port, and no cell uses one.

Stress measurement skipped what it could not read
-------------------------------------------------

The first stress measurement read only x lines, so a d or m element, or a device
whose node was missing from the waveforms, was skipped with exit 0, and a waveform
cut short passed. It now rates every kit device in every element form, fails on
anything inside the macro that it cannot rate, and requires the time axis to reach
the stop time of the deck. Its tests hold a known answer for each rated quantity in
both orders.

Select shifter deadlock at start-up
-----------------------------------

In the whole macro, started with its taps charged only through the pump, the
domain-2 select shifter of muxp came up with both latch sides partly on while
tap_p2 was still less than one threshold above vdd. Its contention drew about 57 nA
from tap_p2, which held tap_p2 near 3.9 V, so the domain never grew enough to let
the shifter resolve. The latch PMOS are now 0.42 / 20, which cuts that contention to
a few nA, well inside what the pump supplies, and tap_p2 rises through it.

Ripple counted the settling of the electrode
--------------------------------------------

The latch bench first took the ripple as the peak-to-peak differential over the whole
2 ms window. The positive electrodes were still rising by about 70 mV over that
window, so the figure read 100 mV where the ripple of each clock period was 26 mV.
The ripple is now the largest peak-to-peak within one clock period of the window,
and the rise is reported as the drift.

Co-simulation time reversal
---------------------------

With the sequencer on a 1 ps tick, the actuate runs and two stress runs stopped on
an error of the Icarus co-simulation shim at the first clock edge after a target
change: ngspice rejected a step that ended at an input event of the logic and backed
up by 10 ns to a few hundred ns, behind the time that Icarus had already reached.
An input delay of 2 us moved the error but did not remove it, and neither did the
irreversible flag of d_cosim. The shim accepts a step back within one tick, so the
sequencer now runs on a 1 us tick, set by the co-simulation wrapper, which is far
finer than its 200 us clock period.

Start-up from zero stops at an early pump edge (open at ff_hot)
---------------------------------------------------------------

The wake run from zero stopped with a timestep too small at an early pump edge: at
ss_hot in the first cut, and at tt once the sequencer started the pump at the first
clock edge in reset, with the stage-1 switch body nodes of both pumps moving fastest.
Switch wells that follow their terminals removed it at tt, ss_cold, ss_hot and
ff_cold (t90 20.3 to 21.9 ms in the whole run). At ff_hot the run still stops at
0.3 ms, now on a well node of pump_neg's stage-1 switches, so that corner has no
start-up figure. The wake bench also gives no t90 when the electrodes end below 1 V
of differential, because an aborted run had printed -0.5 ms.

Held pair settles slowly against its leakage
--------------------------------------------

The actuate bench preloads pair b and needs it to move by at most 1 mV/ms before
pair a ramps. A held electrode settles where its blocking element's subthreshold
current equals its leakage, with a time constant of nVt C / I, tens of
milliseconds at 10 to 30 pA. Preloads that suit tt leave pair b moving by 2 to 9 mV/ms
at ss_cold, ss_hot and ff_cold after 9 ms, so no disturbance is given there. Cutting
the release switches' leakage (above) lengthens that time constant but lowers the
drift of a pair above its level.

Magic DRC empties the extraction that follows it
------------------------------------------------

A full-style ``drc check`` followed by an extraction in the same Magic session wrote
an extracted netlist with no devices. DRC and extraction now run in separate sessions,
and the layout scripts run neither.

Two nets merged where their wires met
-------------------------------------

The first LVS of muxn_core found vss joined to negative_n1b. In one routing channel a
wire rising from a gate and a wire falling from a source in the row above overlapped
at the same x, and overlapping metal is one net, so DRC saw nothing wrong. The track
order in that channel now ends rising wires below falling ones at the same x.

P-well holes in a high-voltage n-well
-------------------------------------

A 1.62 um p-well hole broke the 2.0 um spacing of high-voltage n-wells (nwell.8),
which is stricter than the 1.27 um of nwell.2a. The holes are now at least 2.05 um.

Latch-up distance in long rows
------------------------------

In the long device rows some diffusion lay more than 15 um from a tap of its own well
(LU.2.1, LU.3). Every 1.2 um gap between transistors now holds a tap.

Tcl names that Magic uses
-------------------------

A layout procedure named ``after`` replaced Tcl's own, which Magic calls internally,
and painted stray taps over a PMOS row. ``contact`` and ``port`` are Magic commands
too. The procedures were renamed.

Placing kit cells
-----------------

``load`` on a cell whose .mag already existed painted over the old drawing, and
``getcell`` places a cell by its bounding box rather than its origin. The scripts
delete their own outputs first and place with ``getcell NAME child 0 0``.

MIM via stack on a neighbour's plate
------------------------------------

The guard capacitor of mp_release first had its top-plate via stack 2.32 um to its
left, as in muxn, where it landed on the met3 plate of C_D beside it. The kit's MIM
cell reaches 0.93 um past the capacitor on met3 and carries a met4 contact column on
its right. LVS found guard joined to vss (six MIMs against seven) and DRC a met4
spacing error. The guard capacitor was moved right until its stack clears C_D.

Supply spine through another net's column
-----------------------------------------

muxp_core first let nets whose spines do not overlap in y share a met3 column.
pair_core then carried the supply spines down to its buses through the spine of sel1b,
below vddl in the same column, and LVS found vddl and sel1b joined. The supplies, and
every net that reaches more than one stack, now keep columns of their own.

Short spines below the met3 minimum area
----------------------------------------

A spine with a single via2 was 0.34 um square, under the 0.24 um2 minimum area of met3
(met3.6). Every spine is now drawn at least 0.8 um long.

False stress from trapezoidal steps
-----------------------------------

A held-reset run at tt reported -1.82 V of body-source reverse margin on the PMOS of
mn_drive whose source is the weakly held node pull_up: one accepted timepoint after a
21 us step put that node at -7.3 V, with its neighbours at -1.0 V. The same run gave a
MIM margin of 1.12 V. A rerun with a charge tolerance of 1e-16 in place of 1e-14 gave
neither, with every other margin within 17 mV, but took 1.8 times as long. Gear
integration agreed with it on every margin (MIM 1.57 V) at 1.15 times the trapezoidal
run time, so the three benches that the stress measurement rates (stress,
stress_reset, wake) use Gear. Wake runs with trapezoidal steps had shown the same
kind of single timepoint on pull_up at tt and ff_cold (-6.09 V and -8.14 V at the
first negative switch) while the pump changes moved the timepoints there.

Limiter stack node lifted above tap_p3 while deselected
-------------------------------------------------------

In a deselected limiter cell, xp1 sits between M8 (gate gs) and M9 (gate b). While b
is high both are off, because xp2 is kept at the keep rail and M9 cannot pass it, and
M14 is off too. The rising edge of b lifted xp1 by about 0.7 V, and when tap_p3
drooped after pair a stepped down, xp1 of cell 3 stood 0.49 V (tt) and 0.56 V
(ff_cold) above it, forward-biasing the drain of M14 into the tap_p3 n-well. A second
0.42 / 1 keeper (M17), gated by the select, now holds xp1 whenever the cell is
deselected, and no limiter keeper appears in the stress runs.

Select shifter outputs pulled below vss
---------------------------------------

Several outputs of the muxp input shifters drive nothing (sel1b) or a single gate.
When a vddl select or release input fell in about 1 ns, the gate of the writer NMOS
pulled its output 0.5 to 0.66 V below vss (stress run at ff_cold). A 4 x 4 um MIM
from each output of mp_shift_in to vss now holds them. The same fix on mp_shift_up
was not kept. Capacitors on its writer nodes made the limiter run more than three
times slower, and capacitors on its outputs, together with the other changes,
stopped the limiter bench with a timestep too small at 5.4 ms (tt). Those nodes still
dip 0.3 to 0.6 V at a select edge.

Select-driven ties for the chain wells
--------------------------------------

Two ties of the D1 and D2 wells to the upper side while the next tap is selected were
simulated and not kept. A static PMOS from tap_k to the well of D(k-1), enabled by
select k, turned on the selector to the anode, whose gate (the cathode) sat more than
a threshold below the tied well. tap_p2 sank from 6.15 to 4.3 V into node1 and the
limiter ramp stopped at 1.2 V. A PMOS from C_Pk to the same well, gated with S_Pk,
slowed the limiter run at ss_cold more than fivefold from the select-3 edge. The first
dump of each step moves the cathode about 1.5 V in about 3 ns, into the range where
neither cross-coupled selector conducts, so a tie of these wells must also switch
both selectors off while it holds the well. D1 stayed 0.46 V (tt) and 0.44 V
(ff_cold) beyond the forward limit in the stress run until the tie of the next entry.

Stage-2 input switches forward-biased at start-up
-------------------------------------------------

The stage-2 input NMOS of pump_pos sat in a p-well at tap_p2. At each of the
first edges from zero a stage-2 flying node fell below tap_p2 by up to the
stage's swing before the cross-coupled switch on it conducted, and the drain
junction went 0.80 V forward in the wake run at tt. The p-well (body2) is now
held at the lower of vdd and tap_p2 by two selectors in pump_drive, so a dip
must reach vdd before it forward-biases. What remains is 0.47 V at tt during
the supply ramp, while both selectors are off.

Output switch wells left behind at the first edges
--------------------------------------------------

While a flying node and its tap are within a threshold of each other neither
well selector conducts, so during the supply ramp the output switch wells of
pump_pos lagged their terminals by up to 0.64 V. A 200 kOhm res_high_po from
each well to its tap now sets the well in that state. The first edges from
zero still lift a flying node by nearly the whole swing above its discharged
tap within about 1 ns, faster than the selector to the flying node turns on,
and that junction reaches 0.72 V forward at tt (0.1 ms, stage 1) and 0.60 V
(stage 2). The same happens in pump_neg when a discharged electrode joins
tap_n2 (0.67 V at tt at the first negative switch). The resistor makes that
case worse, because the selector must carry its current while the flying node
is past the tap (stress run at tt: 0.68 V from 0.53 V on pump_neg stage 2).

Tried and not kept: the flying-side selector gated by the opposite flying
node, which follows the rising edge but drags the well down on the falling one
(0.91 V forward into the tap side); 18 fF from each well to its flying node,
for the same reason (0.86 V); 50 fF to 200 fF from each well to its tap, which
slows the pull toward the flying node (1.03 V at stage 1); 1 MOhm in place of
200 kOhm, whose poly capacitance acts as the same load (0.92 V). Weaker phase
and plate drivers (3 / 0.5 and 1 / 0.5 pull-ups) cut the first-edge value by
about 0.07 V but cost 2.5 nW in the latch bench at tt.

Timestep too small at ff_hot on a pump_neg well
------------------------------------------------

The wake run at ff_hot stopped at 0.3 ms, at the first pump edge, with a
timestep of 2.5e-17 s on well1a of pump_neg, a stage-1 output switch well
that floated on its junctions between selector turn-ons. 50 fF from each
pump_neg well to its tap let the edge pass, but the run then stopped 1 us
later on run_n of clock_gen, at an output event of the co-simulation. With
50 fF on the wells of both pumps it ran to the end (t90 21.3 ms), but pump_pos
then reached 1.03 V forward at its first edges. A 200 kOhm resistor from each
well of both pumps to its tap gives every well a DC path, and the wake run at
ff_hot now ends with t90 21.3 ms.

Charge injection into the clock sampler stacks
----------------------------------------------

The stacked clocked inverters of cg_sampler left their inner nodes isolated
for a half period. A device turning off beside such a node put its channel
charge there, and m3, s1 and s2 stood 0.25 V to 0.53 V beyond vddl or vss
when run changed. 18 fF on each inner node held them, but with the clocked
device beside master and run_n, a coarse step across a clock edge at ff_hot
moved those nodes by more than 1 V, master followed, and run_s fell for a half
period with run high (wake run at 20.9 ms, stress run at 24.3 ms). Every stack
now has its clocked device at the rail and its data device at the output, so a
stack node is tied to its rail or cut off from the output. This costs about
6 % more timepoints in a static hold, because each stack node now swings on
every edge.

Slow nodes of the nonoverlap drained through 0.8 MOhm
-----------------------------------------------------

Once the pull-up of phi1 or phi2 turned off, its drain (slow_b, slow_a) kept
its charge and drained through the 0.8 MOhm resistor into a phi already held
low, an exponential tail of about 17 timepoints at every edge, and the turn-off
kicked it above vdd. An NMOS now empties each node once its phase is high.
Gated by early_b and early_a instead, it fought the pull-up for part of the
edge and cost 0.9 nW in a hold.

Run shifter output below vss
----------------------------

run_hv, the unused output of the run shifter, had only its own junctions, and
the gate overlap of the 4 / 0.5 pull-down pulled it up to 0.52 V below vss as
run_n fell. It now carries 10 fF in clock_gen. The same capacitors inside
cg_shifter also loaded the clock shifter, slowed its edges and cost 2.5 nW in
a hold, so they were not kept. The clock shifter output still reaches
0.39 V below vss at ff_hot and tt.

Slower plate edges cost level and timepoints
--------------------------------------------

A stage stops pumping and conducts from its tap back to its input while both
flying nodes are near mid-swing, so every nanosecond added to a plate edge is
charge lost. 10 kOhm and 32 kOhm in series with the stage plates lowered
tap_p3 by 26 mV and 110 mV after 2.5 ms of a hold and raised the accepted
timepoints by 5 % and 30 %, because the driver node behind the resistor then
switched with no load. A weaker phase driver raised them by 4 %. The cost of
an edge comes from about twenty separate events, about 40 % of them in the
muxp limiter cells, so no change to one block's edge rate moves it much.

Start-up from zero stops at three corners after the pump repairs
----------------------------------------------------------------

With the well resistors of both pumps, the rail-side clock sampler and Gear
integration, the wake run from zero reached t90 at tt (21.1 ms) and ff_hot (21.3 ms),
where it had stopped before, but stopped with a timestep too small at ss_cold
(5.6 us, well1b of pump_neg's stage 1) and ss_hot (0.6 ms, node g1 of the clock
sampler), and ended after its operating point at ff_cold. The same deck with
trapezoidal steps ran at ss_hot (t90 20.3 ms) and stopped at ss_cold at the same
node and time. Both stops came from the power-up state of the clock generator (see
the next entry), not from the pump wells or the integration method.

Clock-stop limit that left out the blocking element
---------------------------------------------------

The clock-stop measurement counted a device only if it had held its rating from the
start of the run until the stop. D3 had passed its forward limit in the first
milliseconds, while the preloaded taps and electrodes settled, so it was never
counted, and the limit read 60 ms. With the held window starting at 5 ms, D3's drain
junction passes 0.3 V of forward bias 4.55 ms after the stop at ff_hot, so the clock
may stop for at most 4 ms with a pair held.

Clock phases undefined while the supplies ramp
----------------------------------------------

While vdd and vddl ramp from zero, the clock sampler's outputs and the clock shifter
sit half-switched, with set and set_n within 0.1 V of each other near mid-rail.
cg_phase passed their drift on to phase_a and phase_b as partial edges of up to 1.6 V
while the pump wells still floated between their junctions. The wake run stopped with
a timestep too small at ss_cold (5.6 us, well1b of pump_neg) and at ss_hot (0.6 ms,
g1 of the sampler), and at ff_cold ngspice had not finished at the bench's 25-minute
time-out, so its log ended after the operating point. cg_phase now holds set low
(1 / 0.5 NMOS gated by run_n_hv) and set_n high (2 / 0.5 PMOS gated by run_hv) while
run is low, the state the clock gate gives once the logic is defined, so nothing moves
when run changes. Holding early_a and early_b instead was not kept, because at ss_cold
the set inverter overcame the hold once set rose at a vdd of 1.5 V and both phases
went high. The wake run now reaches t90 at every corner (20.3 to 21.9 ms). g1, the
stack node of the sampler's gate nand, also carries 18 fF like the other stack nodes,
which keeps it within 16 mV of vss (it dipped to -0.075 V). The ss_hot run reached
t90 with the phase hold alone.

Soft start of the pump plates
-----------------------------

In the pump start-up bench at tt, 300 kOhm in series with phase_a and phase_b (edges
of about 3 us) cut the first-edge forward bias of pump_pos stage 1 from 0.66 V to
0.29 V. Stage 2 stayed at 0.57 V, because pump_drive still switches its plates in
nanoseconds from the slowed flying nodes. A clocked strength ramp in cg_phase (a
20 / 0.5 header and a 10 / 0.5 footer on the drivers' rails beside weak always-on
devices, their gates ramped by 50 fF switched capacitors into 1 pF) left stage 1 at
0.57 V at 1.3 ms, where the strong header took over while tap_p2 was still 0.6 V
short. Neither was kept. A soft start must slow the stage-2 plates as well, and
pump_pos has no input that tells it when run rises.

pump_neg well resistors after the phase hold
--------------------------------------------

With the phases held during the supply ramp, the wake run at ff_hot reaches t90
(21.28 ms) without the 200 kOhm resistors from the pump_neg wells to their taps.
Without them the stress run at tt brings the first negative switch from 0.68 V to
0.36 V forward, with a worst of 0.52 V at 19.6 ms, but the stage-2 well stands 0.33 V
above tap_n2 at the first edges. This was not adopted, because the other corners and
the start-up row were not rerun.

Device bypass at power-up
-------------------------

Device bypass moved no stress margin by more than 2.5 mV at tt and took a fifth to a
third off the run time of stress, stress_reset, wake and latch. In the wake run from
zero at ss_cold it stopped the run with a timestep too small at the first pump edge
(0.3 ms, gate_n of clock_gen). In the stress runs at ss_hot, ff_cold and ff_hot its
operating point was wrong: vdd sat at 2.48 V behind its 10 Ohm source and the stage-2
p-well of pump_pos (body2) at 5.4 V, 2.6 V forward, where the same deck without bypass
starts with both at 3.465 V (ff_cold). It also shifted the disturbance in the actuate
run by 7.6 mV and the negative-side peak by 2 %. It is kept in the latch bench only,
whose operating point was checked at every corner (vdd and body2 at the supply).

First dump of a step leaves the D1 well behind
----------------------------------------------

The first dumps of cell 2 lift node2 past node1 by 0.7 to 1.4 V within about 10 ns.
In that range neither cross-coupled selector conducts, and between dumps the anode
selector pulled the well back to node1, so every early dump forward-biased node2 into
well1, by 0.77 V in the stress run at tt. D1's well is now tied to tap_p2 by a
1 / 0.5 PMOS as soon as select 2 rises, before cell 2 dumps. Otherwise it goes to a
rail (vdd, or tap_p2 with select 2) through a 4 / 0.5 PMOS gated by node2, which lets
the well down no further than a threshold above node2. The anode selector is removed,
and the cathode selector is gated by the rail, so it never conducts from the tied well
into node2. D1 then left the 30 worst devices of the stress run at tt (-0.372 V, on
pump_neg). D1 and D2 share the leaf, and D2 keeps its cross-coupled selectors with
the tie held off and the rail driver unused. D2 still lags the step to select 3
(0.60 V forward at tt).

Well rail taken from the select shifter output
----------------------------------------------

With D1's well switched straight onto sel2, the limiter run stopped with a timestep
too small at a phi1 edge (5.3 ms, tt) with both Gear and trapezoidal steps. A 1 / 0.5
inverter inside the leaf now drives the rail. A cathode selector gated by tap_p2, meant
to stay off while the well was tied, had 6.1 V from gate to node2 once enable went low
and node2 fell to 0.07 V (stress run at tt, 39.7 ms). Its gate now follows the rail.

tap_p3 tie for D2
-----------------

Tying D2's well to tap_p3 at select 3 gave 6.2 V from gate to well on the devices
gated by node3, because node3 is only about 3.5 V when select 3 rises after a minimum
dwell (limiter bench, tt, 6.65 ms). It was not kept.

node2 lifted above tap_p2 while select 3 is up
----------------------------------------------

Once cell 3 ran, node3 lifted node2 up to 7.0 V, which forward-biased S_P2's drain
0.38 V into tap_p2 (limiter bench, tt, Gear, 9.7 ms). Cell 2's hold device now takes
sel3_d2b, so node2 is held at tap_p2 while select 3 is up.

Hold of node2 collapsed the positive pump at the step to select 3
-----------------------------------------------------------------

Both pairs woken together from zero on their extracted cores (wake_hold,
sweeps/wake_extracted.toml) held 9.13 V at typical transistors, 0 C and 3.135 V,
against 13.92 V with the cores from their schematic. Select 3 closed at 14.5 ms with
both positive electrodes at 3.06 V. Cell 2's hold joined tap_p2 to each of them
through D2 and D3, with no limiter between, and tap_p2 fell from 5.83 to 4.46 V
within 20 us and to 3.80 V after. The stage-1 flying nodes then swung down to 1.25 V,
below vdd, fly2b only between 3.34 and 4.51 V, and tap_p2 stayed between 3.8 and
4.3 V to the end of the run, with tap_p3 down to 6.2 V. The same step on
the schematic cores dipped tap_p2 to 5.15 V, and it recovered. The dwell of 16
cycles is shorter than the limiter's time constant, so an electrode well below its
tap at the step is the usual case, also in the limiter bench (3.74 V at tt). The
static path of the collapsed pump was not isolated.

Cell 2's hold input is now tied off, so node2 is held at tap_p2 under select 3 by
cell 2 alone, whose charge per cycle bounds what a step draws. Without the hold
node2 rose 0.34 V above tap_p2 in the stress run at tt (0.63 V in the limiter bench),
carried by D2's well capacitor at each dump of cell 3, before cell 2 dumps. A 12 x 12
um MIM from node2 to vdd (C_H) brings that to 0.14 V. A plate on tap_p2 was tried
first, and the limiter bench rated it 6.6 V at its start, with node2 empty and
tap_p2 charged. The same wake then held 13.73 V at tt_cold_low_supply and 13.76 V at
ss_cold, where it now runs through, with tap_p2 dipping to 5.41 V at the step. The
limiter bench stopped with a timestep too small at a phase edge once C_H was in (6.3
ms at tt, 11.1 ms at ss_hot, 6.3 ms at ff_cold), also with steps of at most 20 us and
with sides of 8 to 16 um at tt, until its solver was changed (below). The macro
benches ran through.

Wake at ff_cold stops at 0.6 ms since the hold of node2 was replaced
-----------------------------------------------------------------------

With the hold of node2 replaced by C_H, the locked wake run from zero at ff_cold
stopped with a timestep too small at 0.600034 ms, 34 ns after a falling clock edge,
with set, set_n, early_a and early_b of clock_gen halfway through an ordinary edge. It
ran to t90 21.1 ms before. C_H of 10, 11 and 13 um sides, the hold kept beside C_H,
and the hold removed without C_H each stopped at the same point, though none of them
acts at that time. A 1e12 Ohm shunt from every node to ground (rshunt) let the run
through at ff_cold, tt, ss_hot and ff_hot, but the final held differential fell to 8.1
to 10.7 V, against about 15 V, so it was not kept. The start-up row was then measured
at tt, ss_hot and ff_hot, where the ff_hot run finished within its time-out for the
first time in eight runs.

With D1's rail-driver NMOS at 0.42 / 4 (see "Step to select 2 collapsed tap_p2 with
slow NMOS and fast PMOS, cold") the ff_cold run reaches t90 again (22.1 ms), and the
ss_hot run stops instead, at 0.600109 ms with gate of clock_gen named, where it gave
20.5 ms before. Before that change the Sparse 1.3 solver had stopped the ss_cold and
ff_cold runs at the same points as KLU, and after it abstol=1e-11 stopped the tt run
at 0.6 ms and the ss_cold run at 0.3 ms, so neither was kept.

With the NMOS at 0.42 / 1 (see "Select-2 shifter powered up closed on the extracted
cores") the runs to 1.5 ms stopped at ff_cold (0.6 ms), ss_cold (0.3 ms) and tt (0.6
ms) with steps of at most 20 us, and at ff_cold and ss_cold with 10, 5 or 3 us; at
ss_cold also with 2 and 1 us, while the ff_cold runs with 2 and 1 us had not reached
1.5 ms after about 20 minutes, among many other runs, and were stopped by hand. Whole
runs with 2 us took 6 minutes at ss_hot and ff_hot, with the figures of 5 us, and had
not finished after 22 minutes at tt and ff_cold, where they were stopped. The wake
deck now takes steps of at most 5 us, with which tt, ss_hot and ff_hot run through,
so the start-up row is measured there. At a stop every node of clock_gen is still: in a
run with a MIM in the select shifters that stopped at ff_cold at 0.597368 ms, no node
of the macro moved by more than 10 nV over the last 15 timepoints, and on that design
maxord=2, itl4=100, chgtol=1e-16, gmin=1e-13 and vntol=1e-7 on Gear each stopped at
ff_cold between 0.549 and 0.600 ms, and reltol=1e-4 at 9.3 us. Delays of 25 ns in the co-simulated sequencer,
50 ns edges out of its bridges or 1 ns input bridges left the stops at ss_cold and
ff_cold where they were.

In the actuate bench pair b's differential now fell by 1.01 mV/ms before the ramp at
ss_cold, over the 1 mV/ms that the disturbance figure needs, because the held level
moved with the hold. Its preload at ss_cold is now 3 VDD - 1.045 V, from short runs of
the bench (1.03 V gave -0.87 mV/ms and 1.045 V gave -0.70 mV/ms), and the disturbance
there is 26.8 mV.

Limiter bench stopped under KLU
-------------------------------

At the stop at tt every node of the limiter bench had moved by less than 2 mV over the
last ten timepoints, and phi1, the node named, was within 4 uV of 0 V, just after phi2
had risen. Gear with itl4=100, with chgtol=1e-16 or with reltol=1e-4 stopped in the
same way at a phase edge between 5.9 and 6.3 ms. These variants were run by hand
without signoff's ngspice settings, which give the plain deck the same figures.
Trapezoidal steps, abstol=1e-10 or 1e-11, and the Sparse 1.3 solver in place of KLU
ran through. Trapezoidal steps gave a body-to-source reverse margin of -0.27 V where
Gear gives 0.55 V, so the deck keeps Gear and now uses Sparse 1.3 with the default
tolerances. At tt it agrees with KLU at abstol=1e-11 within 0.1 % on the held level
and the charge per cycle, 3 % on the tap currents and 1 mV on every stress margin. On
the design before the rail-driver change below, Sparse 1.3 did not clear the wake
stops at ss_cold (0.3 ms) or ff_cold (0.6 ms): they stopped at the same times.

Step to select 2 collapsed tap_p2 with slow NMOS and fast PMOS, cold
---------------------------------------------------------------------

At the crossed corner sf, 3.135 V, 0 C (``make crossed``), the limiter bench held the
electrode at 1.13 V at target 3, against 8.72 V with fs at the same supply and
temperature. At the step to select 2 (3.45 ms) tap_p2 fell from 6.04 V to 4.24 V
within 50 us and to 4.1 V after, and stayed there. xup2 had not flipped. Its writer
had pulled sel2b down to 4.45 V, vdd plus a PMOS threshold, where sel2b waits until
sel2 rises through its 0.42 / 20 keeper, and that keeper carried 43 nA. At 4.45 V
sel2b held both devices of D1's rail driver on, and the 1 / 0.5 NMOS carried 8.5 uA
from tap_p2 into vdd 0.7 us after the edge, through the rail PMOS and through the tie
and the rail switch. tap_p2 fell faster than sel2 rose and the keeper lost its drive.
sel2 was left floating at 2.4 V and sel2b near tap_p2, and at the end of the hold the
muxp still drew 40 to 65 nA from tap_p2. The crossings had last been run before D1's
tie and rail driver were added.

The rail driver's NMOS became 0.42 / 4, about a twentieth of the current at the same
gate drive (it is now 0.42 / 1; see "Select-2 shifter powered up closed on the
extracted cores"). With 1 / 1 or 1 / 2 the same run held 8.46 V, as it did with 0.42 / 2, 4
and 8. The limiter bench now holds 8.46 V at sf, 0 C and at least 8.45 V at every
crossed corner, and the row limiter_held_crossed of the crossed corners (at least 6 V)
keeps the case; it misses at 1.13 V without the change. The leaf mp_diode is 3.5 um
wider and still fits its stack, so the outline of pair_core did not change.

The whole macro rode through the same step. The actuate bench at sf, 3.135 V, 0 C,
with pair a ramped from zero through the three selects on the real pump, gave 13.71 V
in 13.43 ms with the 1 / 0.5 NMOS and 13.72 V in 13.40 ms with 0.42 / 4 (schematic,
outside CI), so the bench's taps, 50 MOhm sources on 10 pF, were the weaker supply
there; the macro's nodes were not examined at that step. The wake run from zero
stops with a timestep too small at 0.4 ms (gate of clock_gen) at that corner, with and
without the change.

Select-2 shifter powered up closed on the extracted cores
---------------------------------------------------------

Both pairs woken together from zero on their extracted cores (wake_hold, ``make
wake-extracted``) failed at ss_cold once D1's rail-driver NMOS was 0.42 / 4: with
steps of at most 0.5 us the run did not finish within the bench's time-out of 150
minutes, so neither its held differential nor its start-up was measured, where each
run of the design that starts as it should takes about 20 minutes under the same load,
because a stalled pump takes steps of nanoseconds.

While a domain is below its mid rail plus abs(VTP), the clamp PMOS of its shifter
(mp_shift_up) stays off, so its writer cannot act and the outputs keep the state that
the cross-coupled 0.42 / 20 keepers took as the supplies rose, which stray capacitance
sets. The 0.42 x 4 um gate of the rail-driver NMOS on sel2b has 3.4 times the gate
area of the 1 / 0.5 device before it, and a few femtofarads more on sel2b latch xup2
with select 2 closed: in a run to 8 ms at ss_cold with steps of at most 1 us, on the
extracted netlist with the NMOS at 0.42 / 1 and 5 fF added from sel2b to vss, sel2
stood at 3.90 V and sel2b at 2.54 V, with tap_p2 stalled at 3.93 V and tap_p3 at 5.02
V. Cell 2 then runs into an electrode that the release holds at ground, and the pump
cannot lift tap_p2 past vdd + abs(VTP), where the writer would take over. The
schematic cores came up open.

Three mends were tried on the extracted netlist at ss_cold (runs to 8 ms, steps of at
most 1 us) and on the held-reset bench at ss_cold (to 22 ms, where all selects open in
one edge at 18.7 ms during a ramp to target 3):

- A 4 x 4 um MIM from outb to top in every domain shifter, so that outb rises with its
  domain from power-up. The shifters came up open (sel2 at vdd and sel2b at tap_p2 by
  1 ms). But in the held-reset run tap_p2 then fell from 5.71 to 3.8 V and stayed
  there: the clamp holds the falling output at mid + abs(VTP), so the keeper that
  lifts outb has only top - mid - 2 abs(VTP) of drive, and as tap_p2 drooped the MIM
  carried outb down with it until that keeper was off. Without the MIM the same run
  dips to 4.55 V and recovers to 5.68 V by 21 ms. A 2 x 2 um MIM recovered only to 5.31
  V, keepers of 0.42 / 5 with the 4 x 4 um MIM collapsed as well, and a MIM on xup2
  alone collapsed too. The whole run of CI with the 4 x 4 um MIM rated the held reset
  at ss_cold -0.61 V, against -0.42 V without it.
- A 4 x 4 um MIM from out to mid, so that out stays low: xup2 still came up closed,
  with sel2 at 3.91 V and tap_p2 at 3.96 V at 8 ms.
- The rail-driver NMOS at 0.42 / 1, with 0.42 um2 of gate under the 0.5 um2 of the 1 /
  0.5 device that powered up open: in the extracted netlist with the NMOS set to 0.42 /
  1, xup2 came up open (sel2 at vdd, sel2b at tap_p2 by 1 ms), the held-reset run
  dipped to 4.56 V and recovered to 5.68 V, and the limiter bench at sf, 3.135 V, 0 C
  held 8.46 V, as with 1 / 1 and 0.42 / 2 before. Its W/L is a fifth of the 1 / 0.5
  device's, which crowbarred tap_p2 there.

The rail-driver NMOS is now 0.42 / 1; the leaf mp_diode is 3 um narrower and the
outline of pair_core did not change. xup2's power-up state still rests on a balance
of capacitance: with 5 fF or 10 fF more from sel2b to vss, as above, it came up closed
again. A shifter that powers up open by design needs a keeper that lifts outb with
more drive than top - mid - 2 abs(VTP), which the held-reset run at ss_cold (a domain
span of about 2.35 V across xup3b) shows that its step down lacks too; that is not
built. The start-up of the wake on the extracted cores is now
the row wake_startup of sweeps/wake_extracted.toml, beside its held differential, at
the five locked corners and at typical transistors, 3.135 V, 0 C. With the 0.42 / 1
NMOS that wake holds 13.73 to 15.19 V with t90 19.9 to 21.3 ms at tt, ss_cold, ss_hot,
ff_cold and typical transistors at 3.135 V, 0 C, and stops with a timestep too small
at ff_hot at 0.3 or 1.0 ms at every step tried (0.25 to 2 us, trapezoidal and Gear).

Cathode capacitor with trapezoidal steps
----------------------------------------

A limiter run with a MIM from well to cathode took over 15 minutes with trapezoidal
steps and did not finish. With Gear the limiter run takes 2.7 minutes at tt, so the
limiter bench uses Gear like the other rated benches.

Extracted transistors have no fixed source
------------------------------------------

Magic names either diffusion of a transistor its source. The stress measurement rated
X232 of xup3b in the extracted pair_core at 9.9 V of body-source reverse bias
(-4.4 V), where the same device in the schematic has its source at vdd. Transistors of
an extracted subcircuit (``--extracted``) now take the lower diffusion (nmos) or the
higher one (pmos) as their source at each point. A file that ends inside a subcircuit
now fails, where a cut-short extraction took in the next file's lines.

Drawn core against the schematic
--------------------------------

The macro on the extracted cores (sweeps/extracted.toml, tt) moved the latch power
from 47.7 to 65.5 nW, tap_p3 down by 144 mV and the negative-side peak from 1.0 to
2.1 uA. Removing every wiring capacitor of the extraction gave the schematic figures
back. phi1 and phi2 run side by side with 13.3 fF between them in each core, and
couple 11 fF into node3 and 10 fF into rel, which doubled node3's swing to 860 mV.
negative_n1 slews about 300 V/us when negative is asserted and couples 2.8 fF into the
negative electrode, a 2.1 uA spike 15 ns after the edge. In mp_shift_up, pull and
pullb couple 1.68 fF, and pullb falling 6 V in about a nanosecond takes pull to
-0.69 V. Not fixed: those tracks need separating or shielding with vss. The rated
benches took about 60 % longer on the extracted cores and their time-outs had to grow.
The planted fault s1_gate_electrode_side patches the schematic only, so it no longer
reaches a negpeak run on the extracted muxn_core.

Sequencer power-up states
-------------------------

Reset set only the flop that catches it. Every other flop of the sequencer kept the
value it powered up with, and a start from X in Icarus passed only because each
unknown state took a default branch. The reset testbench gave every flop a random
value for 40 fixed seeds, held reset for 3 cycles and ran 150 more: 27 seeds still
had a select or negative switch closed after the first edge in reset, 28 broke the
empty cycle between release and select or between ground and negative, and 24 never
reached the end state (32 seeds in all). A pair could sit in a step with tap 0, where neither a higher
nor a lower target moves it, so the mode stayed releasing for good, and the mode could
power up stopped with its outputs as they came up, which enable low never clears.

The pairs now follow their targets only while reset is not caught. Each state drives
the outputs that belong to it, a step whose select does not match its tap opens, and
a switch closes only at an edge before which the switch it excludes has been open for
the whole cycle. The stopped mode goes back to releasing under reset or when a pair
is not released. The clock now runs for as long as reset is held: a stop reached
inside reset is a state that flops could also power up in, and from it the first edge
in reset could not raise run. All 40 seeds now pass, and 3000 seeds with resets of 1,
3 and 60 cycles passed once outside CI. Replayed in Icarus with the
stimuli of wake, actuate, stress and stress_reset, the old and new RTL gave the same
outputs in wake and actuate. In stress and stress_reset the selects now open one cycle
earlier in a reset, as documented, and in stress_reset the pump keeps running through
the held reset.

A negative switch in a drooped domain
-------------------------------------

With both pairs grounded on a running pump at tt, negative_a was asked and negative_b
one clock period later (second_negative). The switches closed at 8.70 and 8.90 ms,
and 4 ms later pair b's electrode was at -0.001 V and pair a's at -2.69 V, with
tap_n1 at -1.88 V and tap_n2 at -2.68 V. Pair a's electrode had drooped tap_n1 to
-1.94 V and tap_n2 to -3.28 V by the edge of pair b's switch, so pair b's sink-gate
shifter had 1.34 V across its output domain. Its set and reset nodes rose to vss, but
sink_on stayed at tap_n2 and sink_off rose 0.4 V above tap_n1, and within 0.1 ms the
taps fell to -1.35 and -1.87 V. They were still at -1.63 and -2.16 V at 12 ms. The
sequencer's wait after a negative switch guarded ground only.

Negative switches now close only once the pump has recovered from the last closure of
either pair (32 cycles), as ground did already, and pair b's switch closed 33 cycles
after pair a's. An opening is a flip of the same shifter: with the closures alone
held back, pair b's switch, withdrawn so that it opened one cycle after pair a's
closed, left pair a at -2.87 V and tap_n2 at -2.69 V 4 ms after pair a's closure. So
openings wait for the recovery too, also in reset, and negative_open keeps that case.
A reset pulse one cycle after pair a's own closure, which opened that switch at once,
did not collapse the pump at tt (pair a at -5.09 V 4 ms after it closed again). Both
rows are met at every locked corner on the schematic, and the stress run, in whose
reset pulse the negative switches now open 16 cycles later, gave the same margins.

Rated benches filled the disk
-----------------------------

The wake, stress and stress_reset decks saved every vector (``save all``). With the
kit's transistors that is three internal body nodes of each device besides the
circuit's nodes: 2100 vectors, of which 1542 were body nodes, over 60 000 to 71 000
timepoints. Each run wrote 1.0 to 1.3 GB, a whole CI run about 15 GB, and one CI run
stopped with no space left on the device during the rated benches. The decks now
save only the node voltages that the ratings read, listed by the stress measurement
itself from the run's netlist before the run (``--saves``), and the wake deck also
saves the nodes its measures read. ngspice lowers the case of a control line, so the
first such decks, run from a clone whose path held capitals, found no script, saved
nothing and gave no rating; the script's path is now set with setcs, which keeps its
case, and a test runs the decks' two lines from such a folder. At tt on the
schematic the stress run saved 277 vectors and wrote 163 MB, and the wake run 138
MB, with every figure the same as before to the two decimals that the results table
gives: stress -0.3803 V, wake -0.4266 V, t90 21.3 ms.
