# device sizes
set follower_w 12
set follower_l 2
set unit_w 5
set unit_l 8
set half_w 2.5
set threshold_w 1.25
set threshold_l 4
set help_w 1
set help_l 1
set help_drain_l 1.6
set park_w 0.42
set park_l 1
set sense_w 4
set sense_l 0.5
set copy_w 1
set enable_w 1
set enable_l 0.15
set turn_w 0.42
set turn_l 1

# floor plan
set gap 2.0
set ring_margin 1.2
set bus_width 0.4
set bus_pitch 1.0

set output build/layout/aaf_sf
set bus_span [dict create]
file mkdir [file dirname $output]
snap internal
load aaf_sf -silent

source layout/draw.tcl

# A stub runs from a device terminal to its net's bus, or to the ring for the supply.
# Stubs are as narrow as a contact's metal, since the enable switch's two
# contacts are only 0.44 um apart.
proc stub {x y net supply ring buses} {
    if {$net eq $supply} {
        vertical m1 $x $y [expr {$ring > $y ? $ring + 0.2 : $ring - 0.2}] 0.23
        via mcon $x $ring
    } else {
        set bus [dict get $buses $net]
        vertical m1 $x $y $bus 0.23
        via via1 $x $bus
        reach "$net $bus" $x
    }
}

# A row of devices, each diffusion's top on y, so that the short devices'
# drains reach the channel above them directly; returns the placed cells
# with their nets.
proc row {devices y} {
    set x 0.0
    set placed {}
    foreach {cell diffusions gates} $devices {
        set cell [place $cell $x [expr {$y - [dict get $cell height]}]]
        lappend placed $cell $diffusions $gates
        set x [expr {$x + [dict get $cell width] + $::gap}]
    }
    return $placed
}

proc row_right {placed} {
    set right 0
    foreach {cell - -} $placed {
        set right [expr {max($right, [dict get $cell x] + [dict get $cell width])}]
    }
    return $right
}

# The sink is D U U U D on one diffusion and its half unit D H D on a
# narrower one, so every unit finger has a gate on both sides. The dummy
# at the source end is wholly on vss and drops out of LVS; the one at the
# drain end has both contacts on out, carries no current, and is in the
# schematic.
set nmos_sink [device aaf_sf_sink sky130_fd_pr__nfet_01v8 \
    [dict create w $unit_w l $unit_l nf 5 guard 0 topc 0 botc 1]]
set nmos_half [device aaf_sf_half sky130_fd_pr__nfet_01v8 \
    [dict create w $half_w l $unit_l nf 3 guard 0 topc 0 botc 1]]
set nmos_threshold [device aaf_sf_threshold sky130_fd_pr__nfet_01v8 \
    [dict create w $threshold_w l $threshold_l nf 1 guard 0 topc 0 botc 1]]
set nmos_help_diode [device aaf_sf_help_diode sky130_fd_pr__nfet_01v8 \
    [dict create w $help_w l $help_l nf 1 guard 0 topc 0 botc 1]]
set nmos_help_drain [device aaf_sf_help_drain sky130_fd_pr__nfet_01v8 \
    [dict create w $help_w l $help_drain_l nf 1 guard 0 topc 0 botc 1]]
set nmos_help [device aaf_sf_help sky130_fd_pr__nfet_01v8 \
    [dict create w $help_w l $help_l nf 1 guard 0 topc 0 botc 1]]
set nmos_park [device aaf_sf_park sky130_fd_pr__nfet_01v8 \
    [dict create w $park_w l $park_l nf 1 guard 0 topc 0 botc 1]]
set pmos_sense [device aaf_sf_sense sky130_fd_pr__pfet_01v8_lvt \
    [dict create w $sense_w l $sense_l nf 1 guard 0 topc 1 botc 0]]
set pmos_copy [device aaf_sf_copy sky130_fd_pr__pfet_01v8_lvt \
    [dict create w $copy_w l $sense_l nf 1 guard 0 topc 1 botc 0]]
set pmos_enable [device aaf_sf_enable sky130_fd_pr__pfet_01v8 \
    [dict create w $enable_w l $enable_l nf 1 guard 0 topc 1 botc 0]]
set pmos_turn [device aaf_sf_turn sky130_fd_pr__pfet_01v8_lvt \
    [dict create w $turn_w l $turn_l nf 1 guard 0 topc 1 botc 0]]
set follower [device aaf_sf_follower sky130_fd_pr__nfet_01v8_lvt \
    [dict create w $follower_w l $follower_l nf 1 guard 1 topc 1 botc 0]]

