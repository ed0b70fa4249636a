# hvgm

hvgm is a hard macro for the actuation die of a millimetre-scale micro-robot. It
holds two electrode pairs of 10 pF per electrode at 12 V or more of differential,
from one 3.3 V supply, for under 1 uW. One positive and one negative charge pump run
all the time, and each pair has a positive multiplexer (HV-MUXP) that feeds its
positive electrode from the pump taps through switched-capacitor limiters, and a
negative multiplexer (HV-MUXN) that connects its negative electrode to ground or to
the negative pump through current-bounded switches. A SystemVerilog sequencer runs
the pump and steps the tap selection. The circuit uses only the g5v0d10v5 devices,
res_high_po and cap_mim_m3_1 of SKY130, over 0 to 70 C and 3.135 to 3.465 V.

It scales down the 70 V design of A High-Voltage Generator and Multiplexer for
Electrostatic Actuation in Programmable Matter (Section III) to the 10.5 V rating of
the g5v0d10v5 devices.

```
              vddl 1.8 V                                         vdd 3.3 V
                  |                                                  |
 clock ───────────┼───────────────────────────► buffer_vddl ─┐       |
 clock, reset_n,  |                                          ▼       |
 enable, targets ─► sequencer ─ run ──────────► buffer_vddl ─► clock_gen ─► phase_a/b, phi1/2
                  |                                                  |
                  |                                                  ├─► pump_pos ─► tap_p2, tap_p3 (tap_p1 = vdd)
                  |                                                  └─► pump_neg ─► tap_n1, tap_n2
                  ├─ select_a[3:1], release_a ─► buffer_vddl x 4 ─► muxp_a ─► pair_a_pos
                  ├─ select_b[3:1], release_b ─► buffer_vddl x 4 ─► muxp_b ─► pair_b_pos
                  ├─ ground_a, negative_on_a ──► buffer_vddl x 2 ─► muxn_a ─► pair_a_neg
                  └─ ground_b, negative_on_b ──► buffer_vddl x 2 ─► muxn_b ─► pair_b_neg
```

Each logic input of hvgm (run and the select, release, ground and negative_on of each
pair) is driven through its own buffer_vddl, as in every macro bench. A standard-cell
output driving negative_on directly was seen to raise the peak negative-side current of
the extracted core above the specification's 5 uA. buffer_vddl is two inverters on
vddl of g5v0d10v5 devices (2 / 0.5 and 1 / 0.5, then 8 / 0.5 and 4 / 0.5); the macro
benches drive the analog top's clock through one as well.

## Results

The figures below are on the schematic at the five locked corners, with junction areas
on every device, the well junctions of the drawn cores and estimated wire loads on the
taps and flying nodes. They come from one whole run of `.ci/run` in a fresh clone (8
cores, empty HOME, no other load, 1383 s, SIGNOFF OPEN for hvgm and SIGNOFF PASS for
pair_core) on 81a21f1, whose circuits and RTL are those of this description; runs on
6011395, with the same circuits and every node saved, and on a0f9288, with one other
simulation running, gave the same figures. The core
of a pair is drawn (see Layout), and the macro on the extracted cores is a separate
run outside CI (see Macro on the extracted cores), so no figure in this table is from
an extracted netlist, and the model is not built yet, so none is from the model.
signoff/pending lists every row that is not met. The stretch row of 15 V is missed at
ss_cold, ss_hot and tt.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| held differential (V) | at least 12 | 14.43 | 13.54 | 13.77 | 15.07 | 15.14 | latch |
| ripple (mV) | at most 100 | 21.2 | 21.1 | 24.0 | 18.7 | 17.2 | latch |
| latch power (nW) | at most 1000 at tt (stretch 400) | 47.2 | | | | | latch |
| actuate time (ms) | at most 25 | 12.8 | 12.6 | 12.2 | 13.2 | 12.8 | actuate |
| disturbance (mV) | at most 200 | 55.5 | 26.8 | 37.6 | 207.2 | 102.5 | actuate |
| start-up t90 (ms) | at most 25 | 21.3 | none | 20.5 | none | 21.5 | wake |
| peak negative-side current (uA), both supply ends, 12 samples at tt | at most 5 | 1.02 | 0.91 | 0.92 | 1.13 | 1.13 | negpeak |
| device ratings, stress (V) | at least 0 | -0.38 | -0.41 | -0.33 | -0.37 | -0.31 | stress |
| device ratings, wake (V) | at least 0 | -0.43 | none | -0.47 | none | -0.40 | wake |
| device ratings, held reset (V) | at least 0 | -0.38 | -0.42 | -0.33 | -0.37 | -0.31 | stress_reset |
| negative electrodes 4 ms after a second negative switch (VDD) | at most -1.2 | -1.65 | -1.64 | -1.68 | -1.63 | -1.65 | second_negative |
| negative electrode 4 ms after the other pair's switch opens (VDD) | at most -1.2 | -1.82 | -1.79 | -1.84 | -1.80 | -1.84 | negative_open |

