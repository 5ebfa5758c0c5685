# The kit's procedures read the box in internal units, so microns are
# switched on only to measure.
proc extent {layers} {
    units microns
    select clear
    if {$layers eq "all"} {
        select top cell
    } else {
        select area $layers
    }
    set values [select bbox]
    select clear
    units internal
    return $values
}

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc area {x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# the kit's via procedures paint the cut and its metal surrounds
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    set x [grid $x]
    set y [grid $y]
    box values [expr {$x - $half}]um [expr {$y - $half}]um \
        [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

proc vertical {layer x y0 y1 {width 0.36}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] \
        [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc horizontal {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] \
        [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc pin {name layer x0 y0 x1 y1 index} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port $name make $index
}

# vdd and vss as ports on their rings, numbered from index
proc supply_pins {index vdd_x vdd_y vss_x vss_y} {
    foreach {net x y} [list vdd $vdd_x $vdd_y vss $vss_x $vss_y] {
        via mcon $x $y
        rect m1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        pin $net metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] $index
        incr index
    }
}

# Each bus remembers the stubs that land on it, to be drawn once it spans them.
proc reach {net x} {
    global bus_span
    if {[dict exists $bus_span $net]} {
        lassign [dict get $bus_span $net] x0 x1
        dict set bus_span $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        dict set bus_span $net [list $x $x]
    }
}

# generated cells
# A device cell keeps the generator's own origin; the caller places it by
# the lower left corner of its diffusion.
proc device {name generator parameters} {
    cellname create $name
    pushstack $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::${generator}_defaults] $parameters]
    sky130::${generator}_draw $parameters
    set bounds [extent all]
    area {*}$bounds
    set diffusion [extent ndiff,pdiff]
    set contact [extent pc]
    popstack
    set l [dict get $parameters l]
    set pitch [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    lassign $diffusion x0 y0 x1 y1
    return [dict create name $name x0 $x0 y0 $y0 width [expr {$x1 - $x0}] \
        height [expr {$y1 - $y0}] l $l pitch $pitch nf [dict get $parameters nf] \
        gate_y [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0 - $y0}] \
        bounds [lmap value $bounds offset [list $x0 $y0 $x0 $y0] {expr {$value - $offset}}]]
}

proc place {cell x y} {
    getcell [dict get $cell name] child [dict get $cell x0]um [dict get $cell y0]um \
        parent [grid $x]um [grid $y]um
    dict set cell x $x
    dict set cell y $y
    return $cell
}

proc contact_x {cell index} {
    set pitch [dict get $cell pitch]
    set edge [expr {([dict get $cell width] - [dict get $cell nf] * $pitch) / 2.0}]
    return [expr {[dict get $cell x] + $edge + $index * $pitch}]
}

proc gate_x {cell index} {
    return [expr {[contact_x $cell $index] + [dict get $cell pitch] / 2.0}]
}

proc ring {name plus contact substrate x0 y0 x1 y1} {
    cellname create $name
    pushstack $name
    box values 0 0 0 0
    set parameters [dict merge $sky130::ruleset [dict create plus_diff_type $plus \
        plus_contact_type $contact sub_type $substrate]]
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $parameters
    popstack
    getcell $name child 0 0 parent [grid [expr {($x0 + $x1) / 2.0}]]um \
        [grid [expr {($y0 + $y1) / 2.0}]]um
}

# The mirror's m1 stubs come down the same channel as the pairs' stubs, so
# the row slides sideways until no stub comes within a spacing of another,
# even on its own net, where two stubs side by side would leave a notch.
proc clashes {x row stubs} {
    foreach {cell diffusions gates} $row {
        dict set cell x $x
        set index 0
        foreach net $diffusions {
            set cx [contact_x $cell $index]
            foreach {other -} $stubs {
                if {$net ne "vdd" && abs($cx - $other) < 0.6} {
                    return 1
                }
            }
            incr index
        }
        set x [expr {$x + [dict get $cell width] + $::gap}]
    }
    return 0
}