# nmos row
# The helper's devices sit under the pmos row, so that compare and help,
# which swing widely, stay short and away from nsf and out.
set placed_n [row [list \
    $nmos_threshold {vss compare} {nsf} \
    $nmos_help_diode {vss help} {help} \
    $nmos_help_drain {vss help} {nsf} \
    $nmos_help {vss out} {help} \
    $nmos_park {out vss} {park} \
    $nmos_half {vss vss out out} {vss nsf vss} \
    $nmos_sink {vss vss out vss out out} {vss nsf nsf nsf vss}] 0]
set nmos_right [row_right $placed_n]
set nmos_top 0
set gate_low 0
foreach {cell - -} $placed_n {
    set gate_low [expr {min($gate_low, [dict get $cell y] + [dict get $cell gate_y])}]
}

# channel and gate buses
# While enabled, supply rests at vdd and park at vss, so each lies between
# a swinging line (help, compare) and a quiet one (drain, nsf).
set ring_n_bottom [expr {$gate_low - $ring_margin}]
set ring_n_top [expr {$nmos_top + $ring_margin}]
set channel [dict create]
set y $ring_n_top
foreach net {out drain supply help compare} {
    set y [expr {$y + $bus_pitch + ($net eq "out" ? 0.3 : 0)}]
    dict set channel $net $y
}
set channel_top [expr {$y + $bus_pitch + 0.3}]
set below [dict create]
set y $ring_n_bottom
foreach net {nsf park help} {
    set y [expr {$y - $bus_pitch - ($net eq "nsf" ? 0.3 : 0)}]
    dict set below $net $y
}

# nmos wiring
set nmos_stubs {}
foreach {cell diffusions gates} $placed_n {
    set middle [expr {[dict get $cell y] + [dict get $cell height] / 2.0}]
    set index 0
    foreach net $diffusions {
        set cx [contact_x $cell $index]
        stub $cx $middle $net vss $ring_n_top $channel
        if {$net ne "vss"} {
            lappend nmos_stubs $cx $net
        }
        incr index
    }
    set gy [expr {[dict get $cell y] + [dict get $cell gate_y]}]
    set index 0
    foreach net $gates {
        stub [gate_x $cell $index] $gy $net vss $ring_n_bottom $below
        incr index
    }
}
set ring_n_left [expr {-$ring_margin}]
set ring_n_right [expr {$nmos_right + $ring_margin}]
ring aaf_sf_ptap psd psc psub $ring_n_left $ring_n_bottom $ring_n_right $ring_n_top

# pmos row
set ring_p_bottom [expr {$channel_top + 0.8}]
set pmos_y [expr {$ring_p_bottom + $ring_margin}]
# The sense device ends the row, nearest the follower, to keep drain short.
set pmos_row [list \
    $pmos_enable {vdd supply} {park} \
    $pmos_turn {supply help} {compare} \
    $pmos_copy {compare vdd} {drain} \
    $pmos_sense {vdd drain} {drain}]

set shift 0.0
while {[clashes $shift $pmos_row $nmos_stubs]} {
    set shift [expr {$shift > 0 ? -$shift : 0.5 - $shift}]
}
set pmos_left [grid $shift]
set x $pmos_left
set placed_p {}
foreach {cell diffusions gates} $pmos_row {
    set cell [place $cell $x $pmos_y]
    lappend placed_p $cell $diffusions $gates
    set x [expr {$x + [dict get $cell width] + $gap}]
}
set pmos_right [row_right $placed_p]
set gate_high 0
foreach {cell - -} $placed_p {
    set gate_high [expr {max($gate_high, [dict get $cell gate_y])}]
}
set ring_p_top [expr {$pmos_y + $gate_high + $ring_margin}]
set above [dict create]
set y $ring_p_top
foreach net {drain park in} {
    set y [expr {$y + $bus_pitch + ($net eq "drain" ? 0.3 : 0)}]
    dict set above $net $y
}

# Compare joins the copy's drain to the turn device's gate in m2 at the
# height of that gate contact, which lies within the copy's drain contact.
set turn [lindex $placed_p 3]
dict set above compare [expr {$pmos_y + [dict get $turn gate_y]}]

# pmos wiring
foreach {cell diffusions gates} $placed_p {
    set middle [expr {[dict get $cell y] + [dict get $cell height] / 2.0}]
    set index 0
    foreach net $diffusions {
        stub [contact_x $cell $index] $middle $net vdd $ring_p_bottom $channel
        if {$net eq "compare"} {
            stub [contact_x $cell $index] $middle $net vdd $ring_p_top $above
        }
        incr index
    }
    set gy [expr {[dict get $cell y] + [dict get $cell gate_y]}]
    set index 0
    foreach net $gates {
        stub [gate_x $cell $index] $gy $net vdd $ring_p_top $above
        incr index
    }
}
set ring_p_left [expr {$pmos_left - $ring_margin}]
set ring_p_right [expr {$pmos_right + $ring_margin}]
ring aaf_sf_ntap nsd nsc nwell $ring_p_left $ring_p_bottom $ring_p_right $ring_p_top
set nwell_right [expr {$ring_p_right + 0.5}]
rect nwell [expr {$ring_p_left - 0.5}] [expr {$ring_p_bottom - 0.5}] \
    $nwell_right [expr {$ring_p_top + 0.5}]

