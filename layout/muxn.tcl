source [file join [file dirname [info script]] draw.tcl]

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain muxn_*]

kitcell muxn_segment sky130_fd_pr__res_high_po_0p35 {w 0.35 l 53 guard 0}
capacitor_cell muxn_cap_3 3
capacitor_cell muxn_cap_4 4
capacitor_cell muxn_cap_30 30

begin muxn_core

# Channels, bottom up, one met2 track a net. Within a channel a drop that rises
# from the row below must end under any drop that falls from the row above at the
# same x, because the two nets would merge with no DRC error.
set channels {
    Cb {block.stack block_well down_sink.reset down_sink.set electrode sink_drain sink_gate sink_off sink_on tap_n1 vss}
    C0 {negative_n1b negative_n1 electrode sink_on sink_off tap_n2 sink_drain down_sink.set down_sink.reset sink_gate sink_source}
    C1 {sink_on sink_off sink_gate tap_n1 ground_n1 ground_n1b negative_n1 negative_n1b release_gate down_ground.set down_ground.reset down_negative.set down_negative.reset}
    C2 {negative_n1b vss ground_n1 ground_n1b negative_n1 release_gate release.source electrode}
    C3 {ground_n1b ground_n1 negative_n1b negative_n1 tap_n1 release_gate ground.inb ground_vddb ground_vdd vss negative_vddb negative_vdd negative.inb}
    C4 {ground.inb negative.inb ground negative ground_vdd ground_vddb negative_vdd negative_vddb}
    C5 {down_ground.set down_ground.reset down_negative.set down_negative.reset ground.inb ground_vdd ground_vddb negative.inb negative_vdd negative_vddb vdd vddl}
}
set pitch 0.6

# each row clears its gate contacts, 0.45 um over the diffusion
set row(D0) 0
channel Cb [expr {-0.8 - $pitch * ([llength [dict get $channels Cb]] - 1)}]
set row(D1) [expr {[channel C0 [expr {$row(D0) + 12.45 + 0.6}]] + 0.7}]
set row(D2) [expr {[channel C1 [expr {$row(D1) + 2.45 + 0.6}]] + 0.7}]
set row(D3) [expr {[channel C2 [expr {$row(D2) + 2.45 + 0.6}]] + 0.7}]
set row(L0) [expr {[channel C3 [expr {$row(D3) + 1.45 + 0.6}]] + 0.7}]
set row(L1) [expr {[channel C4 [expr {$row(L0) + 0.95 + 0.6}]] + 1.15}]
channel C5 [expr {$row(L1) + 1 + 0.7}]

# Rows, bottom up: PMOS in the deep n-well and the blocking element, the tap_n2
# and tap_n1 p-wells, PMOS in the deep n-well, then the vdd-side shifters outside
# it. Shifter pairs of 1 and 2 um are split into two fingers each, ABBA, and the
# 0.42 um pairs are mirrored about their shared source.

set gap 1.2
set y0 $row(D0)
set x 0
set x [strip p $x $y0 1 {down_sink.set {0.5 negative_n1b} vss {0.5 negative_n1} down_sink.reset {0.5 negative_n1} vss {0.5 negative_n1b} down_sink.set} up Cb C0]
set x [strip p [spaced $x n $y0 1 vss Cb down] $y0 0.42 {sink_on {4 sink_off} tap_n1 {4 sink_on} sink_off} up Cb C0]
set x [strip p [spaced $x n $y0 1 vss Cb down] $y0 0.42 {tap_n1 {20 tap_n2} drive_sink.pull_up {0.5 sink_off} sink_gate} up Cb C0]
set nwell_taps_D0 [expr {$x + 0.8}]
tap n $nwell_taps_D0 $y0 [expr {$y0 + 1}] vss Cb down
set block_left [expr {$nwell_taps_D0 + 2.5}]
tap p $block_left $y0 [expr {$y0 + 12}] block_well Cb down
set x [expr {$block_left + 0.17 + 0.5}]
set x [strip n $x $y0 1 {electrode {1 electrode} sink_drain} up Cb C0]
set x [strip n [expr {$x + 0.6}] $y0 4 {block_well {0.5 sink_drain} electrode} up Cb C0]
set x [strip n [expr {$x + 0.6}] $y0 12 {block.stack {0.5 electrode} block_well {0.5 electrode} block.stack {0.5 electrode} block_well {0.5 electrode} block.stack {0.5 electrode} sink_drain {0.5 electrode} block.stack {0.5 electrode} sink_drain {0.5 electrode} block.stack} up Cb C0]
set block_right [expr {$x + 0.5}]
tap p $block_right $y0 [expr {$y0 + 12}] block_well Cb down
set block_right [expr {$block_right + 0.17}]

