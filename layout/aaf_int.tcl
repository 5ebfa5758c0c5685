# device sizes
set pair_w 1.25
set pair_l 9.5
set tail_w 15
set tail_l 4
set mirror_w 15
set mirror_l 6
set park_w 0.42
set park_l 1
set release_w 0.42
set release_l 2

# The integrators differ in their pairs, mirror units and capacitor units.
# Each pair is D A B B A D on one diffusion, a common centroid: the in-phase
# fingers A (drains on x) share their drains with the dummies D, the
# antiphase fingers B (drains on the output) share the middle drain, and A
# and B share the tail sources. Each pair dummy has its gate on vss and both
# contacts on x, so it carries no current at any threshold; LVS keeps it,
# so the schematic has it too. Each tail, beside its pair, is D T T T T D
# with its dummies wholly on vss. The park switch, unmatched, ends the row.
# A unit's diffusion nets run left to right, its gate nets likewise.
# The mirror is one diffusion: a dummy, the diode and feedback fingers of its
# units as D F F D, and a dummy. The diodes share their drains with the
# dummies on x, the feedback fingers theirs on the output. Each dummy has its
# gate on vdd and both contacts on x, and is in the schematic.
set integrator $::env(CELL)
switch $integrator {
    aaf_int1 {
        set inputs {in fb v2}
        set output v1
        lassign {5 27} caps cap_side
        set row {
            pair {x x tail1 v1 tail1 x x} {vss in fb fb in vss}
            tail {vss vss tail1 vss tail1 vss vss} {vss nbias nbias nbias nbias vss}
            pair {x x tail2 v1 tail2 x x} {vss in fb fb in vss}
            tail {vss vss tail2 vss tail2 vss vss} {vss nbias nbias nbias nbias vss}
            tail {vss vss tail3 vss tail3 vss vss} {vss nbias nbias nbias nbias vss}
            pair {x x tail3 v1 tail3 x x} {vss fb v2 v2 fb vss}
            park {v1 vss} {park}
        }
        set mirror_row {
            {x x vdd v1 vdd x vdd v1 vdd x vdd v1 vdd x x}
            {vdd x x x x x x x x x x x x vdd}
        }
    }
    aaf_int2 {
        set inputs {v1 v3}
        set output v2
        lassign {4 25} caps cap_side
        set row {
            pair {x x tail1 v2 tail1 x x} {vss v1 v3 v3 v1 vss}
            tail {vss vss tail1 vss tail1 vss vss} {vss nbias nbias nbias nbias vss}
            park {v2 vss} {park}
        }
        set mirror_row {{x x vdd v2 vdd x x} {vdd x x x x vdd}}
    }
    aaf_int3 {
        set inputs {v2 fb}
        set output v3
        lassign {5 27} caps cap_side
        set row {
            pair {x x tail1 v3 tail1 x x} {vss v2 fb fb v2 vss}
            tail {vss vss tail1 vss tail1 vss vss} {vss nbias nbias nbias nbias vss}
            park {v3 vss} {park}
        }
        set mirror_row {{x x vdd v3 vdd x x} {vdd x x x x vdd}}
    }
    default {error "no integrator named $integrator"}
}
set mirror_fingers [expr {[llength [lindex $mirror_row 1]] - 2}]

# floor plan
set gap 2.0
set ring_margin 2.0
set bus_width 0.5
set bus_pitch 1.2

set gds build/layout/$integrator
set bus_span [dict create]
file mkdir [file dirname $gds]
snap internal
load $integrator -silent

source layout/draw.tcl

# A stub runs from a device terminal to its net's bus, or to the ring for the supply.
proc stub {x y net supply ring} {
    global bus_y
    if {$net eq $supply} {
        vertical m1 $x $y [expr {$ring > $y ? $ring + 0.2 : $ring - 0.2}]
        via mcon $x $ring
    } else {
        set bus [dict get $bus_y $net]
        vertical m1 $x $y $bus
        via via1 $x $bus
        reach $net $x
    }
}

# Each pair, each tail and the mirror is one diffusion with a dummy finger
# at each end, so every matched finger has a gate on both sides and no
# diffusion end beside it.
set nmos_pair [device ${integrator}_pair sky130_fd_pr__nfet_01v8_lvt \
    [dict create w $pair_w l $pair_l nf 6 guard 0 topc 0 botc 1]]
set nmos_tail [device ${integrator}_tail sky130_fd_pr__nfet_01v8 \
    [dict create w $tail_w l $tail_l nf 6 guard 0 topc 0 botc 1]]
set nmos_park [device ${integrator}_park sky130_fd_pr__nfet_01v8 \
    [dict create w $park_w l $park_l nf 1 guard 0 topc 0 botc 1]]
set mirror [device ${integrator}_mirror sky130_fd_pr__pfet_01v8_lvt \
    [dict create w $mirror_w l $mirror_l nf [expr {$mirror_fingers + 2}] guard 0 topc 1 botc 0]]
