# device sizes
set finger_w 1.25
set finger_l 9.5
set pmos_w 4
set pmos_l 20
set diode_w 15
set diode_l 4
set sink_w 5
set sink_l 8
set switch_w 12
set switch_l 0.15
set small_w 0.42
set small_l 1
set pull_l 20
set sense_w 1
set sense_l 4

# LVS leaves resistor bodies alone, so this length must follow the netlist's strip.
set strip_l 2.55

# floor plan
set gap 2.0
set strip_pitch 2.0
set ring_margin 1.5
set bus_width 0.5
set bus_pitch 1.2
set trunk_pitch 1.0

set output build/layout/aaf_bias
set bus_span [dict create]
set bus_y [dict create]
file mkdir [file dirname $output]
snap internal
load aaf_bias -silent

source layout/draw.tcl

# This cell's m1 wires are 0.26 wide unless told, since the trim switches'
# contacts are 0.44 um apart, so it draws vertical again over the shared one.
proc vertical {layer x y0 y1 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] \
        [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# A channel holds one m2 bus a net for the row below it (stubs rise to
# them) and one for the row above it (stubs fall to them).
proc channel {name y below above} {
    global bus_y bus_pitch
    foreach net [concat $below $above] side [concat \
            [lrepeat [llength $below] below] [lrepeat [llength $above] above]] {
        set y [expr {$y + $bus_pitch}]
        dict set bus_y $name.$side.$net $y
    }
    return [expr {$y + $bus_pitch}]
}

# A stub runs in m1 from a terminal to its net's bus in a channel. It is
# as narrow as a via's pad, since the switches' contacts are 0.44 um apart.
proc stub {x y bus {turn ""} {jog 0}} {
    global bus_y bus_span
    set to [dict get $bus_y $bus]
    if {$jog != 0} {
        vertical m1 $x $y $turn
        horizontal m1 $turn [expr {min($x, $x + $jog) - 0.13}] [expr {max($x, $x + $jog) + 0.13}] 0.26
        set y $turn
        set x [expr {$x + $jog}]
    }
    vertical m1 $x $y $to
    via via1 $x $to
    if {[dict exists $bus_span $bus]} {
        lassign [dict get $bus_span $bus] x0 x1
        dict set bus_span $bus [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        dict set bus_span $bus [list $x $x]
    }
}

# A row's cells sit on one baseline; a contact's net "-" is a series node
# inside the diffusion and gets no stub. Diffusions reach the channel on
# the far side from the gate contacts. A jog spreads a single finger's two
# stubs apart just past its diffusion.
proc row {cells y diffusion_bus gate_bus {jog 0}} {
    set placed {}
    foreach {cell x diffusions gates} $cells {
        set cell [place $cell $x $y]
        set middle [expr {$y + [dict get $cell height] / 2.0}]
        set turn [expr {$y + [dict get $cell height] + 0.5}]
        set index 0
        foreach net $diffusions {
            if {$net ne "-"} {
                stub [contact_x $cell $index] $middle $diffusion_bus.$net $turn \
                    [expr {$index ? $jog : -$jog}]
            }
            incr index
        }
        set gy [expr {$y + [dict get $cell gate_y]}]
        set index 0
        foreach net $gates {
            stub [gate_x $cell $index] $gy $gate_bus.$net
            incr index
        }
        lappend placed $cell
    }
    return $placed
}

# Cells packed left to right from x, each with its nets.
proc pack {x list} {
    global gap
    set cells {}
    foreach {cell diffusions gates} $list {
        lappend cells $cell $x $diffusions $gates
        set x [expr {$x + [dict get $cell width] + $gap}]
    }
    return $cells
}

proc row_width {cells} {
    lassign [lrange $cells end-3 end] cell x
    return [expr {$x + [dict get $cell width]}]
}

set lvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pair [device aaf_bias_pair $lvt \
    [dict create w $finger_w l $finger_l nf 10 guard 0 topc 0 botc 1]]
set diode [device aaf_bias_diode $nfet \
    [dict create w $diode_w l $diode_l nf 9 guard 0 topc 0 botc 1]]
set sink [device aaf_bias_sink $nfet \
    [dict create w $sink_w l $sink_l nf 4 guard 0 topc 0 botc 1]]
set small_n [device aaf_bias_small_n $nfet \
    [dict create w $small_w l $small_l nf 1 guard 0 topc 0 botc 1]]
set sense [device aaf_bias_sense $lvt \
    [dict create w $sense_w l $sense_l nf 1 guard 0 topc 0 botc 1]]
set switch [device aaf_bias_switch $nfet \
    [dict create w $switch_w l $switch_l nf 1 guard 0 topc 0 botc 1]]
set copies [device aaf_bias_copies ${pfet}_lvt \
    [dict create w $pmos_w l $pmos_l nf 6 guard 0 topc 1 botc 0]]
set small_p [device aaf_bias_small_p $pfet \
    [dict create w $small_w l $small_l nf 1 guard 0 topc 1 botc 0]]
set pull [device aaf_bias_pull $pfet \
    [dict create w $small_w l $pull_l nf 4 guard 0 topc 1 botc 0]]

cellname create aaf_bias_strip
pushstack aaf_bias_strip
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p69_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] [dict create l $strip_l guard 0]]
lassign [extent all] - strip_y0 - strip_y1
popstack

