source [file join [file dirname [info script]] draw.tcl]

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain mp_* muxp_*]

set pitch 0.6
set gap 1.2

proc finish {cell} {
    select top cell
    save $cell
    gds write $cell
}

capacitor_cell mp_cap_4 4
capacitor_cell mp_cap_5 5
capacitor_cell mp_cap_22 22
capacitor_cell mp_cap_38 38
capacitor_cell mp_cap_12 12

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

    # output loads, side by side so that the second top plate's via stack clears the first
    capacitor mp_cap_4 4 -0.5 out low vss low
    capacitor mp_cap_4 12 -0.5 outb low vss low
    route {inb -1.2 out -2.0 outb -2.8}
    foreach {net channel} {in middle out middle outb middle vddl high vdd high vss low} {
        port_label $net $channel
    }
    finish mp_shift_in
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
    finish $cell
}

# NMOS below, PMOS above. With isolated set the NMOS sit in a p-well at body over
# a deep n-well that shares the n-well at hi (as in xlimit3), and otherwise in the
# substrate. NMOS and PMOS gates share the middle channel, so the two rows keep
# apart in x and no gate drop meets another.
proc mp_limiter {cell isolated} {
    begin $cell
    set ::channels {
        low {lo gs xs xp2 xp1 gp body}
        middle {a gp sel b gs hold}
        high {gs hi gp cp node xp1 keep xp2 xs}
    }
    channel low [expr {-0.8 - $::pitch * 6}]
    set upper [expr {[channel middle 1.47] + 1.05}]
    channel high [expr {$upper + 1.12}]

    set x [strip n 0 0 0.42 {gs {1 a} xs {1 gp} lo {1 sel} xp2 {1 b} xp1 {1 gs} gp} up low middle]
    set body_tap [expr {$x + 0.8}]
    tap p $body_tap 0 0.42 body low down

    set left 8.5
    set x [strip p $left $upper 0.42 {gs {1 a} hi {1 gp} gs} down middle high]
    set x [strip p [expr {$x + 0.6}] $upper 0.42 {gp {1 b} hi {1 gs} gp {1 sel} hi} down middle high]
    set x [strip p [spaced $x n $upper 0.42 hi high up] $upper 0.42 {hi {1 gs} cp {1 gp} node} down middle high]
    set x [strip p [expr {$x + 0.6}] $upper 1 {node {0.5 hold} hi} down middle high]
    set x [strip p [expr {$x + 0.6}] $upper 0.42 {xp2 {1 sel} keep {1 b} xp1 {1 sel} keep {1 gp} xs} down middle high]
    set hi_tap [expr {$x + 0.8}]
    tap n $hi_tap $upper [expr {$upper + 0.42}] hi high up
    set right [expr {$hi_tap + 0.17}]

    # wells reach 0.5 um (deep n-well 1 um) above M16, the one 1 um wide PMOS
    if {$isolated} {
        set deep [list -2.0 -2.2 [expr {$right + 2.0}] [expr {$upper + 2.0}]]
        rect dnwell {*}$deep
        lassign $deep x1 y1 x2 y2
        rect nwell [expr {$x1 - 0.55}] [expr {$y1 - 0.55}] [expr {$x2 + 0.55}] [expr {$y2 + 0.55}]
        box {*}[lmap v [list -0.6 -0.8 [expr {$body_tap + 0.67}] 1.25] {set v "[on_grid $v]um"}]
        erase nwell
        paint pwell
    } else {
        rect nwell [expr {$left - 0.5}] [expr {$upper - 0.5}] [expr {$right + 0.5}] [expr {$upper + 1.5}]
    }

    capacitor mp_cap_22 15 2 cp high lo low
    route {gs -1.2 gp -2.0 xs -2.8 xp1 -3.6 xp2 -4.4}
    foreach {net channel} {a middle b middle sel middle hold middle node high hi high keep high lo low body low} {
        port_label $net $channel
    }
    finish $cell
}