set pmos_release [device ${integrator}_release sky130_fd_pr__pfet_01v8 \
    [dict create w $release_w l $release_l nf 1 guard 0 topc 1 botc 0]]

cellname create ${integrator}_cap
pushstack ${integrator}_cap
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $cap_side l $cap_side]]
area {*}[extent all]
lassign [extent m3] cap_x0 cap_y0 cap_x1 cap_y1
lassign [extent mimcc] plate_x0 plate_y0 plate_x1
popstack
set cap_width [expr {$cap_x1 - $cap_x0}]
set cap_height [expr {$cap_y1 - $cap_y0}]
set plate_x [expr {($plate_x0 + $plate_x1) / 2.0 - $cap_x0}]

# nmos row
set x 0
set nmos_top 0
set placed {}
foreach {kind diffusions gates} $row {
    set cell [place [set nmos_$kind] $x 0]
    lappend placed $cell $diffusions $gates
    set x [expr {$x + [dict get $cell width] + $gap}]
    set nmos_top [expr {max($nmos_top, [dict get $cell height])}]
}
set nmos_right [expr {$x - $gap}]
set gate_y [dict get $nmos_pair gate_y]

# channel and gate buses
set ring_n_bottom [expr {$gate_y - $ring_margin}]
set ring_n_top [expr {$nmos_top + $ring_margin}]
set bus_y [dict create]
set y $ring_n_top
foreach net [list tail $output x en] {
    set y [expr {$y + $bus_pitch + ($net eq "tail" ? 0.3 : 0)}]
    dict set bus_y $net $y
}
set channel_top [expr {$y + $bus_pitch + 0.3}]
set y $ring_n_bottom
foreach net [list nbias {*}$inputs park] {
    set y [expr {$y - $bus_pitch - ($net eq "nbias" ? 0.3 : 0)}]
    dict set bus_y $net $y
}

# each pair's tail runs on the one tail line, local to its pair
foreach {kind diffusions gates} $row {
    if {$kind eq "tail"} {
        dict set bus_y [lindex $diffusions 2] [dict get $bus_y tail]
    }
}

# nmos wiring
set nmos_stubs {}
foreach {cell diffusions gates} $placed {
    set middle [expr {[dict get $cell y] + [dict get $cell height] / 2.0}]
    set index 0
    foreach net $diffusions {
        set cx [contact_x $cell $index]
        stub $cx $middle $net vss $ring_n_top
        if {$net ne "vss"} {
            lappend nmos_stubs $cx $net
        }
        incr index
    }
    set gy [expr {[dict get $cell y] + [dict get $cell gate_y]}]
    set index 0
    foreach net $gates {
        stub [gate_x $cell $index] $gy $net vss $ring_n_bottom
        incr index
    }
}
set ring_n_left [expr {-$ring_margin}]
set ring_n_right [expr {$nmos_right + $ring_margin}]
ring ${integrator}_ptap psd psc psub $ring_n_left $ring_n_bottom $ring_n_right $ring_n_top

# pmos row
set ring_p_bottom [expr {$channel_top + 0.8}]
set pmos_y [expr {$ring_p_bottom + $ring_margin}]
# The switch that holds x at vdd while en is low ends the row, unmatched.
set pmos_row [list $mirror {*}$mirror_row $pmos_release {x vdd} {en}]

set x 0.0
set shift 0.0
while {[clashes [expr {$x + $shift}] $pmos_row $nmos_stubs]} {
    set shift [expr {$shift > 0 ? -$shift : 0.5 - $shift}]
}
set x [grid [expr {$x + $shift}]]
set pmos_left $x
set placed {}
foreach {cell diffusions gates} $pmos_row {
    set cell [place $cell $x $pmos_y]
    lappend placed $cell $diffusions $gates
    set x [expr {$x + [dict get $cell width] + $gap}]
}
set pmos_right [expr {$x - $gap}]
set gate_y [expr {$pmos_y + [dict get $mirror gate_y]}]
set ring_p_top [expr {$gate_y + $ring_margin + 1.0}]

foreach {cell diffusions gates} $placed {
    set middle [expr {[dict get $cell y] + [dict get $cell height] / 2.0}]
    set index 0
    foreach net $diffusions {
        stub [contact_x $cell $index] $middle $net vdd $ring_p_bottom
        incr index
    }
    set index 0
    foreach net $gates {
        set gx [gate_x $cell $index]
        if {$net eq "vdd"} {
            vertical m1 $gx $gate_y [expr {$ring_p_top + 0.2}]
            via mcon $gx $ring_p_top
        } elseif {$net eq "en"} {
            # At W 0.42 the gate contact's m1 spans the whole device, so en
            # leaves it upward and drops to its bus in m3, clear of the
            # diffusion stubs and the channel's m2 buses.
            set gy [expr {[dict get $cell y] + [dict get $cell gate_y]}]
            set over [expr {$gy + 0.8}]
            set drop [expr {[dict get $cell x] + [dict get $cell width] + 1.0}]
            vertical m1 $gx $gy $over
            via via1 $gx $over
            horizontal m2 $over $gx $drop 0.36
            via via2 $drop $over
            vertical m3 $drop $over [dict get $bus_y en] 0.5
            via via2 $drop [dict get $bus_y en]
            reach en $drop
        }
        incr index
    }
}