A held differential is given only while every electrode still rises over the 2 ms
window, so each is a lower bound. The disturbance is given only where pair b moves by
at most 1 mV/ms before the ramp. Pair b is preloaded near its settled level at each
corner, because a held electrode settles against its own leakage with a time constant
of tens of milliseconds. Settled that way, pair b rises by 207 mV at ff_cold while
pair a ramps, over the limit. It is also missed at ff_hot when pair b is still
charging as pair a is asked, measured over the 25 ms after the request against the
same run with pair a never asked. The wake run from zero stops with a timestep too
small at ss_cold at the first gated clock edge (0.3 ms, gate_n of clock_gen) and at
ff_cold at 0.6 ms (gate of clock_gen, at a clock edge), so neither t90 nor its rating
is measured there. Which corners stop has changed with each change to muxp; the deck
takes steps of at most 5 us, with which tt, ss_hot and ff_hot run through, and the
attempts to let the others through are in the design failures. The worst devices are the first-edge junctions
of the pumps (pump_neg stage 2 when a discharged electrode joins tap_n2, pump_pos
stage 1 at the first edges from zero), D2 of muxp at the step to select 3, the first
edge of limiter cell 2, and D3 of muxp as the held-reset run starts its release at
ss_cold. Two of the twelve mismatch samples at 3.135 V gave peaks of 0.06 uA, far
below the others (0.86 to 0.87 uA), which was not looked into.

The last two rows are the project's own. In both, the pairs start grounded on a
running pump at 5 kHz, and one pair's negative switch is asked to close
(second_negative) or to open (negative_open) one clock cycle after the other pair's
closes. The sequencer holds it back until the pump has recovered (see Sequencing), and
the electrodes are read 4 ms after the held-back switch moves.

### Positive levels

Each target reaches the electrode through the blocking elements below its tap, so it
loses about one threshold for each of them (D1, D2 and D3 for tap_p1, D2 and D3 for
tap_p2, D3 for tap_p3). The positive electrode's level at each target comes from the
block bench muxp_targets (`signoff sim sweeps/blocks.toml muxp_targets --corner C`,
schematic): three muxp on the real positive pump at 5 kHz, each held at one target
with 10.5 pF, 12 ms from a start near the settled levels, averaged over the last clock
cycle, with C_H and D1's 0.42 / 1 rail-driver NMOS in muxp. The level at target 1
still rose by 6 to 18 mV/ms at the end, so it is a lower bound. The held differential
adds the negative electrode at tap_n2 (see latch).

| Target | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1, tap_p1 (V) | 1.93 | 1.70 | 1.83 | 2.10 | 2.41 |
| 2, tap_p2 (V) | 5.45 | 5.11 | 5.20 | 5.75 | 5.79 |
| 3, tap_p3 (V) | 8.79 | 8.47 | 8.40 | 9.25 | 9.22 |
| tap_p3 in the same run (V) | 9.19 | 9.12 | 8.84 | 9.40 | 8.99 |

### CPU time

Each run is one ngspice thread with KLU. The table below gives each run's time from
its deck to its last log line in the whole run of the Results section (1383 s on
81a21f1, `run-times` over build/signoff/hvgm and build/signoff/pair_core), with eight
runs at once on 8 cores and no other load. The minutes at tt are read from the times
of each run's deck and last log file. The wake runs at ss_cold and ff_cold stop at 0.3
and 0.6 ms, and no run reached its time-out. The rated benches save only the nodes
that the ratings read; build/ held 2.0 GB at the end of the run, where a run that
saved every node wrote about 15 GB of waveforms. The run on 6011395, which saved every
node, took 1211 s and 143 CPU-minutes. There stress took 36.4 CPU-minutes against
39.3, and negative_open, which saves seven nodes in both runs, 14.2 against 18.9, while
latch and negpeak ran faster here, so the machine, not the saving, made the
difference. The run on d36719c took 1062 s and 125 CPU-minutes (the wake with steps of
at most 20 us), the run on a0f9288, with one other simulation running, 1743 s and 211
CPU-minutes, and the run on 8ae9028 3310 s and 387 CPU-minutes; earlier whole runs
took 2790 s and 277 CPU-minutes (without second_negative and negative_open), 2644 s
and 285 CPU-minutes (the wake at ff_hot stopped at its 35-minute time-out, added by
hand), and 4077 s and 506 CPU-minutes. So the run time depends on the machine by a
factor of three or more.

