drc off
snap internal

proc on_grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# pins by net, as {channel x y}
proc pin {net channel x y} { lappend ::pins($net) [list $channel $x $y] }

proc diffusion_contact {kind x y1 y2} {
    set cont [expr {$kind eq "n" ? "mvndc" : "mvpdc"}]
    rect li $x [expr {$y1 - 0.08}] [expr {$x + 0.17}] [expr {$y2 + 0.08}]
    rect $cont $x $y1 [expr {$x + 0.17}] $y2
    rect metal1 [expr {$x - 0.03}] [expr {$y1 - 0.06}] [expr {$x + 0.2}] [expr {$y2 + 0.06}]
    rect mcon $x $y1 [expr {$x + 0.17}] $y2
}

# Items alternate between a source or drain net and a gate {length net}. Gate
# contacts face one channel and source and drain pins the other, because a met1
# drop cannot pass a gate contact.
proc strip {kind x y w items gates below above} {
    set diff [expr {$kind eq "n" ? "mvndiff" : "mvpdiff"}]
    set top [expr {$y + $w}]
    if {$gates eq "up"} {
        set gate_channel $above
        set drain_channel $below
    } else {
        set gate_channel $below
        set drain_channel $above
    }
    foreach item $items {
        if {[llength $item] == 1} {
            rect $diff $x $y [expr {$x + 0.29}] $top
            diffusion_contact $kind [expr {$x + 0.06}] [expr {$y + 0.06}] [expr {$top - 0.06}]
            pin $item $drain_channel [expr {$x + 0.145}] [expr {$gates eq "up" ? $y : $top}]
            set x [expr {$x + 0.29}]
        } else {
            lassign $item length net
            set right [expr {$x + $length}]
            rect $diff $x $y $right $top
            if {$gates eq "up"} {
                set contact_bottom [expr {$top + 0.25}]
                rect poly $x [expr {$y - 0.13}] $right [expr {$contact_bottom + 0.25}]
            } else {
                set contact_bottom [expr {$y - 0.42}]
                rect poly $x [expr {$contact_bottom - 0.08}] $right [expr {$top + 0.13}]
            }
            set contact_top [expr {$contact_bottom + 0.17}]
            rect li $x $contact_bottom $right $contact_top
            rect pc [expr {$x + 0.08}] $contact_bottom [expr {$right - 0.08}] $contact_top
            rect metal1 [expr {$x + 0.02}] [expr {$contact_bottom - 0.03}] [expr {$right - 0.02}] [expr {$contact_top + 0.03}]
            rect mcon [expr {$x + 0.08}] $contact_bottom [expr {$right - 0.08}] $contact_top
            pin $net $gate_channel [expr {($x + $right) / 2}] [expr {$gates eq "up" ? $contact_top + 0.03 : $contact_bottom - 0.03}]
            set x $right
        }
    }
    return $x
}

# vertical tap bar
proc tap {kind x y1 y2 net channel side} {
    set type [expr {$kind eq "p" ? "mvpsc" : "mvnsc"}]
    set diff [expr {$kind eq "p" ? "mvpsd" : "mvnsd"}]
    rect $diff $x [expr {$y1 - 0.12}] [expr {$x + 0.17}] [expr {$y2 + 0.12}]
    rect li $x [expr {$y1 - 0.08}] [expr {$x + 0.17}] [expr {$y2 + 0.08}]
    rect $type $x $y1 [expr {$x + 0.17}] $y2
    rect metal1 [expr {$x - 0.03}] [expr {$y1 - 0.06}] [expr {$x + 0.2}] [expr {$y2 + 0.06}]
    rect mcon $x $y1 [expr {$x + 0.17}] $y2
    pin $net $channel [expr {$x + 0.085}] [expr {$side eq "down" ? $y1 - 0.06 : $y2 + 0.06}]
}

# A tap in every wide gap keeps each diffusion within 15 um of one (LU.2.1, LU.3).
proc spaced {x kind y h net channel side} {
    tap $kind [expr {$x + $::gap / 2 - 0.085}] $y [expr {$y + $h}] $net $channel $side
    return [expr {$x + $::gap}]
}