set y0 $row(D1)
set x 0
set x [strip n $x $y0 2 {down_sink.set {0.5 tap_n1} sink_on} up C0 C1]
set x [strip n [expr {$x + 0.6}] $y0 2 {sink_off {0.5 tap_n1} down_sink.reset} up C0 C1]
set x [strip n [spaced $x p $y0 1 tap_n2 C0 down] $y0 0.42 {sink_on {4 sink_off} tap_n2 {4 sink_on} sink_off} up C0 C1]
set x [strip n [spaced $x p $y0 1 tap_n2 C0 down] $y0 0.42 {tap_n2 {20 tap_n1} drive_sink.pull_down {0.5 sink_off} sink_gate} up C0 C1]
set x [strip n [spaced $x p $y0 1 tap_n2 C0 down] $y0 1 {sink_drain {1 sink_gate} sink_source} up C0 C1]
set pwell_taps_D1 [expr {$x + 0.8}]
tap p $pwell_taps_D1 $y0 [expr {$y0 + 1}] tap_n2 C0 down
set right_D1 [expr {$pwell_taps_D1 + 0.17}]

set y0 $row(D2)
set x 0
set x [strip n $x $y0 2 {down_ground.set {0.5 vss} ground_n1} up C1 C2]
set x [strip n [expr {$x + 0.6}] $y0 2 {ground_n1b {0.5 vss} down_ground.reset} up C1 C2]
set x [strip n [spaced $x p $y0 1 tap_n1 C1 down] $y0 0.42 {ground_n1 {4 ground_n1b} tap_n1 {4 ground_n1} ground_n1b} up C1 C2]
set x [strip n [spaced $x p $y0 1 tap_n1 C1 down] $y0 2 {down_negative.set {0.5 vss} negative_n1} up C1 C2]
set x [strip n [expr {$x + 0.6}] $y0 2 {negative_n1b {0.5 vss} down_negative.reset} up C1 C2]
set x [strip n [spaced $x p $y0 1 tap_n1 C1 down] $y0 0.42 {negative_n1 {4 negative_n1b} tap_n1 {4 negative_n1} negative_n1b} up C1 C2]
set x [strip n [spaced $x p $y0 1 tap_n1 C1 down] $y0 0.42 {tap_n1 {20 vss} drive_release.pull_down {0.5 ground_n1} release_gate} up C1 C2]
set pwell_taps_D2 [expr {$x + 0.8}]
tap p $pwell_taps_D2 $y0 [expr {$y0 + 1}] tap_n1 C1 down
set right_D2 [expr {$pwell_taps_D2 + 0.17}]

set y0 $row(D3)
set x 0
set x [strip p $x $y0 0.42 {ground_n1 {4 ground_n1b} vss {4 ground_n1} ground_n1b} up C2 C3]
set x [strip p [spaced $x n $y0 1 vss C2 down] $y0 0.42 {negative_n1 {4 negative_n1b} vss {4 negative_n1} negative_n1b} up C2 C3]
set x [strip p [spaced $x n $y0 1 vss C2 down] $y0 0.42 {vss {20 tap_n1} drive_release.pull_up {0.5 ground_n1} release_gate} up C2 C3]
set x [strip p [spaced $x n $y0 1 vss C2 down] $y0 1 {release.source {1 release_gate} release.guard {1 tap_n1} electrode} up C2 C3]
set nwell_taps_D3 [expr {$x + 0.8}]
tap n $nwell_taps_D3 $y0 [expr {$y0 + 1}] vss C2 down
set right_D3 [expr {$nwell_taps_D3 + 0.17}]