# D1 and D2: the diode, the rail switch and the cathode selector in the n-well at
# well, the tie in an n-well at tie, and the rail driver in an n-well at mid and in
# the substrate. Wells of different nets stand 2.5 um apart.
proc mp_diode {} {
    begin mp_diode
    set ::channels {
        gates {cathode top tieb midb}
        drains {cathode anode well rail tie out mid low vss}
    }
    channel gates [expr {-1.05 - $::pitch * 3}]
    channel drains 4.7

    set x [strip p 0 0 1 {cathode {0.5 cathode} anode} down gates drains]
    set x [strip p [expr {$x + 0.6}] 0 4 {rail {0.5 cathode} well {0.5 top} cathode} down gates drains]
    set well_tap [expr {$x + 0.6}]
    tap n $well_tap 0 4 well drains up
    set well_right [expr {$well_tap + 0.67}]
    rect nwell -0.5 -0.5 $well_right 4.5

    set tie_left [expr {$well_right + 3.0}]
    set x [strip p $tie_left 0 1 {well {0.5 tieb} tie} down gates drains]
    set tie_tap [expr {$x + 0.6}]
    tap n $tie_tap 0 1 tie drains up
    set tie_right [expr {$tie_tap + 0.67}]
    rect nwell [expr {$tie_left - 0.5}] -0.5 $tie_right 1.5

    set mid_left [expr {$tie_right + 3.0}]
    set x [strip p $mid_left 0 1 {out {0.5 midb} mid} down gates drains]
    set mid_tap [expr {$x + 0.6}]
    tap n $mid_tap 0 1 mid drains up
    set mid_right [expr {$mid_tap + 0.67}]
    rect nwell [expr {$mid_left - 0.5}] -0.5 $mid_right 1.5

    set x [strip n [expr {$mid_right + 2.5}] 0 0.42 {out {1 midb} low} down gates drains]
    tap p [expr {$x + 0.8}] 0 1 vss drains up

    capacitor mp_cap_5 5.5 7.5 well drains anode drains
    route {cathode -1.2}
    foreach {net channel} {anode drains cathode drains well drains rail drains out drains tie drains mid drains low drains vss drains top gates tieb gates midb gates} {
        port_label $net $channel
    }
    finish mp_diode
}

# D3, with its n-well on the anode
proc mp_diode_tied {} {
    begin mp_diode_tied
    set ::channels {
        gates {cathode}
        drains {cathode anode}
    }
    channel gates -1.05
    channel drains 1.7

    set x [strip p 0 0 1 {cathode {0.5 cathode} anode} down gates drains]
    set anode_tap [expr {$x + 0.6}]
    tap n $anode_tap 0 1 anode drains up
    rect nwell -0.5 -0.5 [expr {$anode_tap + 0.67}] 1.5

    route {cathode -1.2}
    foreach {net channel} {anode drains cathode drains} { port_label $net $channel }
    finish mp_diode_tied
}

# release drivers and switches: NMOS in the substrate, PMOS in an n-well at vdd,
# apart in x as in the limiter
proc mp_release {} {
    begin mp_release
    set ::channels {
        low {electrode g1b x1 g1 g2 g2b cd guard vss}
        middle {phi1 rel g1b g2b phi2 relb vdd g1 g2}
        high {g1 vdd g1b g2 y2 g2b}
    }
    channel low [expr {-0.8 - $::pitch * 8}]
    set upper [expr {[channel middle 1.47] + 1.05}]
    channel high [expr {$upper + 1.12}]

    set x [strip n 0 0 0.42 {g1b {0.5 phi1} x1 {0.5 rel} vss {0.5 g1b} g1} up low middle]
    set x [strip n [expr {$x + 0.6}] 0 0.42 {g2 {0.5 g2b} vss {0.5 phi2} g2b {0.5 relb} vss} up low middle]
    set x [strip n [expr {$x + 0.6}] 0 0.42 {electrode {1 vdd} guard {1 g1} cd {1 g2} vss} up low middle]
    tap p [expr {$x + 0.8}] 0 0.42 vss low down

    set left 13
    set x [strip p $left $upper 0.42 {g1 {0.5 g1b} vdd {0.5 phi1} g1b {0.5 rel} vdd {0.5 g2b} g2} down middle high]
    set x [strip p [expr {$x + 0.6}] $upper 0.42 {vdd {0.5 phi2} y2 {0.5 relb} g2b} down middle high]
    set vdd_tap [expr {$x + 0.8}]
    tap n $vdd_tap $upper [expr {$upper + 0.42}] vdd high up
    rect nwell [expr {$left - 0.5}] [expr {$upper - 0.5}] [expr {$vdd_tap + 0.67}] [expr {$upper + 0.92}]

    # C_D, and the guard capacitor clear of its plate
    capacitor mp_cap_38 22 3 cd low vss low
    capacitor mp_cap_4 48 [expr {($::track(low,guard) + $::track(low,vss)) / 2}] guard low vss low
    route {g1b -1.2 g1 -2.0 g2 -2.8 g2b -3.6 vdd -4.4}
    foreach {net channel} {rel middle relb middle phi1 middle phi2 middle electrode low vss low vdd high} {
        port_label $net $channel
    }
    finish mp_release
}