# the head's metal runs 2.1 um in from each end
set pad_y [expr {$strip_y1 - 0.6}]

# channels and rows, bottom first
# The diodes, start-up and holds share a band with the trim switches, and
# the resistor stands over the switches.
set y 0
set y [channel first $y {} {ngate vss}]
set reference_y [expr {$y + $ring_margin + 1.0 - [dict get $pair gate_y]}]
set y [expr {$reference_y + [dict get $pair height] + $ring_margin + 0.5}]
set y [channel second $y {pgate top ngate vss} \
    {nbias nsf en park kick ngate trim0 trim1 trim2 trim3 trim4 trim5}]
set misc_y [expr {$y + 1.5 - [dict get $diode gate_y]}]
set switch_y [expr {$y + 1.5 - [dict get $switch gate_y]}]
set y [expr {max($misc_y + [dict get $diode height], $switch_y + [dict get $switch height]) + 1.5}]
set y [channel third $y {nbias nsf vss park ngate kick pgate tap32 tap16 tap8 tap4 tap2 tap1} \
    {tap32 tap16 tap8 tap4 tap2 vss}]
set strip_y [expr {$y + 1.5 - $strip_y0}]
set y [expr {$strip_y + $strip_y1 + 2.0}]
set y [channel fourth $y {top fixed12 tap1 vss} {pgate ngate nbias nsf vdd park kick}]
set ring_p_bottom [expr {$y + 0.5}]
set pmos_y [expr {$ring_p_bottom + $ring_margin}]
set ring_p_top [expr {$pmos_y + [dict get $copies gate_y] + $ring_margin + 0.5}]
set y [expr {$ring_p_top + 0.5}]
set y [channel fifth $y {pgate vdd ngate park en} {}]

# reference and k device
# One row of diffusions, K R K K R K, each two columns of four fingers in
# series about a shared drain, with a dummy at each end whose gate is on
# vss. R has its sources outside, so its dummies are wholly on vss; K's
# dummies sit on top. The row is symmetric, so R and K share a centroid.
set k_nets {top top - - - pgate - - - top top}
set r_nets {vss vss - - - ngate - - - vss vss}
set array_gates {vss ngate ngate ngate ngate ngate ngate ngate ngate vss}
set list {}
foreach kind {k r k k r k} {
    lappend list $pair [set ${kind}_nets] $array_gates
}
set cells [pack 0 $list]
row $cells $reference_y second.below first.above
set right [row_width $cells]

# Each row of n-type devices has its own tap ring, which keeps every
# diffusion within the 15 um that latch-up allows; a ring meets vss
# through a stub from its left corner.
proc tap_ring {name x0 y0 x1 y1 corner bus} {
    ring $name psd psc psub $x0 $y0 $x1 $y1
    set y [expr {$corner eq "bottom" ? $y0 : $y1}]
    stub $x0 $y $bus
    via mcon $x0 $y
}
tap_ring aaf_bias_reference_ring -$ring_margin \
    [expr {$reference_y + [dict get $pair gate_y] - 1.0}] [expr {$right + $ring_margin}] \
    [expr {$reference_y + [dict get $pair height] + 1.0}] bottom first.above.vss

# diodes, start-up and holds
set list [list \
    $diode {vss - - nbias - - vss - - nbias} [lrepeat 9 nbias] \
    $sink {nsf - - - vss} [lrepeat 4 nsf] \
    $small_n {park vss} {en} \
    $small_n {ngate vss} {park} \
    $small_n {nbias vss} {park} \
    $small_n {nsf vss} {park} \
    $small_n {kick vss} {park} \
    $small_n {pgate vss} {kick} \
    $sense {kick vss} {ngate}]
