source [file join [file dirname [info script]] draw.tcl]

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain mp_*]

set pitch 0.6
set gap 1.2

# NMOS in the substrate below, PMOS in n-wells at vddl and vdd above
proc mp_shift_in {} {
    begin mp_shift_in
    set ::channels {
        low {inb vss outb out}
        middle {in inb out outb}
        high {inb vddl outb out vdd}
    }
    channel low [expr {-0.8 - $::pitch * 3}]
    set upper [expr {[channel middle 2.05] + 1.05}]
    channel high [expr {$upper + 1.12}]

    set x [strip n 0 0 0.42 {inb {0.5 in} vss} up low middle]
    set x [strip n [expr {$x + 0.6}] 0 1 {outb {0.5 in} vss {0.5 inb} out {0.5 inb} vss {0.5 in} outb} up low middle]
    tap p [expr {$x + 0.8}] 0 1 vss low down

    set x [strip p 0 $upper 0.42 {inb {0.5 in} vddl} down middle high]
    set vddl_tap [expr {$x + 0.6}]
    tap n $vddl_tap $upper [expr {$upper + 0.42}] vddl high up
    set vdd_left [expr {$vddl_tap + 3.4}]
    set x [strip p $vdd_left $upper 0.42 {outb {2 out} vdd {2 outb} out} down middle high]
    set vdd_tap [expr {$x + 0.6}]
    tap n $vdd_tap $upper [expr {$upper + 0.42}] vdd high up

    rect nwell -0.5 [expr {$upper - 0.5}] [expr {$vddl_tap + 0.67}] [expr {$upper + 0.92}]
    rect nwell [expr {$vdd_left - 0.5}] [expr {$upper - 0.5}] [expr {$vdd_tap + 0.67}] [expr {$upper + 0.92}]

    route {inb -1.2 out -2.0 outb -2.8}
    foreach {net channel} {in middle out middle outb middle vddl high vdd high vss low} {
        port_label $net $channel
    }
    select top cell
    save mp_shift_in
    gds write mp_shift_in
}

# Input pair in the substrate, PMOS at top, and the keepers at mid. With isolated
# set the keepers sit in a p-well of their own (mid_body, as in xup3b) over a deep
# n-well that shares the n-well at top, and otherwise in the substrate (as in xup2
# and xup3a), where mid_body is bot_body and has no port.
proc mp_shift_up {cell isolated} {
    begin $cell
    set ::channels {
        first {pullb bot pull bot_body}
        second {in inb mid out outb}
        third {outb out top pullb pull}
        fourth {outb mid out mid_body}
    }
    channel first [expr {-0.8 - $::pitch * 3}]
    set middle [expr {[channel second 1.55] + 1.05}]
    set upper [expr {[channel third [expr {$middle + 2.7}]] + 1.05}]
    channel fourth [expr {$upper + 1.12}]

    set x [strip n 0 0 0.5 {pullb {0.5 in} bot {0.5 inb} pull {0.5 inb} bot {0.5 in} pullb} up first second]
    tap p [expr {$x + 0.8}] 0 0.5 bot_body first down

    set x [strip p 0 $middle 2 {pullb {0.5 mid} outb} down second third]
    set x [strip p [expr {$x + 0.6}] $middle 2 {out {0.5 mid} pull} down second third]
    set x [spaced $x n $middle 2 top third up]
    set long [expr {$x + 20.29}]
    set x [strip p $x $middle 0.42 {outb {20 out} top {20 outb} out} down second third]
    tap n [expr {$long + 0.06}] [expr {$middle + 1.0}] [expr {$middle + 1.4}] top third up
    set right [expr {$x + 0.8}]
    tap n $right $middle [expr {$middle + 2}] top third up
    set right [expr {$right + 0.17}]

    set x [strip n 0 $upper 0.42 {outb {1 pull} mid {1 pullb} out} down third fourth]
    set keeper_tap [expr {$x + 0.8}]
    tap p $keeper_tap $upper [expr {$upper + 0.42}] mid_body fourth up

    if {$isolated} {
        set deep [list -2.0 [expr {$middle - 1.0}] [expr {$right + 2.0}] [expr {$upper + 2.42}]]
        rect dnwell {*}$deep
        lassign $deep x1 y1 x2 y2
        rect nwell [expr {$x1 - 0.55}] [expr {$y1 - 0.55}] [expr {$x2 + 0.55}] [expr {$y2 + 0.55}]
        box {*}[lmap v [list -0.6 [expr {$upper - 0.8}] [expr {$keeper_tap + 0.67}] [expr {$upper + 1.25}]] {set v "[on_grid $v]um"}]
        erase nwell
        paint pwell
    } else {
        rect nwell -0.5 [expr {$middle - 0.5}] [expr {$right + 0.5}] [expr {$middle + 2.5}]
    }

    route {pullb -1.2 pull -2.0 mid -2.8 out -3.6 outb -4.4}
    set ports {in second inb second out second outb second bot first mid fourth top third bot_body first}
    if {$isolated} { lappend ports mid_body fourth }
    foreach {net channel} $ports { port_label $net $channel }
    select top cell
    save $cell
    gds write $cell
}

mp_shift_in
mp_shift_up mp_shift_up 1
mp_shift_up mp_shift_up_substrate 0
quit -noprompt