| Bench | Simulated | Runs | Minutes at tt | Minutes each | CPU minutes |
|---|---|---|---|---|---|
| latch | 12 ms at 2 kHz, static selects, device bypass | 5 | 0.4 | 0.4 to 0.5 | 2.1 |
| negpeak | 4.5 ms at 5 kHz, steps of at most 0.5 us | 34 | 0.2 (a run) | 0.2 | 5.8 |
| actuate | 29 ms at 5 kHz | 5 | 3.3 | 3.1 to 3.4 | 16.4 |
| wake | 40 ms at 5 kHz from zero, Gear, steps of at most 5 us, the rated nodes saved | 5 | 5.6 | 0.1 to 5.6 | 16.6 |
| stress | 50 ms at 5 kHz, Gear, the rated nodes saved | 5 | 7.9 | 7.4 to 8.2 | 39.3 |
| stress_reset | 85 ms, 2 kHz for most of the reset, Gear, the rated nodes saved | 5 | 8.3 | 7.9 to 9.2 | 43.1 |
| second_negative | 20 ms at 5 kHz | 5 | 2.5 | 2.5 to 3.3 | 14.7 |
| negative_open | 27 ms at 5 kHz | 5 | 4.1 | 3.6 to 4.1 | 18.9 |
| pair_negpeak | extracted pair_core, both supply ends | 10 | 0.4 (a run) | 0.3 to 0.5 | 3.8 |
| reset | the sequencer in Icarus, from X and from 40 random power-ups | 1 | 0.1 s | 0.1 s | 0.0 |
| all | | | | | 161 |

That is under the limit of 200 CPU-minutes, which the CI of a 2-core machine needs to
land within its 120 minutes, and over the aim of 100; with one other simulation
running, the run on a0f9288 took 211, over that limit. A clock edge costs about 100
accepted timepoints at tt in a running hold, in about twenty events spread over the
clock sampler, the phases, the pump plates and the muxp limiter cells, and about 45
even with the pump stopped, spent in the bench's clock buffer and the sampler's input
inverter, whose edges are under a nanosecond. Each source breakpoint costs about 20
more, as the step grows back from 2 ns. In the latch bench at tt, 75 % of the time is
spent loading the device models (about 5 Newton iterations a timepoint, a quarter of
the timepoints rejected). Device bypass, which skips the model of a device whose
terminals have not moved, cut the latch run by a third with its figures within 1 %, and
is kept there. In the other benches it was not kept: it gave a wrong operating point in
the stress runs at three corners, stopped the wake run at ss_cold, and moved the
disturbance by 7.6 mV and the negative-side peak by 2 %. Measured and not kept
before: `.option xtrtol=2` cut the stress run at tt by 16 % but moved its MIM margin
by 0.31 V and its Vgs margin by 0.10 V, and slower or resistor-fed plate edges raised
the timepoints by 5 to 30 % and lowered tap_p3. Gear integration costs about 15 % over
trapezoidal steps in the rated benches, which it keeps free of single-timepoint
spikes. negpeak's steps of at most 0.5 us read both peaks within 0.5 % of 0.2 us steps
(higher) in 0.4 of the time, and the held-reset run clocks at 2 kHz for most of the
reset, with pulse trains that end after their last pulse. The macro on the extracted cores takes about 60 % longer in the rated
benches.

## Crossed corners

The locked corners pair slow transistors with low supply and fast with high. The
shortest bench of each block was also run once, outside CI, at the crossings that the
specification's ranges allow (`make crossed`, sweeps/crossed.toml): sf and fs at each
supply end against each temperature end, slow transistors at high supply and cold,
fast at low supply and hot, and the passives against the transistors. The figures
below are from that run, on the schematic; the latch and limiter benches (pump and
negpeak hold no muxp) were run again with D1's rail driver at its 0.42 / 1 NMOS, and
the table gives those runs. The limiter bench
drives one muxp through its three taps from ideal taps at 2 and 3 VDD behind 50 MOhm,
and its held level is the row limiter_held_crossed, at least 6 V.