set cells [pack 0 $list]
foreach {cell x diffusions gates} $cells {
    # the row's cells share the diode's gate line, so their baselines differ
    set cy [expr {$misc_y + [dict get $diode gate_y] - [dict get $cell gate_y]}]
    row [list $cell $x $diffusions $gates] $cy third.below second.above
}
set misc_right [expr {[row_width $cells] + $ring_margin}]
tap_ring aaf_bias_misc_ring -$ring_margin \
    [expr {$misc_y + [dict get $diode gate_y] - 1.0}] $misc_right \
    [expr {$misc_y + [dict get $diode height] + 1.0}] top third.below.vss

# resistor
# Strips left to right: a dummy, the fixed part's strips 1 to 12, the
# segments from the one-step pair to the 32-step run, the fixed part's
# strips 23 down to 13, and a dummy. The fixed part's halves stand about
# the segments, and the chain runs left to right through strip 12, jumps
# over the segments to strip 13 at the far end, and comes back through
# them to vss, so that every tap lands on a bottom bridge near the
# switches; tap1 alone is on top.
set strips {dummy}
for {set index 1} {$index <= 12} {incr index} { lappend strips f$index }
lappend strips s1b s1a s2
foreach {steps count} {4 2 8 4 16 8 32 16} {
    for {set index $count} {$index >= 1} {incr index -1} { lappend strips s${steps}_$index }
}
for {set index 23} {$index >= 13} {incr index -1} { lappend strips f$index }
lappend strips dummy
set resistor_left [expr {$misc_right + 2 * $gap}]
set strip_x [dict create]
set index 0
foreach strip $strips {
    set x [expr {$resistor_left + $index * $strip_pitch}]
    getcell aaf_bias_strip child 0 0 parent [grid $x]um [grid $strip_y]um
    if {$strip ne "dummy"} {
        dict set strip_x $strip $x
    } else {
        stub $x [expr {$strip_y + $pad_y}] fourth.below.vss
        stub $x [expr {$strip_y - $pad_y}] third.above.vss
    }
    incr index
}
set top_pad [expr {$strip_y + $pad_y}]
set bottom_pad [expr {$strip_y - $pad_y}]

# Each bridge joins two neighbouring strips' pads; a tap's stub leaves
# from its middle.
proc bridge {a b y {bus ""}} {
    global strip_x
    set xa [dict get $strip_x $a]
    set xb [dict get $strip_x $b]
    horizontal m1 $y [expr {min($xa, $xb) - 0.25}] [expr {max($xa, $xb) + 0.25}] 0.5
    if {$bus ne ""} {
        stub [expr {($xa + $xb) / 2.0}] $y $bus
    }
}
for {set index 1} {$index < 12} {incr index} {
    bridge f$index f[expr {$index + 1}] [expr {$index % 2 ? $bottom_pad : $top_pad}]
}
for {set index 13} {$index < 23} {incr index} {
    bridge f$index f[expr {$index + 1}] [expr {$index % 2 ? $bottom_pad : $top_pad}]
}
stub [dict get $strip_x f1] $top_pad fourth.below.top
stub [dict get $strip_x f12] $top_pad fourth.below.fixed12
stub [dict get $strip_x f13] $top_pad fourth.below.fixed12
bridge f23 s32_1 $bottom_pad third.above.tap32
set last s32_1
foreach {steps count} {32 16 16 8 8 4 4 2} {
    for {set index 1} {$index <= $count} {incr index} {
        set strip s${steps}_$index
        if {$strip ne $last} {
            # odd strips of a segment end on top, even ones at the bottom
            set y [expr {$index % 2 ? $bottom_pad : $top_pad}]
            bridge $last $strip $y
        }
        set last $strip
    }
    set next [dict get {32 s16_1 16 s8_1 8 s4_1 4 s2} $steps]
    bridge $last $next $bottom_pad third.above.tap[expr {$steps / 2}]
    set last $next
}
bridge s2 s1a $top_pad fourth.below.tap1
bridge s1a s1b $top_pad
bridge s1a s1b $bottom_pad third.above.vss

