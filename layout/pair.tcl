source [file join [file dirname [info script]] draw.tcl]

cd build/layout
file delete {*}[glob -nocomplain pair_core.*]

proc read_ports {cell} {
    set file [open $cell.ports]
    set ports {}
    foreach line [split [string trim [read $file]] \n] {
        lassign $line net x y
        dict set ports $net [list $x $y]
    }
    close $file
    return $ports
}

# muxn_core on the left, muxp_core right of it, bottoms on y = 0
set gap 6.0
lassign [bounds muxn_core] nx1 ny1 nx2 ny2
lassign [bounds muxp_core] px1 py1 px2 py2
set negative_at [list [expr {-$nx1}] [expr {-$ny1}]]
set positive_at [list [expr {$nx2 - $nx1 + $gap - $px1}] [expr {-$py1}]]

begin pair_core
place muxn_core {*}$negative_at
place muxp_core {*}$positive_at

# pins of both cores in pair_core coordinates, under the pair's port names
proc moved {ports offset} {
    lassign $offset dx dy
    dict map {net p} $ports {list [expr {[lindex $p 0] + $dx}] [expr {[lindex $p 1] + $dy}]}
}
set negative [moved [read_ports muxn_core] $negative_at]
set positive [moved [read_ports muxp_core] $positive_at]
dict set negative negative_electrode [dict get $negative electrode]
dict unset negative electrode
dict set positive positive_electrode [dict get $positive electrode]
dict unset positive electrode

# Supplies of both cores are joined under the pair. muxn's pins are met2 track
# ends, carried left out of the core and down on met3; muxp's are the lower ends
# of its met3 spines, carried straight down.
set k 0
foreach net {vss vdd vddl} {
    set bus [expr {-2.0 - 1.0 * $k}]
    set side [expr {-2.0 - 0.8 * $k}]
    lassign [dict get $negative $net] x y
    rect metal2 [expr {$side - 0.16}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    spine $side $y $bus
    lassign [dict get $positive $net] spine_x spine_y
    rect metal3 [expr {$spine_x - 0.17}] [expr {$bus - 0.17}] [expr {$spine_x + 0.17}] $spine_y
    via2 $spine_x $bus
    rect metal2 [expr {$side - 0.16}] [expr {$bus - 0.16}] [expr {$spine_x + 0.16}] [expr {$bus + 0.16}]
    box [on_grid $side]um [on_grid $bus]um [on_grid $side]um [on_grid $bus]um
    label $net c metal2
    port make
    dict unset negative $net
    dict unset positive $net
    incr k
}

# every other pin is labelled where the core has it
foreach {ports layer} [list $negative metal2 $positive metal3] {
    dict for {net p} $ports {
        lassign $p x y
        rect $layer [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
        label $net c $layer
        port make
    }
}

select top cell
save pair_core
gds write pair_core
quit -noprompt