# follower
# The follower sits beside the pmos row, over the channel. Its own guard
# ring is its p-well's tap, on out. The deep n-well reaches 1.2 um past
# the generator's p-well, so the n-well ring's inner edge, 1.03 um inside
# it, clears the tap. Its left edge keeps the 4.5 um from the pmos n-well
# that nwell.7 asks, and its n-well ring clears the nmos ring below.
lassign [dict get $follower bounds] guard_x0 guard_y0 guard_x1 guard_y1
set well_edge 1.2
set deep_left [expr {$nwell_right + 5.0}]
set follower_x [expr {$deep_left + $well_edge - $guard_x0}]
set follower_y [expr {$ring_n_top + 0.8 + 0.4 + $well_edge - $guard_y0}]
set follower [place $follower $follower_x $follower_y]
set deep_x0 $deep_left
set deep_y0 [expr {$follower_y + $guard_y0 - $well_edge}]
set deep_x1 [expr {$follower_x + $guard_x1 + $well_edge}]
set deep_y1 [expr {$follower_y + $guard_y1 + $well_edge}]
area $deep_x0 $deep_y0 $deep_x1 $deep_y1
sky130::deep_nwell_draw

set middle [expr {$follower_y + [dict get $follower height] / 2.0}]
set drain_x [contact_x $follower 0]
set source_x [contact_x $follower 1]
stub $drain_x $middle drain vdd 0 $channel
stub $source_x $middle out vdd 0 $channel
stub [gate_x $follower 0] [expr {$follower_y + [dict get $follower gate_y]}] in vdd 0 $above

# body tap on out
# The generator's p-well reaches 0.18 um past its tap, whose li is 0.17 um wide.
set tap_x [expr {$follower_x + $guard_x1 - 0.18 - 0.085}]
horizontal m1 $middle $source_x $tap_x 0.3
via mcon $tap_x $middle

# deep n-well ring to the pmos ring
set link_y [expr {($ring_p_bottom + $ring_p_top) / 2.0}]
set deep_tap_x [expr {$deep_x0 - 0.03}]
via mcon $ring_p_right $link_y
horizontal m1 $link_y $ring_p_right $deep_tap_x 0.3
via mcon $deep_tap_x $link_y

# risers
# Nets with buses in two channels join in m3. Drain and help rise beside
# their own devices, since their capacitance slows the helper
# (Design failures, "Helper slowed by its wiring"); park,
# which is static, rises left of the cell, and the port buses run on to
# the cell's left edge.
proc riser {net x from to} {
    vertical m3 $x $from $to 0.3
    via via2 $x $from
    via via2 $x $to
    reach "$net $from" $x
    reach "$net $to" $x
}

proc find {placed name} {
    foreach {cell - -} $placed {
        if {[dict get $cell name] eq $name} {
            return $cell
        }
    }
}
riser help [gate_x [find $placed_n aaf_sf_help_drain] 0] \
    [dict get $channel help] [dict get $below help]
riser drain [expr {[gate_x [find $placed_p aaf_sf_sense] 0] + 0.7}] \
    [dict get $channel drain] [dict get $above drain]
set x [expr {min($ring_n_left, $ring_p_left) - 1.0}]
riser park $x [dict get $below park] [dict get $above park]
set left_edge [expr {$x - 1.0}]

# buses
dict for {key span} $bus_span {
    lassign $key net y
    lassign $span x0 x1
    if {$net in {in out nsf} || ($net eq "park" && $y < 0)} {
        set x0 $left_edge
    }
    horizontal m2 $y [expr {$x0 - 0.3}] [expr {$x1 + 0.3}] $bus_width
}

# ports
set index 1
foreach {net y} [list in [dict get $above in] out [dict get $channel out] \
        nsf [dict get $below nsf] park [dict get $below park]] {
    pin $net metal2 $left_edge [expr {$y - 0.25}] [expr {$left_edge + 1.0}] \
        [expr {$y + 0.25}] $index
    incr index
}
supply_pins $index $ring_p_left [expr {($ring_p_bottom + $ring_p_top) / 2.0}] \
    $ring_n_left [expr {($ring_n_bottom + $ring_n_top) / 2.0}]

# inner nets are labelled, not ports, so that benches can probe them
foreach net {drain compare help supply} {
    set y [dict get $channel $net]
    lassign [dict get $bus_span "$net $y"] x0
    area $x0 [expr {$y - 0.25}] [expr {$x0 + 0.5}] [expr {$y + 0.25}]
    label $net c metal2
}

puts "aaf_sf: [extent all] um"
gds write $output.gds
quit -noprompt