set y0 $row(L0)
set x 0
set x [strip n $x $y0 0.42 {ground.inb {0.5 ground} vss} up C3 C4]
set x [strip n [expr {$x + 0.6}] $y0 0.5 {ground_vddb {0.5 ground} vss {0.5 ground.inb} ground_vdd {0.5 ground.inb} vss {0.5 ground} ground_vddb} up C3 C4]
set x [strip n [expr {$x + $gap}] $y0 0.42 {negative.inb {0.5 negative} vss} up C3 C4]
set x [strip n [expr {$x + 0.6}] $y0 0.5 {negative_vddb {0.5 negative} vss {0.5 negative.inb} negative_vdd {0.5 negative.inb} vss {0.5 negative} negative_vddb} up C3 C4]
set substrate_taps [expr {$x + 0.8}]
tap p $substrate_taps $y0 [expr {$y0 + 0.5}] vss C3 down
set right_L0 [expr {$substrate_taps + 0.17}]

set y0 $row(L1)
set x 0
set x [strip p $x $y0 1 {ground.inb {0.5 ground} vddl {0.5 negative} negative.inb} down C4 C5]
set vddl_taps [expr {$x + 0.6}]
tap n $vddl_taps $y0 [expr {$y0 + 1}] vddl C5 up
set vddl_right [expr {$vddl_taps + 0.17}]
set vdd_left [expr {$vddl_right + 3.2}]
set x $vdd_left
set x [strip p $x $y0 0.42 {ground_vddb {2 ground_vdd} vdd {2 ground_vddb} ground_vdd} down C4 C5]
set x [strip p [spaced $x n $y0 1 vdd C5 up] $y0 0.42 {negative_vddb {2 negative_vdd} vdd {2 negative_vddb} negative_vdd} down C4 C5]
set x [strip p [spaced $x n $y0 1 vdd C5 up] $y0 1 {down_ground.set {0.5 ground_vddb} vdd {0.5 ground_vdd} down_ground.reset {0.5 ground_vdd} vdd {0.5 ground_vddb} down_ground.set} down C4 C5]
set x [strip p [spaced $x n $y0 1 vdd C5 up] $y0 1 {down_negative.set {0.5 negative_vddb} vdd {0.5 negative_vdd} down_negative.reset {0.5 negative_vdd} vdd {0.5 negative_vddb} down_negative.set} down C4 C5]
set vdd_taps [expr {$x + 0.6}]
tap n $vdd_taps $y0 [expr {$y0 + 1}] vdd C5 up
set vdd_right [expr {$vdd_taps + 0.17}]

# wells: one deep n-well at vss with its n-well everywhere but the isolated p-wells

set right [tcl::mathfunc::max $block_right $right_D1 $right_D2 $right_D3]
set deep [list -2.0 [expr {$row(D0) - 2.0}] [expr {$right + 2.0}] [expr {$row(D3) + 1.6}]]
rect dnwell {*}$deep
lassign $deep x1 y1 x2 y2
rect nwell [expr {$x1 - 0.55}] [expr {$y1 - 0.55}] [expr {$x2 + 0.55}] [expr {$y2 + 0.55}]
set isolated [dict create \
    block [list [expr {$block_left - 0.5}] [expr {$row(D0) - 0.6}] [expr {$block_right + 0.5}] [expr {$row(D0) + 12.6}]] \
    sink [list -0.6 [expr {$row(D1) - 0.6}] [expr {$right_D1 + 0.5}] [expr {$row(D1) + 2.6}]] \
    ground [list -0.6 [expr {$row(D2) - 0.6}] [expr {$right_D2 + 0.5}] [expr {$row(D2) + 2.6}]]]
dict for {name outline} $isolated {
    box {*}[lmap v $outline {set v "[on_grid $v]um"}]
    erase nwell
    paint pwell
}