# met2 track of one net in one channel, with a met1 drop from each of its pins
proc track {net channel y args} {
    set xs $args
    foreach p $::pins($net) {
        lassign $p c x py
        if {$c ne $channel} continue
        rect metal1 [expr {$x - 0.115}] [expr {min($y, $py)}] [expr {$x + 0.115}] [expr {max($y, $py)}]
        via1 $x $y
        lappend xs $x
    }
    if {[info exists ::reach($channel,$net)]} { lappend xs {*}$::reach($channel,$net) }
    if {[llength $xs] == 0} { error "no pins of $net in $channel" }
    set ::ends($channel,$net) [list [tcl::mathfunc::min {*}$xs] $y]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.16}]
}

# met3 is kept at least 0.8 um long for its minimum area (met3.6)
proc spine {x args} {
    set ys [lsort -real $args]
    set low [expr {min([lindex $ys 0] - 0.17, [lindex $ys end] - 0.4)}]
    set high [expr {max([lindex $ys end] + 0.17, [lindex $ys 0] + 0.4)}]
    rect metal3 [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high
    foreach y $ys { via2 $x $y }
}

proc port_label {net channel} {
    lassign $::ends($channel,$net) x y
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $net c metal2
    port make
    set ::port_at($::cell,$net) [list $x $y]
}

# ports of a cell for the script that places it, as {net x y} lines
proc write_ports {cell} {
    set file [open $cell.ports w]
    foreach key [lsort [array names ::port_at $cell,*]] {
        lassign $::port_at($key) x y
        puts $file "[lindex [split $key ,] 1] [on_grid $x] [on_grid $y]"
    }
    close $file
}

# bounding box of a saved cell in um
proc bounds {cell} {
    load $cell
    select top cell
    set scale [cif scale out]
    set values [lmap v [box values] {expr {$v * $scale}}]
    select clear
    return $values
}

# a kit device as a cell of its own
proc kitcell {name kind params} {
    load $name
    box 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $name
}

proc place {cell x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0
}

# tracks of a channel, from its first one up
proc channel {name first} {
    set y $first
    foreach net [dict get $::channels $name] {
        set ::track($name,$net) $y
        set y [expr {$y + $::pitch}]
    }
    return [expr {$y - $::pitch}]
}

# a fresh cell with no pins, tracks or spines yet
proc begin {cell} {
    load $cell
    set ::cell $cell
    box 0 0 0 0
    foreach name {pins track reach ends} { array unset ::$name }
}

# met3 spines at the given x, each through every track of its net
proc spines {columns} {
    dict for {net x} $columns {
        set ys {}
        dict for {name nets} $::channels {
            if {$net in $nets} { lappend ys $::track($name,$net) }
        }
        spine $x {*}$ys
    }
}

# every track of every channel, then the spines
proc route {columns} {
    dict for {name nets} $::channels {
        foreach net $nets {
            set extra {}
            if {[dict exists $columns $net]} { lappend extra [dict get $columns $net] }
            track $net $name $::track($name,$net) {*}$extra
        }
    }
    spines $columns
}

proc capacitor_cell {name size} {
    kitcell $name sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]
    set ::capacitor_size($name) $size
}

# A MIM over the rows. A via2 may not touch it, so the bottom plate is reached in
# its met3 margin on the right and the top plate by met4 out to a via stack 1.34 um
# clear of the MIM on the left. The kit's cell reaches 0.93 um past the capacitor
# on met3, with a contact column on its right, so a neighbour's via stack must
# keep clear of both.
proc capacitor {name cx cy top top_channel bottom bottom_channel} {
    set half [expr {$::capacitor_size($name) / 2.0}]
    place $name $cx $cy
    set bottom_x [expr {$cx + $half + 0.2}]
    via2 $bottom_x $::track($bottom_channel,$bottom)
    lappend ::reach($bottom_channel,$bottom) $bottom_x
    set top_x [expr {$cx - $half - 2.32}]
    set top_y $::track($top_channel,$top)
    via3 $top_x $top_y
    via2 $top_x $top_y
    rect metal4 [expr {$top_x - 0.2}] [expr {$top_y - 0.2}] [expr {$cx - $half}] [expr {$top_y + 0.2}]
    lappend ::reach($top_channel,$top) $top_x
}