| Corner | held (V) | ripple (mV) | latch power (nW) | negpeak (uA) | tap_p3 (V) | tap_n2 (V) | limiter held (V) | release (cycles) | largest Vds in the limiter bench (V) | D1 / D2 well forward in the limiter bench (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| sf, 3.135 V, 0 C | 13.54 | 19.4 | 39.6 | 0.81 | 8.94 | -5.91 | 8.46 | 18.75 | 9.40 | 0.15 / 0.72 |
| sf, 3.465 V, 70 C | 15.00 | 10.5 | 127.0 | 0.95 | 9.88 | -6.40 | 9.61 | 20.75 | 10.39 | 0.19 / 0.64 |
| fs, 3.135 V, 0 C | 13.55 | 21.3 | 39.8 | 0.90 | 8.94 | -5.91 | 8.72 | 19.75 | 9.40 | 0.16 / 0.58 |
| fs, 3.465 V, 70 C | 15.34 | 20.8 | 61.2 | 1.06 | 9.90 | -6.54 | 9.87 | 29.75 | 10.37 | 0.19 / 0.58 |
| ss, high R and C, 3.465 V, 0 C | 15.12 | 19.0 | 53.6 | 0.92 | 9.96 | -6.59 | 9.55 | 18.75 | 10.39 | 0.19 / 0.76 |
| ff, low R and C, 3.135 V, 70 C | 13.60 | 20.7 | 64.4 | 0.98 | 8.88 | -5.79 | 8.78 | 21.75 | 9.39 | 0.15 / 0.56 |
| ss, low R and C, 3.135 V, 0 C | 13.39 | 18.5 | 35.1 | 0.96 | 8.89 | -5.86 | 8.46 | 21.75 | 9.40 | 0.15 / 0.67 |
| ff, high R and C, 3.465 V, 70 C | 15.36 | 20.6 | 96.6 | 0.90 | 9.94 | -6.52 | 9.83 | 20.75 | 10.38 | 0.21 / 0.63 |

What failed there: with sf at 3.135 V and 0 C the limiter bench held 1.13 V, because
at the step to select 2 D1's rail driver, with a 1 / 0.5 NMOS, crowbarred tap_p2 into
vdd while sel2b waited at vdd plus a threshold for xup2 to flip, and tap_p2 collapsed
before it did (Design failures, "Step to select 2 collapsed tap_p2 with slow NMOS and
fast PMOS, cold"). With a 0.42 / 4 NMOS, and with the 0.42 / 1 NMOS that replaced it
(see Macro on the extracted cores), every crossing holds at least 8.45 V there.
The held differential, ripple and peak negative-side current meet their limits at
every crossing. The latch power is a row at typical only and is listed for reference.
The release takes at most 29.75 cycles (fs at 3.465 V and 70 C, where it took 22.75 in
the run before D1's tie and C_H), inside the sequencer's minimum of 32. The limiter
bench's taps stand at 3 VDD, so its largest Vds (10.39 V) is above what the pump
delivers. What still fails is what fails at the locked corners: D2's well lags each
limiter step by 0.56 to 0.76 V, beyond the 0.3 V forward limit, which stays open on
the device-rating rows, and D1's by at most 0.21 V. D3's well is at most 0.24 V
forward (ff with high R and C). The whole macro was run at one crossing, sf at 3.135 V
and 0 C, with the actuate bench (`signoff sim sweeps/crossed.toml actuate --corner
sf_cold`, outside CI, schematic): pair a reached 13.72 V in 13.40 ms with a
disturbance of 22.4 mV with the 0.42 / 1 NMOS, as with the 0.42 / 4 one, and 13.71 V in
13.43 ms with the 1 / 0.5 NMOS, so the macro's pump rode through the step that
collapsed the limiter bench. The wake run from zero
stops there with a timestep too small at 0.4 ms, as it does at the cold locked
corners.

## Operating conditions

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| vdd | 3.135 V | 3.3 V | 3.465 V |
| vddl | 1.6 V | 1.8 V | 1.95 V |
| temperature | 0 C | 27 C | 70 C |
| clock, holding | | 2 kHz | |
| clock, wake and actuate | | 5 kHz | |
| load on each electrode | | 10 pF | |
| clock stopped with a pair held | | | 4 ms |

The clock must run whenever a pair is held, because the taps decay under the held
electrodes once the pump stops, and the blocking elements and limiter switches then
carry the difference. The clock-stop run (`make clockstop`, schematic, on the circuits
of the Results section) holds both pairs at 2 kHz for 10 ms, stops the clock and
rates every device until 400 ms. A device counts once it leaves a rating that it held
from 5 ms, after the bench's start has settled, until the stop. The first to do so is
D3 of each pair, whose n-well is tied to node3: node3 follows tap_p3 down while the
electrode holds, and the electrode's drain junction passes 0.3 V of forward bias
4.55 ms after the stop at ff_hot and 14.86 ms after it at ss_hot. The clock may
therefore stop for at most 4 ms with a pair held. Enable low releases both pairs
before it lowers run, and reset keeps the clock running while it is held. A stopped clock with both pairs released was not
simulated.

## Blocks

| Block | Contents |
|---|---|
| clock_gen | samples run on the falling clock edge, shifts the clock to vdd, and makes phase_a and phase_b (complementary, no dead time, crossing near mid-rail) and phi1 and phi2 (non-overlapping by 37 to 65 ns, each rising through a res_high_po into its own MIM, both low while stopped) |
| pump_pos | two cross-coupled doubler stages, 5 pF flying capacitors, 10 pF reservoirs stacked between taps; stage 2 driven between tap_p1 and tap_p2, its NMOS in a p-well at tap_p2; each output PMOS in its own n-well held at the higher of its flying node and tap |
| pump_neg | the mirror, reaching tap_n1 and tap_n2; each output NMOS in its own isolated p-well held at the lower of its terminals, over a deep n-well at vss; the stage-1 input PMOS in an n-well at vdd |
| muxp | one PMOS limiter cell per tap (S_k, S_Pk and about 1 pF of C_Pk) clocked in its own domain from the pump's flying nodes, a chain of diode-connected PMOS blocking elements (D1 with its n-well tied to tap_p2 while select 2 is up and otherwise to vdd through a switch gated by node2, D2 with cross-coupled well selectors, D3 with its n-well tied to its anode, node3), and the release path (S_D1 behind an NMOS guard with its gate at vdd, about 2.9 pF of C_D held at vss between releases, S_D2); the inner nodes of every limiter latch are pulled to a keep rail while their devices are off, node1 is held at vdd while select 2 is up, and node2, held at tap_p2 under select 3 by cell 2 alone, has 0.3 pF of C_H to vdd |
| muxn | S1, the weakly-on NMOS in a p-well at tap_n2 with R_N (25 res_high_po segments, 1.34 MOhm at tt) at its source and its gate shifted from tap_n2, so the current is bounded by (VDD - VTH)/R_N at any pump voltage; S0 to vss with its own R_0, behind a PMOS guard with its gate at tap_n1; current-starved gate drives; a 1 / 1 blocking NMOS whose well selector to the cathode is two 48 / 0.5 devices in series |

Every well and deep n-well junction of the drawn cores is a kit diode instance in
muxp_wells or muxn_wells, which muxp and muxn instance beside their cores, sized from
the drawn outline that a comment beside it gives. Isolated p-wells use the kit's
rs-free p-well junction through spice/wells.spice.

## Layout

pair_core is the drawn core of one pair, with muxn_core on the left and muxp_core on
the right. Each core holds every device of its block, and the block (muxn, muxp)
instances it beside the junctions of its wells (muxn_wells, muxp_wells), which Magic
does not extract. layout/muxn.tcl draws muxn_core, layout/muxp.tcl draws each leaf of
muxp as a cell of its own and places the leaves in muxp_core, and layout/pair.tcl
places both cores and joins their supplies. layout/draw.tcl holds the transistor
strips, taps, routing and MIM placement that the scripts share, and the kit's own
procedures draw the res_high_po segments and the MIM capacitors. `make layout` writes
the .mag and .gds of every cell to build/layout/ and the picture doc/pair_core.png.

![pair_core](doc/pair_core.png)

### muxn_core

The devices stand in six rows, with a met2 routing channel between each two and met3
spines in a corridor on the left. The four rows of the negative domains share one
deep n-well at vss. Its n-well covers all of it but three isolated p-wells, at tap_n1
(the shifters of ground and negative and the release drive), at tap_n2 (the sink
shifter, the sink drive and S1) and at block_well (the blocking element), and holds the
PMOS of the negative domains. The two rows of the vdd side lie outside the deep n-well,
their PMOS in n-wells at vdd and vddl. R_N (left) and R_0 (right) are serpentines of the
schematic's 25 segments of 0.35 x 53 um, joined on met1. The MIM capacitors lie over the
rows. Shifter pairs of 1 and 2 um are split into two fingers each and placed ABBA, and
the 0.42 um pairs are mirrored about their shared source. The outlines of the wells
are given beside their junction instances in spice/muxn.spice.

### muxp_core

Each leaf of muxp is drawn by its own procedure in layout/muxp.tcl, with its devices in
rows, met2 channels between them, met3 spines on its left and its pins at the left ends
of its met2 tracks. The leaves stand in three stacks: the four input shifters with xup2
and xup3a, then xup3b and the three limiter cells, then D1, D2, D3, the release path and C_H.
Every pin is carried left on met2 to a met3 spine of its net in a corridor left of its
stack, and nets of more than one stack meet on met2 buses below the stacks. Leaves and
stacks stand 5 um apart, which clears the 4.5 um that a deep n-well needs from an
n-well of another net.

The NMOS of the vdd and tap_p2 domains sit in the substrate. The PMOS of each leaf sit
in n-wells at their upper rail: vddl and vdd in the input shifters, vdd in cell 1 and
the release path, tap_p2 in cell 2, xup2 and xup3a, and tap_p3 in cell 3 and xup3b. Cell
3 (mp_limiter_isolated) and xup3b (mp_shift_up) each lie over a deep n-well at tap_p3,
whose n-well holds their PMOS and surrounds a p-well at tap_p2 with the NMOS of cell 3
or the keepers of xup3b. xup2 and xup3a use mp_shift_up_substrate, with their keepers in
the substrate. D1, D2 and D3 each have an n-well of their own, at well1, well2 and
node3, and the tie and the rail driver of D1 and D2 stand beside it in 2.85 x 2 um
n-wells at tap_p2 (at tap_p3 for the tie of D2), with the driver's NMOS in the
substrate. The MIM capacitors lie over the rows of their own leaf: C_P of each limiter cell
(22 x 22 um) between cp and the cell's lo, the 4 x 4 um capacitors of each input
shifter between its outputs and vss, the 5 x 5 um capacitors of D1 and D2 between well
and anode, and C_D (38 x 38 um) and the 4 x 4 um guard capacitor of the release path at
vss, so none spans more than one VDD. C_H (12 x 12 um, node2 to vdd) has a leaf of
its own with no devices under it. The limiter cells and the release path
bring the gates of both rows to the middle channel, so their NMOS and PMOS are placed
apart in x. M16 of each limiter cell is 1 um wide and the other PMOS of its row are
0.42 um, so the n-well of cells 1 and 2 ends 0.5 um above M16 and the deep n-well of
cell 3 ends 1 um above it. The well outlines are summed per net beside the junction
instances in spice/muxp.spice.

### pair_core

muxn_core's vdd, vddl and vss tracks are carried out of its left side and down on met3,
muxp_core's supply spines run straight down, and both meet on three met2 buses under
the cores.

| Port | Metal | Net |
|---|---|---|
| select1, select2, select3, release, phi1, phi2, fly1a, fly1b, fly2a, fly2b, tap_p2, tap_p3 | met3 | those of muxp |
| positive_electrode | met3 | the electrode of muxp |
| well1, well2, node3 | met3 | the n-wells of D1, D2 and D3, for their junctions in muxp_wells |
| ground, negative, tap_n1, tap_n2 | met2 | those of muxn |
| negative_electrode | met2 | the electrode of muxn |
| block_well | met2 | the p-well of mn_block, for its junction in muxn_wells |
| vdd, vddl, vss | met2 | the supplies of both cores |

signoff/pair_core.toml checks pair_core. The cores and the leaves were checked in the
same way, each alone in a configuration of kind analog that is not kept.

| Cell | Size (um) | Area (um2) | drc, KLayout deck and Magic's full rules | lvs, Magic and netgen |
|---|---|---|---|---|
| pair_core | 344.59 x 123.20 | 42453 | no violation | 256 devices and 25 ports match |
| muxp_core | 211.04 x 119.01 | 25116 | no violation | 143 devices and 19 ports match |
| muxn_core | 123.76 x 71.96 | 8906 | no violation | 113 devices and 9 ports match |
| mp_shift_in | 17.92 x 11.37 | 204 | no violation | 8 devices and 6 ports match |
| mp_shift_up | 52.94 x 17.02 | 901 | no violation | 8 devices and 9 ports match |
| mp_shift_up_substrate | 50.89 x 17.02 | 866 | no violation | 8 devices and 8 ports match |
| mp_limiter | 33.99 x 22.40 | 761 | no violation | 18 devices and 9 ports match |
| mp_limiter_isolated | 36.04 x 22.40 | 807 | no violation | 18 devices and 9 ports match |
| mp_diode | 22.30 x 13.24 | 295 | no violation | 7 devices and 12 ports match |
| mp_diode_tied | 3.74 x 3.70 | 14 | no violation | 1 device and 2 ports match |
| mp_release | 55.52 x 38.40 | 2132 | no violation | 17 devices and 7 ports match |
| mp_hold | 15.50 x 12.40 | 192 | no violation | C_H alone, with no subcircuit of its own in the schematic; matched in muxp_core and pair_core |

### Extracted core

The row of pair_core's own configuration simulates its extracted netlist (capacitance
only) in benches/pair_negpeak.sp. The bench holds pair_core alone with the junctions of
muxn_wells and muxp_wells, feeds the taps from ideal sources through 10 kOhm onto
stacked 10 pF reservoirs, keeps the positive side released, and switches the negative
side from ground to tap_n2 and back as negpeak does. Its figure is the peak pad current
of the negative electrode, against the specification's 5 uA at every corner and both
supply ends. The figures below are from `signoff run signoff/pair_core.toml` on the
extracted netlist, and the whole run of the Results section gave the same worst case
(3.07 uA at ff_cold and 3.465 V).

| Corner | peak at 3.135 V (uA) | peak at 3.465 V (uA) |
|---|---|---|
| tt | 2.15 | 2.42 |
| ss_cold | 1.62 | 2.42 |
| ss_hot | 1.55 | 1.78 |
| ff_cold | 2.55 | 3.07 |
| ff_hot | 2.72 | 2.72 |

In six of the ten runs the peak falls within 40 ns of the edge of negative, while the
shifters of the sink gate switch, and in the other four it comes 19 to 30 us later,
as S1 conducts. The extracted netlist couples the negative electrode to sink_on by
4.0 fF and to negative_n1 by 2.8 fF, which the schematic does not have. The peaks lie
above those of the macro's negpeak bench on the schematic (1.01 uA at tt), whose taps
come from the pump.

### Macro on the extracted cores

spice/hvgm.spice instances pair_core for each pair, with muxp_wells and muxn_wells
beside it. signoff/hvgm.toml takes pair_core from its schematic, and
sweeps/extracted.toml takes it, and the muxn_core of the negpeak bench, from the
layout with their wiring capacitance (`signoff sim sweeps/extracted.toml BENCH
--corner C`, outside CI). Its stress measurement takes the source of each extracted
transistor from its voltages, because Magic may name either diffusion the source.
The rated decks save the nodes that the script lists from each run's netlist
(`--saves`); on the extracted cores at tt the stress run (hvgm_extracted) saved 277
vectors, rated 692 devices and gave -0.389 V.
The figures below are single runs at tt of that configuration, before the D1 well tie
of muxp and the phase parking of clock_gen, against the schematic of the same design.

| Bench | Figure | Schematic | Extracted |
|---|---|---|---|
| latch | held differential (V) | 14.39 | 14.32 |
| latch | ripple (mV) | 22.6 | 19.1 |
| latch | power (nW) | 47.7 | 65.5 |
| negpeak | peak at 3.135 / 3.465 V (uA) | 0.87 / 1.01 | 1.88 / 2.11 |
| stress | device ratings (V) | -0.466 | -0.391 |
| wake | t90 (ms), device ratings (V) | | 21.3, -0.482 |
| actuate | ramp (ms) | | 12.4 |

Removing every wiring capacitor from the extracted netlists gave the schematic figures
back. phi1 and phi2 run side by side in each core with 13.3 fF between them and couple
into node3 and rel, which costs the power, and negative_n1 couples 2.8 fF into the
negative electrode, which doubles the peak. The rated benches take about 60 % longer.
Pair b's preload in the actuate bench no longer settles (6.5 mV/ms), so no disturbance
is given, and the planted fault s1_gate_electrode_side patches the schematic only. The
macro rows therefore stay on the schematic until the tracks are separated or shielded,
and the extracted_core row of signoff/pending stays open.

Both pairs woken together from zero and then held at 2 kHz (benches/wake_hold.sp) is
run on the extracted cores at the five locked corners and at typical transistors,
3.135 V and 0 C (sweeps/wake_extracted.toml, `make wake-extracted`, outside CI),
against the 12 V of the held-differential row and the 25 ms of the start-up row
(wake_held_differential and wake_startup there). Each figure below is from a single
run of that bench on the design of this description, with trapezoidal steps of at most
1 us. The held differential is the lower pair's mean over the last millisecond at 42
ms, the taps are averaged over the same millisecond, and t90 is the later pair's time
from enable to 90 % of that held differential; the clock runs at 5 kHz to 26 ms and at
2 kHz after.

| Corner | Held differential, lower pair (V) | t90 (ms) | tap_p2 at the end (V) | tap_p3 at the end (V) |
|---|---|---|---|---|
| tt | 14.65 | 20.70 | 6.28 | 9.12 |
| ss_cold | 13.76 | 20.62 | 6.01 | 8.75 |
| ss_hot | 14.11 | 19.90 | 5.99 | 8.70 |
| ff_cold | 15.19 | 21.30 | 6.55 | 9.46 |
| ff_hot | none | none | | |
| tt, 3.135 V, 0 C | 13.73 | 21.10 | 5.97 | 8.67 |

At ff_hot the run stops with a timestep too small at the first pump edge (0.3 ms,
well1a of pump_neg), also with steps of at most 0.25, 0.4 and 2 us and with Gear; with
0.5, 0.6 and 0.75 us it stops at 1.0 ms (set of clock_gen). A run of the same deck to
0.95 ms with steps of at most 0.6 us, by hand, had xup2 of pair a open from the first
pump edge on (sel2 at vdd and sel2b at tap_p2 by 0.7 ms) and tap_p2 rising through 5.25
V. Whether each select-2 shifter powers up open depends on the capacitance on sel2b
(Design failures, "Select-2 shifter powered up closed on the extracted cores"). These
runs hold the extracted cores only in the wake; the macro rows of the Results section
stay on the schematic.

With the sequencer of this description, second_negative and negative_open on the
extracted cores at tt read -1.65 and -1.81 VDD, against -1.65 and -1.82 VDD on the
schematic.

The planted layout fault core_deep_nwell (tests/faults/core_deep_nwell.patch) leaves the
deep n-well out of muxn_core. Its isolated p-wells then join the substrate, and the lvs
item of pair_core fails with tap_n1, tap_n2 and block_well shorted to vss.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V, 0 V | analog supply and pump input |
| vddl | supply | 1.8 V | sequencer and the input shifters |
| clock | in | vddl | pump and sequencer clock: 2 kHz to hold, 5 kHz to wake and actuate |
| reset_n | in | vddl | reset, active low; a pulse of any width runs the whole reset sequence |
| enable | in | vddl | high runs the pump; low releases both pairs, then stops it |
| target_a[1:0], target_b[1:0] | in | vddl | positive level: 0 released, 1 to 3 for tap_p1 to tap_p3 |
| negative_a, negative_b | in | vddl | negative electrode at tap_n2 (1) or ground (0) |
| dwell[7:0] | in | vddl | clock cycles a tap step; values below 16 act as 16 |
| release_time[7:0] | in | vddl | clock cycles of a release; values below the minimum act as the minimum |
| run, select_a1 to select_a3, release_a, ground_a, negative_on_a, and the same of pair b | in | vddl | logic inputs of the analog top from the sequencer, each through its own buffer_vddl, not a standard cell (see under the block diagram) |
| pair_a_pos, pair_a_neg, pair_b_pos, pair_b_neg | out | -6.9 to 10.4 V | electrode pads, 10 pF each |

## Sequencing

A pair ramps one tap a dwell, always from tap_p1 after a reset or a release, with a
thermometer select, so selecting tap_p3 closes the cells of all three taps. A lower
target is reached by a release and a new ramp. Release and any select, and ground and
negative, are never asserted together, and at least one whole clock cycle with
neither lies between them. The negative side of a pair moves to tap_n2 at least two
cycles before its first positive step. A request withdrawn before its switch closes
closes nothing: the sequencer looks at the request again in the empty cycle before
every select and every negative switch.

The target and negative inputs pass through two-flop synchronisers. A two-bit target
is taken only once two synchronised samples agree, so a change skewed across a clock
edge can never read as a value that was not asked for. A change of target therefore
acts 4 clock cycles after it is applied (5 if its bits straddle an edge), and a change
of negative or enable 2 cycles after. dwell and release_time are read directly and
must be static while a pair moves.

A discharged electrode joining tap_n2 droops tap_n1 and tap_n2 until the pump has
restored them (tap_n1 took 23.5 cycles at 5 kHz at ss_hot). The gate of S0 is
referenced to tap_n1, and the sink-gate shifter of S1 runs between tap_n2 and tap_n1.
A sink-gate shifter asked to flip in that drooped domain stops half-way, and its
static current then holds the negative pump collapsed. A ground switch or a negative
switch therefore closes, and a negative switch opens, only once the pump has recovered
from the last negative switch of either pair (32 cycles). Negative switches of both
pairs that are due on the same edge close together, because each shifter flips before
either electrode draws on tap_n2. A second request therefore waits up to 32 cycles,
and so can one that arrives with the other, because negative_a and negative_b have
separate synchronisers. After run rises, no switch moves toward the pump for 16
cycles, so the pump has recharged before the first negative switch and select.

Reset is active low and sampled on the clock. A low level is caught by a flop at once,
so even a pulse shorter than a clock period runs the whole sequence. The other flops
may power up at any value. From the first clock edge in reset every output is known:
every select opens and run rises, so the clock runs. Every negative switch opens at
the same edge, or once the pump has recovered if a negative switch closed less than 32
cycles before (a flop that powers up in an unused state counts as such a switch).
After an empty cycle both pairs are released and grounded, and the clock keeps running
for as long as reset is held, because a stop inside reset could not be told from flops
that powered up stopped. Once reset is released, run is lowered if enable is low, and
the pairs follow their targets again if it is high. Enable low releases and grounds
both pairs in the same way and then lowers run. A switch closes only at a clock edge
before which the switch that it excludes has been open for a whole cycle, so
break-before-make holds from any power-up state too.

The reset testbench (benches/sequencer_reset.sv, `make reset-test`) runs the RTL in
Icarus. Started from X with reset held for 3 cycles, no output bit is unknown at any
cycle from the first clock edge in reset on. Started from a random value in every flop
for each of 40 fixed seeds, with reset held for 3 cycles and 150 cycles after it
(enable low for odd seeds, and for even seeds enable high with both targets 2 and both
negatives 1), every seed opens every select at the first edge and every negative
switch within 34 edges, keeps the empty cycles, and ends released, grounded and
stopped, or at tap_p2 and tap_n2. The testbench names each flop, so a new flop must be
added to its list.

## Sign-off and build

`signoff` is a tool the project needs: it is installed on the build machines and is
not part of this repository. It judges the benches, the logic and the layout against
the specification's rows, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the list in
signoff/pending, which the test command prints.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, builds the sequencer for co-simulation, and runs the whole macro at typical through `signoff sim` (the latch bench), printing its figures |
| `make reset-test` | the reset testbench of the sequencer in Icarus, which signoff runs as the reset bench |
| `make test` | the layout, the unit tests of the project's own measurement scripts, `signoff run` on every configuration in signoff/ (hvgm.toml and pair_core.toml), and the pending list |
| `make crossed` | outside CI: the pump, limiter, negpeak and latch benches at the crossed corners of sweeps/crossed.toml (sf and fs, each supply end against each temperature end, and passives against transistors), with its rows, figures in build/crossed/ |
| `signoff sim sweeps/blocks.toml BENCH --corner C` | outside CI: the block benches (pump, pump_start from zero with the stress measurement, limiter with the stress measurement, muxp_targets) at a locked corner |
| `make layout` | draws muxn_core, the muxp leaves, muxp_core and pair_core in Magic (build/layout/), and the picture doc/pair_core.png |
| `signoff sim sweeps/extracted.toml BENCH --corner C` | outside CI: a macro bench on the extracted pair cores |
| `make wake-extracted` | outside CI: both pairs woken together from zero and held at 2 kHz on the extracted pair cores, at the five locked corners and typical transistors at 3.135 V and 0 C (sweeps/wake_extracted.toml), figures in build/wake_extracted/ |
| `make clockstop` | outside CI: both pairs held at 2 kHz, then the clock stopped for 390 ms at ss_hot and ff_hot, rated by the stress measurement (sweeps/clockstop.toml) |

The tools are ngspice 45 with Icarus Verilog co-simulation (d_cosim), xschem, Yosys,
Magic, KLayout (its Python module draws the picture) and signoff, with the SKY130 PDK
under PDK_ROOT. Python 3 runs the stress script and
its tests (numpy, pytest).

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| layout/ | the Magic scripts of muxn_core, muxp_core and pair_core, their shared drawing procedures, and the script of the picture |
| spice/ | the blocks above the leaves, the schematic of pair_core and the analog top hvgm |
| rtl/ | the sequencer |
| benches/ | ngspice testbenches and the co-simulation harness |
| scripts/ | the device stress measurement, which also lists the nodes that the rated decks save |
| sweeps/ | configurations for the runs outside CI (block benches, crossed corners, clock stop, the macro on the extracted cores) |
| tests/ | unit tests of the scripts, with their own inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations of the macro (hvgm.toml) and of the drawn core (pair_core.toml), the locked limits and the pending list |
| doc/ | the review table, the design failures and the picture of pair_core (made by `make layout`) |