# C_H, the MIM from node2 to vdd, alone in its leaf: top plate at top, bottom at bottom
proc mp_hold {} {
    begin mp_hold
    set ::channels {
        plates {top bottom}
    }
    channel plates 0
    set ::pins(top) {}
    set ::pins(bottom) {}
    capacitor mp_cap_12 9 0.3 top plates bottom plates
    route {}
    foreach {net channel} {top plates bottom plates} { port_label $net $channel }
    finish mp_hold
}

# Leaves are stacked bottom up, each stack with a corridor of met3 spines on its
# left, to which every port track is carried on met2. Nets whose spines do not
# overlap in y share a column. Nets of more than one stack and the supplies keep
# columns of their own and run down past the leaves, where the stacks meet on met2
# buses and pair_core picks up the supplies.
proc mp_core {stacks} {
    set pins {}
    set widths {}
    foreach stack $stacks {
        set y 0
        set width 0
        set placed {}
        foreach {instance cell nets} $stack {
            lassign [bounds $cell] x1 y1 x2 y2
            lappend placed $cell [expr {-$x1}] [expr {$y - $y1}] $nets
            set y [expr {$y + $y2 - $y1 + $::leaf_gap}]
            set width [expr {max($width, $x2 - $x1)}]
        }
        lappend pins $placed
        lappend widths $width
    }

    set seen {}
    foreach placed $pins {
        set nets {}
        foreach {cell xo yo map} $placed { lappend nets {*}[dict values $map] }
        foreach net [lsort -unique $nets] { dict lappend seen $net 1 }
    }
    set shared [lsort [dict keys [dict filter $seen script {net count} {expr {[llength $count] > 1}}]]]
    set own [lsort -unique [concat $shared {vss vdd vddl}]]

    begin muxp_core
    set left 0
    foreach placed $pins width $widths {
        array unset ends
        foreach {cell xo yo map} $placed {
            dict for {port net} $map {
                lassign $::port_at($cell,$port) px py
                lappend ends($net) [list [expr {$xo + $px}] [expr {$yo + $py}]]
            }
        }

        # columns of this corridor, own ones first
        set spans {}
        foreach net [array names ends] {
            set ys [lmap p $ends($net) {lindex $p 1}]
            if {$net in $shared} { lappend ys [expr {-1.5 - 0.8 * [lsearch $shared $net]}] }
            set low [tcl::mathfunc::min {*}$ys]
            set high [expr {$net in $own ? 1e9 : [tcl::mathfunc::max {*}$ys]}]
            lappend spans [list $net $low $high $ys [expr {$net in $own ? 0 : 1}]]
        }
        set tops {}
        set columns {}
        foreach span [lsort -integer -index 4 [lsort -real -index 1 $spans]] {
            lassign $span net low high
            set k 0
            while {$k < [llength $tops] && [lindex $tops $k] + 1.0 > $low} { incr k }
            if {$k == [llength $tops]} { lappend tops $high } else { lset tops $k $high }
            dict set columns $net $k
        }
        set origin [expr {$left + 2.0 + 0.8 * [llength $tops]}]

        foreach {cell xo yo map} $placed { place $cell [expr {$origin + $xo}] $yo }
        foreach span $spans {
            lassign $span net low high ys
            set column [expr {$origin - 1.5 - 0.8 * [dict get $columns $net]}]
            foreach p $ends($net) {
                lassign $p px py
                rect metal2 [expr {$column - 0.16}] [expr {$py - 0.16}] [expr {$origin + $px}] [expr {$py + 0.16}]
            }
            spine $column {*}$ys
            if {![info exists ::spine_at($net)]} { set ::spine_at($net) [list $column $low] }
            if {$net in $shared} { lappend bus($net) $column }
        }
        set left [expr {$origin + $width + $::leaf_gap}]
    }

    foreach net $shared {
        set y [expr {-1.5 - 0.8 * [lsearch $shared $net]}]
        rect metal2 [expr {[lindex $bus($net) 0] - 0.16}] [expr {$y - 0.16}] [expr {[lindex $bus($net) end] + 0.16}] [expr {$y + 0.16}]
    }

    foreach net $::core_ports {
        lassign $::spine_at($net) x y
        box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
        label $net c metal3
        port make
        set ::port_at(muxp_core,$net) [list $x $y]
    }
    finish muxp_core
    write_ports muxp_core
}