# trim switches
# Each switch sits under its own segment, on the bottom side where the
# taps and vss are, and is pushed right only where it would meet the one
# before it.
set x -100
set index 0
set switch_left {}
foreach {steps first last} {1 s1b s1a 2 s2 s2 4 s4_2 s4_1 8 s8_4 s8_1 16 s16_8 s16_1 32 s32_16 s32_1} {
    set centre [expr {([dict get $strip_x $first] + [dict get $strip_x $last]) / 2.0}]
    set x [expr {max($centre - [dict get $switch width] / 2.0, $x)}]
    set upper tap$steps
    set lower [expr {$steps == 1 ? "vss" : "tap[expr {$steps / 2}]"}]
    row [list $switch $x [list $upper $lower] [list trim$index]] $switch_y third.below second.above 0.3
    if {$switch_left eq ""} {
        set switch_left $x
    }
    set x [expr {$x + [dict get $switch width] + $gap}]
    incr index
}
tap_ring aaf_bias_switch_ring [expr {$switch_left - $ring_margin}] \
    [expr {$switch_y + [dict get $switch gate_y] - 1.0}] [expr {$x - $gap + $ring_margin}] \
    [expr {$switch_y + [dict get $switch height] + 1.0}] top third.below.vss


# pmos row
# The copies as A B C C B A for the mirror, copy_reference and copy_bias,
# each diffusion two columns of two about a shared vdd, then the follower's
# column of four, each with a dummy at each end whose gate is on vdd. The
# enable inverter's pull-up, pgate's hold and the start-up pull-up stack
# end the row.
set pmos_gates [concat vdd [lrepeat 4 pgate] vdd]
set list [list \
    $copies {pgate pgate - vdd - ngate ngate} $pmos_gates \
    $copies {nbias nbias - vdd - nbias nbias} $pmos_gates \
    $copies {ngate ngate - vdd - pgate pgate} $pmos_gates \
    $copies {nsf nsf - - - vdd vdd} $pmos_gates \
    $small_p {park vdd} {en} \
    $small_p {pgate vdd} {en} \
    $pull {kick - - - vdd} {ngate ngate ngate park}]
set cells [pack 0 $list]
foreach {cell x diffusions gates} $cells {
    set cy [expr {$pmos_y + [dict get $copies gate_y] - [dict get $cell gate_y]}]
    row [list $cell $x $diffusions $gates] $cy fourth.above fifth.below
}
set pmos_right [row_width $cells]
set ring_p_left -$ring_margin
set ring_p_right [expr {$pmos_right + $ring_margin}]
ring aaf_bias_ntap nsd nsc nwell $ring_p_left $ring_p_bottom $ring_p_right $ring_p_top
rect nwell [expr {$ring_p_left - 0.5}] [expr {$ring_p_bottom - 0.5}] \
    [expr {$ring_p_right + 0.5}] [expr {$ring_p_top + 0.5}]
stub $ring_p_left $ring_p_bottom fourth.above.vdd
via mcon $ring_p_left $ring_p_bottom

# trunks
# A net with buses in more than one channel, or a port, climbs an m3
# trunk left of the rings; every bus of the net runs to it.
set trunk_nets {vss vdd en nbias nsf park ngate pgate top kick tap32 tap16 tap8 tap4 tap2 tap1}
set x [expr {-$ring_margin - 2.0}]
set trunk_x [dict create]
foreach net $trunk_nets {
    dict set trunk_x $net $x
    set x [expr {$x - $trunk_pitch}]
}
set left_edge [expr {$x - 1.0}]
set trunk_span [dict create]
dict for {bus span} $bus_span {
    lassign [split $bus .] - - net
    lassign $span x0 x1
    set y [dict get $bus_y $bus]
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        set x0 $tx
        via via2 $tx $y
        if {[dict exists $trunk_span $net]} {
            lassign [dict get $trunk_span $net] y0 y1
            dict set trunk_span $net [list [expr {min($y0, $y)}] [expr {max($y1, $y)}]]
        } else {
            dict set trunk_span $net [list $y $y]
        }
    } elseif {[string match trim* $net]} {
        set x0 $left_edge
    }
    horizontal m2 $y [expr {$x0 - 0.3}] [expr {$x1 + 0.3}] $bus_width
}
dict for {net span} $trunk_span {
    lassign $span y0 y1
    vertical m3 [dict get $trunk_x $net] [expr {$y0 - 0.3}] [expr {$y1 + 0.3}] 0.5
}

# ports
set index 1
foreach net {en trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd vss} {
    if {[dict exists $trunk_x $net]} {
        set x [dict get $trunk_x $net]
        lassign [dict get $trunk_span $net] y0
        pin $net metal3 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] [expr {$y0 + 0.5}] $index
    } else {
        set y [dict get $bus_y second.above.$net]
        pin $net metal2 $left_edge [expr {$y - 0.25}] [expr {$left_edge + 1.0}] \
            [expr {$y + 0.25}] $index
    }
    incr index
}

puts "aaf_bias: [extent all] um"
gds write $output.gds
quit -noprompt