rect nwell -0.5 [expr {$row(L1) - 0.5}] [expr {$vddl_right + 0.5}] [expr {$row(L1) + 1.5}]
rect nwell [expr {$vdd_left - 0.5}] [expr {$row(L1) - 0.5}] [expr {$vdd_right + 0.5}] [expr {$row(L1) + 1.5}]

# R_N and R_0: 25 segments of 0.35 x 53 um each, both ends brought to the bottom
# of the array and up to their channel

proc serpentine {x y first last channel} {
    set pitch 0.83
    set center [expr {$y + 28.58}]
    for {set k 0} {$k < 25} {incr k} {
        place muxn_segment [expr {$x + $k * $pitch}] $center
    }
    for {set k 0} {$k < 24} {incr k} {
        set left [expr {$x + $k * $pitch - 0.125}]
        set right [expr {$left + $pitch + 0.25}]
        if {$k % 2 == 0} {
            rect metal1 $left [expr {$center + 27.5}] $right [expr {$center + 28.55}]
        } else {
            rect metal1 $left [expr {$center - 28.55}] $right [expr {$center - 27.5}]
        }
    }
    rect metal1 [expr {$x - 0.915}] [expr {$center - 28.55}] [expr {$x + 0.125}] [expr {$center - 27.85}]
    pin $first $channel [expr {$x - 0.8}] [expr {$center - 28.2}]
    set end [expr {$x + 24 * $pitch}]
    rect metal1 [expr {$end - 0.125}] [expr {$center + 27.85}] [expr {$end + 0.915}] [expr {$center + 28.55}]
    pin $last $channel [expr {$end + 0.8}] [expr {$center + 28.2}]
}

serpentine -35.92 -7.5 sink_source tap_n2 C0
serpentine 66.0 -7.5 vss release.source C2

# MIM capacitors over the rows

capacitor muxn_cap_30 18 7.2 sink_gate C0 tap_n2 C0
capacitor muxn_cap_30 18 48 release_gate C3 tap_n1 C3
set y [expr {$track(C0,tap_n2) - 0.6}]
capacitor muxn_cap_4 39 $y sink_on C0 tap_n2 C0
capacitor muxn_cap_4 47 $y sink_off C0 tap_n2 C0
set y [expr {$track(C1,tap_n1) + 1.2}]
capacitor muxn_cap_4 6.5 $y ground_n1 C1 tap_n1 C1
capacitor muxn_cap_4 14.5 $y ground_n1b C1 tap_n1 C1
capacitor muxn_cap_4 22.5 $y negative_n1 C1 tap_n1 C1
capacitor muxn_cap_4 30.5 $y negative_n1b C1 tap_n1 C1
set y [expr {$track(C3,vss) - 0.6}]
capacitor muxn_cap_3 39.5 $y ground_vdd C3 vss C3
capacitor muxn_cap_3 46.5 $y ground_vddb C3 vss C3
set y [expr {$track(C3,vss) + 0.6}]
capacitor muxn_cap_3 53.5 $y negative_vdd C3 vss C3
capacitor muxn_cap_3 60.5 $y negative_vddb C3 vss C3

# met3 spines left of the rows, two nets to a column where their channels do not
# overlap

set columns {
    vss 0 tap_n1 1 electrode 2 ground.inb 2 negative_n1 3 negative_n1b 4
    sink_on 5 ground_vdd 5 sink_off 6 ground_vddb 6 sink_gate 7 negative_vdd 7
    down_sink.set 8 ground_n1 8 down_sink.reset 9 ground_n1b 9
    sink_drain 10 release_gate 10 negative.inb 11 negative_vddb 12
    down_ground.set 13 down_ground.reset 14 down_negative.set 15 down_negative.reset 16
}
route [dict map {net k} $columns {expr {-1.2 - 0.8 * $k}}]

foreach {net channel} {
    ground C4 negative C4 vdd C5 vddl C5 vss C3 tap_n1 C1 tap_n2 C0 electrode C2 block_well Cb
} {
    port_label $net $channel
}

select top cell
save muxn_core
gds write muxn_core
write_ports muxn_core
quit -noprompt