mp_shift_in
mp_shift_up mp_shift_up 1
mp_shift_up mp_shift_up_substrate 0
mp_limiter mp_limiter 0
mp_limiter mp_limiter_isolated 1
mp_diode
mp_diode_tied
mp_release
mp_hold

# wells of different nets and deep n-wells need 4.5 um between leaves
set leaf_gap 5.0
set core_ports {
    select1 select2 select3 release phi1 phi2 fly1a fly1b fly2a fly2b
    vdd tap_p2 tap_p3 vddl vss electrode well1 well2 node3
}
mp_core {
    {
        shift1 mp_shift_in {in select1 out sel1 outb sel1b vddl vddl vdd vdd vss vss}
        shift2 mp_shift_in {in select2 out sel2_d1 outb sel2_d1b vddl vddl vdd vdd vss vss}
        shift3 mp_shift_in {in select3 out sel3_d1 outb sel3_d1b vddl vddl vdd vdd vss vss}
        shiftr mp_shift_in {in release out rel outb relb vddl vddl vdd vdd vss vss}
        up2 mp_shift_up_substrate {in sel2_d1 inb sel2_d1b out sel2 outb sel2b bot vss mid vdd top tap_p2 bot_body vss}
        up3a mp_shift_up_substrate {in sel3_d1 inb sel3_d1b out sel3_d2 outb sel3_d2b bot vss mid vdd top tap_p2 bot_body vss}
    }
    {
        up3b mp_shift_up {in sel3_d2 inb sel3_d2b out sel3 outb sel3b bot vdd mid tap_p2 top tap_p3 bot_body vss mid_body tap_p2}
        limit1 mp_limiter {a phi1 b phi2 sel sel1 node node1 lo vss hi vdd body vss hold sel2_d1b keep vdd}
        limit2 mp_limiter {a fly1a b fly1b sel sel2 node node2 lo vdd hi tap_p2 body vss hold tap_p2 keep vdd}
        limit3 mp_limiter_isolated {a fly2a b fly2b sel sel3 node node3 lo tap_p2 hi tap_p3 body tap_p2 hold tap_p3 keep tap_p3}
    }
    {
        block1 mp_diode {anode node1 cathode node2 well well1 rail rail1 out rail1 low vdd mid tap_p2 midb sel2b top rail1 tie tap_p2 tieb sel2b vss vss}
        block2 mp_diode {anode node2 cathode node3 well well2 rail node2 out spare2 low vdd mid tap_p2 midb tap_p2 top node2 tie tap_p3 tieb tap_p3 vss vss}
        block3 mp_diode_tied {anode node3 cathode electrode}
        release mp_release {rel rel relb relb phi1 phi1 phi2 phi2 electrode electrode vdd vdd vss vss}
        hold2 mp_hold {top node2 bottom vdd}
    }
}
quit -noprompt