# mirror gates on x
# One bar joins the gate contacts; x climbs to it in m3 over the row.
set mirror_cell [lindex $placed 0]
set first [gate_x $mirror_cell 1]
set last [gate_x $mirror_cell $mirror_fingers]
set half [expr {[dict get $mirror l] / 2.0 - 0.2}]
horizontal m1 $gate_y [expr {$first - $half}] [expr {$last + $half}] 0.23
set x_riser [gate_x $mirror_cell [expr {$mirror_fingers / 2}]]
set riser_y [expr {$gate_y + 1.0}]
vertical m1 $x_riser $gate_y $riser_y
via via1 $x_riser $riser_y
via via2 $x_riser $riser_y
vertical m3 $x_riser $riser_y [dict get $bus_y x] 0.5
via via2 $x_riser [dict get $bus_y x]
reach x $x_riser

set ring_p_left [expr {$pmos_left - $ring_margin}]
set ring_p_right [expr {$pmos_right + $ring_margin}]
ring ${integrator}_ntap nsd nsc nwell $ring_p_left $ring_p_bottom $ring_p_right $ring_p_top
rect nwell [expr {$ring_p_left - 0.5}] [expr {$ring_p_bottom - 0.5}] \
    [expr {$ring_p_right + 0.5}] [expr {$ring_p_top + 0.5}]

# capacitor
# The capacitor sits beside the mirror, above the channel, and runs past
# the nmos row where that row is the shorter. The bottom plates share one
# m3 plate (cx); the top plates drop in m4 to an output bar under the
# units, which meets the output bus through an m3 riser.
set cap_gap 2.0
set caps_width [expr {$caps * $cap_width + ($caps - 1) * $cap_gap}]
set cap_left [expr {max($nmos_right - $caps_width, $ring_p_right + $gap)}]
set bar [expr {$ring_p_bottom + 1.0}]
set cap_bottom [expr {$bar + 1.5}]
for {set index 0} {$index < $caps} {incr index} {
    set left [expr {$cap_left + $index * ($cap_width + $cap_gap)}]
    getcell ${integrator}_cap child ${cap_x0}um ${cap_y0}um \
        parent [grid $left]um [grid $cap_bottom]um
    vertical m4 [expr {$left + $plate_x}] [expr {$cap_bottom + 1.0}] $bar 2.0
}
set cap_right [expr {$cap_left + $caps_width}]
rect m3 $cap_left $cap_bottom $cap_right [expr {$cap_bottom + $cap_height}]
horizontal m4 $bar [expr {$cap_left + 10}] [expr {$cap_right - 10}] 1.0
set riser [expr {$cap_left + 12.0}]
vertical m3 $riser [dict get $bus_y $output] $bar 0.5
via via2 $riser [dict get $bus_y $output]
via via3 $riser $bar
reach $output $riser

# buses
# Port buses reach the cell's left edge; tails stay local to their pairs.
set left_edge [expr {$ring_n_left - 1.0}]
dict for {net span} $bus_span {
    lassign $span x0 x1
    if {![string match tail* $net]} {
        set x0 [expr {min($x0, $left_edge)}]
    }
    horizontal m2 [dict get $bus_y $net] [expr {$x0 - 0.3}] [expr {$x1 + 0.3}] $bus_width

    # tails are labelled, not ports, so that benches can probe them
    if {[string match tail* $net]} {
        set y [dict get $bus_y $net]
        area $x0 [expr {$y - 0.25}] [expr {$x0 + 0.5}] [expr {$y + 0.25}]
        label $net c metal2
    }
}

# ports
set index 1
foreach net [list {*}$inputs $output x] {
    set y [dict get $bus_y $net]
    pin $net metal2 $left_edge [expr {$y - 0.25}] [expr {$left_edge + 1.0}] \
        [expr {$y + 0.25}] $index
    incr index
}
pin cx metal3 $cap_left $cap_bottom [expr {$cap_left + 1.0}] [expr {$cap_bottom + 1.0}] $index
incr index
foreach net {nbias park en} {
    set y [dict get $bus_y $net]
    pin $net metal2 $left_edge [expr {$y - 0.25}] [expr {$left_edge + 1.0}] \
        [expr {$y + 0.25}] $index
    incr index
}
supply_pins $index $ring_p_left [expr {($ring_p_bottom + $ring_p_top) / 2.0}] \
    $ring_n_left [expr {($ring_n_bottom + $ring_n_top) / 2.0}]

puts "$integrator: [extent all] um"
gds write $gds.gds
quit -noprompt
