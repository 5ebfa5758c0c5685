Design failures
===============

Each note gives what failed, its cause and the fix. Every figure is from the
schematic at tt unless a corner is named. The follower and diode figures come
from DC sweeps of aaf_sf alone with an ideal bias, the bias figures from the
bias bench and from decks of aaf_bias alone, and the rest from the ac and
excess benches through ``signoff sim``, each with the sizes that the note describes.

Mirror ratio set by width
-------------------------

A W=8 L=4 nfet_01v8 meant as four times the W=2 L=4 bias diode carried 4.7
times its current at tt (5.2 at slow, 4.3 at fast). The two widths differ in
threshold by about 8 mV, which matters in moderate inversion. The follower
sink ran at 6 uA instead of 3.4 uA. Every tail and sink is now four separate
W=2 L=4 devices, the diode's own size, and R was set again from the ac edge.

Deep n-well diode in the follower
---------------------------------

The kit's sky130_fd_pr__model__parasitic__diode_pw2dn, placed from out to
vdd as the follower's p-well junction, drew about 1.9 uA into the follower's
source node in ngspice while the diode itself reported 1.3 pA, and the
follower's gain fell from 0.988 to 0.958. The kit's subcircuit gives the
diode a series resistance of 9e-10 ohm divided by its area, and ngspice
takes the area in um2, so a 604 um2 well puts 7e11 S between out and the
diode's inner node. The follower's 1e-4 S at out then lies below the last
bit of that node's matrix entry, and the solution carries a current at out
that belongs to no device. The 1.3 pA was only ngspice's gmin across the
junction. In the follower alone this current was 28 nA at 1 um2, 4.1 uA at
100 um2 and 5.8 uA at 432 um2 (gain 0.935), and at 604 um2 neither the
follower nor the whole filter found an operating point. The junction is now
a diode on the kit's card without its series resistance, on the kit's corner
parameter, over a p-well of 604 um2 and 164 um. It gives 204 fF at tt, as
the kit's device and the hand figure do, leaves the follower's gain at 0.993,
and moved the edge by at most 0.06 kHz and the ripple and attenuation by at
most 0.02 dB at any corner. Its corner parameter takes a random draw, which
changes the follower's fixed-seed mismatch samples: the offset sigma went
from 2.23 to 2.27 mV, and with tt constants in the card it stays at 2.23 mV.
cwout in aaf_wires is now wire only, 20 fF. The figures come from decks of a
lone diode and of aaf_sf alone with nsf held at 0.638 V, and from the ac
bench at tt, fast and slow and the offset bench at tt through signoff sim,
with the follower at W=72 L=6 and the pairs at W=1.25 L=10. Magic extracts
p-well over deep n-well as a capacitor of 120 aF/um2 with no perimeter term
(about 72 fF for this well) and writes no diode, so once the follower is
drawn its LVS will need this diode taken out in favour of that capacitor or
the capacitor corrected. The follower is now drawn, and the junction is that
capacitor ("Deep n-well junction as drawn").

Follower gain
-------------

With L=1 the follower's output conductance took its gain to 0.988
(-0.1 dB). L=2 at W=24 kept the gm for the 5 MHz pole and halved the loss.
With the integrators' loss cut, the follower still took 0.07 dB of the DC
gain at L=4 (ac bench at tt). It became W=72 L=6 over a sink of L=8 units,
which left a gain of 0.993 and a pole near 4.3 MHz on 2.2 pF, and later lost
the settling into the converter ("Settling lost to the follower's DC gain").

Integrator lag from Cy
----------------------

With a W=6 L=5 lvt mirror, integrator 1 lagged by 0.57 degrees at tt and
1.20 degrees at fast, and the ripple reached 0.87 dB at fast. The lag is
the capacitance at the output against twice the diode's gm, so it grows
with frequency. A W=20 L=4 mirror in moderate inversion (gm 21 uS)
brought it to -0.07 and -0.49 degrees and the ripple to 0.67 dB at fast.
The shorter L costs about 0.06 dB of DC gain.

Bias mirror headroom
--------------------

A pfet_01v8 W=4 L=8 bias mirror put the PMOS gate line at 0.32 V at slow
(1.30 V source to gate at -40 C), which left the K device 0.25 V. The
mirror is pfet_01v8_lvt, which raises the line to 0.75 V.

Start-up pull-up
----------------

A single pfet_01v8 W=0.42 L=20 with its gate on ground carried 0.31 to
0.85 uA from slow to fast, because this narrow device's threshold is near
1 V. Three such devices in series with their gates on ngate, behind the
enable switch, leave 1 to 46 nA once the loop runs.

Ripple read from the DC gain
----------------------------

The first edge finder put its threshold 0.5 dB below the DC gain. The
integrators' finite gain lowers the DC gain by about 0.3 dB while the ripple
peaks stay near 0 dB, so the finder read 0.80 dB of ripple, much of it the
DC loss, and it would misread any even order. The threshold is now 0.5 dB below the passband peak, and a
fourth-order Chebyshev case was added to the tests.

Dead integrator read as a crash
-------------------------------

With the planted fault, integrator 1 never reaches unity gain, and the post
script stopped with an error, which the fault check does not count as a
catch. A response that lacks the feature a figure is taken at now prints that
figure as nan and exits normally, so the row fails. A damaged or missing raw
file still stops the script with an error.

Tail in triode when trimmed hot
-------------------------------

With pair devices of W/L 1/4 (two fingers of W=1.25 L=10) and tail units of
W=5 L=4, the trim bench at the slow corner and 85 C picked code 29 for
252 kHz, and the tail drain sat 5.5 mV below the tail's vdsat while the
filter drew 54.6 uA. The tail's vdsat was only 0.135 V; the pair's overdrive
of 0.43 V (gm/Id 4.4) had pulled the tail node down to 0.13 V, since the
trim raises the current about as gm squared where mobility is lowest. Tail
units of W=20 L=4 alone reached 58.6 mV but drew 52.7 uA and took the ripple
at fast to 0.88 dB. Pair devices of W/L 1/2 reached 224 mV at 24.8 uA but ran
at gm/Id 12.3 at tt and 16.2 at slow, out of strong inversion. The pair
finger is now W=1.25 L=7.5 (W/L 1/3, gm/Id 9.4 at tt) with tail units of
W=10 L=4: the trim bench at slow and 85 C picks code 28 with 130 mV of
margin and 40.9 uA. All figures are from the trim and ac benches through
signoff sim.

Tail units resized without their diode
--------------------------------------

In one intermediate netlist the tail units were W=5 L=4 while the nbias
diode was still one W=2 L=4 unit, so every tail carried about 2.5 times its
current. The extracted integrator 1 read 4.29, 1.09 and 7.93 degrees of
excess phase at tt, slow and fast (signoff run signoff/aaf_int1.toml), and
the schematic the same. ip/aaf_bias.py now builds the nbias diode from the
same tail unit that the integrators use, and the sink's diode from the sink
unit.

Short between v1 and x after resizing
-------------------------------------

With the pair finger at L=7.5 and the tail at W=10, the layout script's
mirror row landed a v1 stub in m1 on the same x as a pair's x stub, and LVS
reported "the ports v1 and x are shorted" (signoff extract). Both stubs run
through the channel between the rows. The script now slides the mirror row
sideways, half a micron at a time, until no stub of one net meets a stub of
another.

DC gain against excess phase
----------------------------

The DC gain was -0.36 dB at slow, from the integrators' loss: the feedback
device's and the x-side pair device's gds against g. Longer mirror devices
cut the loss but add lag, which the loss's own lead had hidden (ac and
excess benches, schematic, pair fingers W=1.25 L=10, follower W=72 L=6). At
slow and fast, two mirror fingers of W=25 L=6 gave -0.32 and -0.29 dB with
-0.70 degrees at fast, two of W=15 L=6 gave -0.30 and -0.27 dB with -0.78
degrees, and two of W=15 L=8 gave -0.28 and -0.25 dB with -1.13 degrees,
over the 1 degree that the schematic is held to. The mirror is two fingers
of W=15 L=6. The shorter pair finger (W=1.25 L=7.5) then cut the current and
the gds with it, and the run gives -0.27, -0.29 and -0.26 dB at tt, slow and
fast with integrator 1 extracted. The aim of -0.25 dB or better at every
corner is not met; fast comes closest.

C1 larger after extraction
--------------------------

The extracted integrator 1 carries 331 fF between v1 and cx around its five
MIM units, on top of the 7.29 pF that the kit's model gives them for area
alone. With the resistor at 125 kOhm the edge at tt was 246.6 kHz on the
schematic and 244.4 kHz extracted, and the ripple at fast rose from 0.74 to
0.80 dB. The resistor was first raised to 129 kOhm for 237.8 kHz at tt.
Integrators 2 and 3, still schematics, lacked the same share of their
capacitors, so they would have moved the edge down once more when drawn.
ip/aaf_wires.spice now gives them estimated loads scaled from integrator
1's extraction (245 fF across c2 and 331 fF across c3, and their bottom
plates' 45 and 66 fF), which took the edge at tt to 229.5 kHz. The resistor
at code 16 became 123.5 kOhm, which put it at 238.2 kHz (240.7 kHz with
integrator 1 as its schematic). All figures are from the ac bench through
signoff sim.

Model THD short of the transistors'
-----------------------------------

The first model gave each pair a tanh of its input difference and the output
a static current with conductance and curvature about its level, all fitted
from the held benches. Its THD at 80 mVpp and 50 kHz was 0.72, 0.80 and 0.60
times the transistors' at tt, slow and fast (model bench), under the factor
of 1.5 either way that the project's row model_thd allows at fast. Tails that
follow the pairs' common mode and fall off where they leave saturation
changed the small-signal THD hardly at all. The static currents of model and
transistors agreed along the node voltages of a transistor thd run,
so the missing distortion was dynamic: the capacitance at each integrator's
output changes with its level (drain junctions, the gates of the pairs that
it drives, the extracted parasitics around C1). The model's capacitance now
follows the output level by a linear and a quadratic term, fitted from the
opened ac benches at five output levels 100 mV apart (integrator 1: -4.45%
and +16% a volt squared at tt). With that term the ratio was 0.96, 0.95 and
0.95. The note "Model optimistic at large signal" gives the model's present
figures.

Output range outside a fixed sweep
----------------------------------

The held benches first swept the held output from 0.2 to 1.8 V. At the fast
corner (1.98 V) the upper edge of the output range lay above 1.8 V, and the
fit refused the sweep because the edge was not inside it. The sweep now runs
to the supply at every corner.

Settling into the switched sampling capacitor
---------------------------------------------

Into the converter's 2 pF capacitor, reset to 0 V and switched onto out, the
error after 250 ns is +7.95, +14.23 and +2.64 mV at tt, slow and fast, and
-2.17, -3.13 and -1.46 mV after 1 us (settle bench, ``make supply-plots``),
against the -0.2 mV that the design review expected at tt. The charge that
the empty capacitor takes pulls out down to 0.19 V at tt, and the follower's
gate capacitance of 2.0 pF, which lies between v3 and out because the
follower's source and p-well are both on out, kicks v3 down by 244 mV. The
ladder then recovers at its own poles. No fix is in the design yet. The
datasheet gives the error against acquisition time, and row D6 of the design
review holds the finding.

Model optimistic at large signal
--------------------------------

With the capacitance term the model's 1%-THD input at tt was 645 mVpp, but
the transistors gave 2.21% THD there (2.57% at fast, model bench). At the
bottom of each cycle the pairs' common mode reaches about 0.7 V and every
tail node falls to about 70 mV, so the tails stop holding their current.
Half of each tail flows through the mirror's diode, so x rises as the tails
fall (x1 swung by 15 mV, rich in H2 to H5), and the capacitor's bottom plate
and the mirror's gates on x pass that to the output. The pairs stayed inside
their tanh and no output came near its range limit. With the tail devices
replaced by copies that hold their current, the transistors' THD at that
amplitude fell to about 0.29%, close to the model's. These figures come from
probe netlists outside the project. The model now adds the current
C_x d(R_x I_tail / 2)/dt at each output, with R_x fitted from x against the
output current in the held difference sweep and C_x from an ac point of the
held bench with the inputs' common mode 0.3 V below the level. The
transistors now give 1.10, 0.93 and 1.04% at the model's 1%-THD input at tt,
slow and fast.

R_x was first taken by regressing x against the model's tails over the
common-mode sweep. At fast the tails' gm, to which the model's tails are
fitted, falls more gently than their current, so that fit overstated R_x by
about 47% (22.2 kOhm against 15.1 kOhm with the tails held), and the model's
THD at 80 mVpp was 1.505 times the transistors', over the row's 1.5. The
difference sweep, where the tails do not move, gives R_x now. The model's
smooth tails still carry about half the transistors' H3 and above on x, so
the model's THD at 640 mVpp is 1.65% against 2.2% at tt.

A value read by ``$&`` in a control block
-----------------------------------------

A ``let`` vector cannot be read by ``$&`` once a later analysis has made a
new plot current. ngspice answers "no such variable" and the ``alter`` that
used it does nothing, so a held bench ran its ac point at the wrong common
mode. The held benches copy the value into a ``set`` variable right after
``op``.

Model edge astray at high trim codes
------------------------------------

The trim record put the model's edge 4.52% above the transistors' at fast,
code 31 (480.3 against 459.5 kHz), and 1.55% at tt, code 31, while code 16
agreed within about 1%. At fast, code 31, the tail devices run at a drain
voltage of 0.162 V against a saturation voltage of 0.118 V, with 15 times
code 16's output conductance, so their current follows the pairs' common
mode. That current flows through x, and the capacitor's bottom plate passes
it to the output. The model took the tails' change from their gm, which
near the edge of saturation changes about 1.5 times more slowly than their
current, and the opened fit counted the x path's share of the response a
second time in the parasitic pole. In a scratch copy with each tail swapped
for an ideal current source, the fitted pole of integrator 2 went from 6.3 to
36.6 MHz and its ac misfit from 0.026 to 0.002. Fixing either half alone
left 4.09% and 2.03% at fast, code 31. The model now takes the tails'
current on x from x in the held common-mode sweeps (kdiode), and the opened
fit carries the x path's share before it fits the pole. Fast, code 31, is now
0.46% off, and the model bench's edge error at code 16 fell to about 0.4% at
every corner. These figures come from runs of the model's fit at single codes
and from the trim record at fast.

Pairs in moderate inversion
---------------------------

The pair devices of two fingers of W=1.25 L=7.5 ran at gm/Id of 9.4 per volt
at tt, 13.1 at slow and 7.1 at fast (bias bench), which is moderate
inversion where the specification asks for strong. The finger's length went
to 9.5 um, which with the resistor re-centred gives 7.5 at tt and draws 28 uA
in all (iq bench, schematic). A length of 9 um gave 7.9, too close to the
limit of 8, and 10 um pushed the supply current near 29 uA before the
follower was counted. With the larger overdrive the W=10 L=4 tails kept only
39 mV above saturation at the slow corner, 85 C and code 56 (ac bench,
schematic), so the tail unit is W=15 L=4.

Off current read while the nodes still charged
----------------------------------------------

The enable bench averaged the supply current with en low over a window in
which it fell from 62 to 4 nA, because the floating signal nodes were still
charging. Once en low parked v1 to v3 at vss, the current still fell as 1/t,
from 78 nA at 40 us to 11.6 nA at 190 us at tt (enable bench, schematic):
with the outputs low, each capacitor hung from x to ground, and x crept up
toward vdd on the mirror diode's subthreshold current, which the feedback
device copied. A pfet on en now holds each x at vdd while en is low, so the
mirror is off. The current settles within tens of microseconds and reads
0.18 nA at tt, against 0.16 nA at the operating point with en low. At fast
and 85 C it reads 14.4 nA, of which 13 nA is the lvt feedback devices'
leakage with their gate and source at vdd and the whole supply across them.

Drift of a part trimmed once
----------------------------

With the pairs in strong inversion and a bias with K = 4, a code picked at
27 C moved the edge by +5.9% at -40 C and -4.9% at 85 C at tt, and by +6.0%
at -40 C at fast (ac bench, schematic), against the project's limit of 6%.
The resistor's temperature coefficient accounts for 2.9% of the fall from
-40 to 27 C at fast. The rest is the bias: a constant-gm cell holds gm R at
2 (1 - 1/sqrt(K)) in strong inversion and at ln K in weak inversion, and as
the mobility falls with temperature the inversion level rises and gm R slides
toward the lower value. At fast, gm R still fell 2.3% from -40 to 27 C (bias
bench). With K = 2 the two values lie closer together, and the tt swing from
-40 to 85 C fell from 11.4% to 9.8%. The smaller K halves I R, so the
reference and K arrays grew to 16 and 32 fingers and the resistor to 66.9
kOhm at code 32. The trim bench then gave a drift of 4.8, 4.6 and 5.9% at tt,
slow and fast (schematic, before the follower was redesigned), and the CI run
of the final design gives 4.82, 4.70 and 5.43% with integrator 1 extracted.
Fast is still within 0.6 points of the limit, and every kit resistor has a
positive temperature coefficient, so no resistor can take the rest.

Settling lost to the follower's DC gain
---------------------------------------

The follower grew from W=24 L=2 to W=72 L=6 to take 0.07 dB off the DC gain,
and no row held settling, so nothing stopped the change. Its gate, about
2 pF, hung on v3, whose only other load is C3's Miller node: each sample's
charge dipped v3 by about 150 mV at tt, and the ladder took a microsecond to
recover. The value held after 250 ns was 8 to 14 mV off. The follower became
an lvt W=12 L=2 with a helper sink that its own drain current turns on while
out is above its level, and project row settle then held the value after the
tenth 250 ns acquisition at 1 MS/s, from 0 V and from 0.25 V above out, to
1 mV. That run gave at most 0.10 mV (slow), and the DC gain stayed at
-0.34 dB or better. The settle rows now start from 0 V, vdd / 2 and vdd (see
"Settling from a capacitor left at vdd"). A W=6 L=2 follower settled 0.28 mV short at slow, and a helper
sink twice the size overshot and settled 0.21 mV short at slow (settle
bench, schematic).

Dummies kept by LVS
-------------------

The first extraction of integrator 1 with its dummies on the pairs'
diffusion reported seven nfet_01v8_lvt in the layout against six in the
schematic, and an extra pfet class on x. Netgen drops a dummy only when all
its terminals are on one net, and a dummy with its contacts on x and its
gate on a rail is a real device to it. The pair and mirror dummies are now
instances in ip/aaf_int1.spice.

Metal1 notch between two stubs of one net
-----------------------------------------

A mirror stub coming down and a pair stub going up landed on the same bus
0.125 um apart, which DRC flagged as an m1 spacing error. The check that
slides the mirror row only compared stubs of different nets. Any two stubs
within 0.6 um now count as a clash.

Gate contact across a narrow switch
-----------------------------------

The pfet that holds x at vdd, drawn at W=0.42 with its gate contact below
the diffusion, extracted with all four terminals on one net, and LVS saw x,
en and vdd shorted. At that width the generator's gate contact is an m1
strip across the whole device, and the diffusion stubs that ran down past it
crossed it. The gate contact is now above the diffusion, and en leaves it
upward, in m2 over the switch and down to its bus in m3.

Port buses cut short at the cell's edge
---------------------------------------

Once the x switch joined the PMOS row, the row slid to x = -5.5 um to keep
its stubs clear of the pairs' stubs, and the first dummy's x stub landed left
of the x bus, which the script started at the cell's left edge. LVS saw an
extra pfet_01v8_lvt on a net of its own. Each port bus now starts at the
leftmost of the cell's edge and its own stubs.

Tail line at a quarter of its current
-------------------------------------

To save supply current, the nbias line's PMOS copy and its diode were cut to
a quarter of the reference's W/L (one column of four series units each), at
the same current density. At code 36 the filter drew 28.7 uA instead of
31.2 uA, but the attenuation at 1 MHz fell from 31.4 to 30.5 dB at fast and
from 37.6 to 36.2 dB at tt, and the four-unit stack's body effect cut the
tails by 3% and moved the edge at tt from 238.0 to 234.0 kHz. The diode's
impedance was four times higher, and nbias, which every tail shares, carries
the pairs' common-mode signal: with 100 pF added on nbias in a trial run, the
same filter gave 35.3 dB at 1 MHz and 0.64 dB of ripple at fast. The tail
line went back to the full current. Only the follower's line (nsf) runs at a
quarter, which moved the ac figures by under 0.1 kHz and 0.01 dB and saved
0.9 uA at code 36. The figures come from the ac bench at tt, slow and fast
and an operating-point deck at code 36, through ``signoff sim`` with
integrator 1 extracted.

Settling from a capacitor left at vdd
-------------------------------------

With the converter's capacitor precharged to vdd before each acquisition,
out must sink about 2.3 pC within 250 ns. Three sinks were tried. The figures
are the settle_vdd, settle_mid and settle benches through ``signoff sim``:
integrator 1 extracted for the first, all schematics for the other two.

The kept helper, turned on by a threshold on a quarter copy of the follower's
current, leaves 1.33 mV at tt (0.29 at slow, 0.86 at fast) with four sink
units. It sinks 10 to 17 uA, so out is still 0.27 V high at 100 ns at tt, and
it lets go late, leaving out below its level. Half the threshold current
turned it on later and left 6.9 mV at slow.

The second added a fine helper, the threshold's shortfall mirrored 72 times
onto out, and a coarse PMOS pull-down from out that a trigger released. It
left 0.11 and 0.15 mV at tt and fast, but at slow the PMOS had no overdrive
with out near 0.48 V, and the fine helper's gate emptied through nanoamperes:
543 mV at 100 ns and -9.8 mV at 250 ns.

The third coupled the gate of a W 32 L 0.5 push device to out through a 1 pF
MIM capacitor and restored it to a diode's level through a small OTA. With the
restore switched off, every run made settled within 0.25 mV (from 0 V at tt
and slow, from vdd / 2 at tt, from vdd at slow and fast). With it on, the OTA's input gate sits on the
coupled node, and each acquisition moved 0.5 to 1.5 mV of charge through it;
any restore that follows the excursions also settles at an offset of about
2 n kT/q times their duty. The held value was 1.0 to 1.9 mV off in every
state and corner with a push of 1 uA at rest, and a push of 0.1 uA, which feels the offset less, ended the
transient late: 14 mV at slow. No restore that keeps its gate off the coupled
node and still defines its level was found.

The kept design is the first, with three and a half units (see below). Rows
settle_vdd and settle_mismatch stay in signoff/pending with its figures.

Tail line at half its current
-----------------------------

The nbias line's PMOS copy cut to one column of two and its diode to half the
tail unit's width, at the same current density, saved 1.0 uA: the trim bench
picked code 35 at 29.2 uA. But at fast the ripple rose from 0.89 to 0.985 dB
and the attenuation at 1 MHz fell from 31.4 to 30.3 dB (ac bench), since
nbias carries the pairs' common-mode signal through a diode of twice the
impedance. The line went back to full current. The follower's sink lost half
a unit instead: 3.9 uA at tt, 29.6 uA at code 36, and the error from vdd at
tt went from 1.33 to 1.59 mV (trim and settle benches, integrator 1
extracted). Against the clean-clone run before this pass, which also had the
follower's line at full current, the output noise rose from 69.9 to 72.5 uV
and the offset sigma from 2.53 to 2.86 mV at tt, both still inside their
rows, and out's mean level rose from 507.8 to 517.3 mV, since the follower
carries less current; the two changes were not run apart.

Microvolts read as a wrong unit
-------------------------------

``signoff sim`` reported row settle as not measured: from 0 V the held error
is 0.007 mV at tt, and the command takes a figure that small against a 1 mV
limit for one printed in the wrong unit. Each settle bench now names
settle_mv in as_printed, since the post prints it in mV.

Plots stopped by a row off its corner
-------------------------------------

``make plots`` failed after the trim bench ran at slow: ``signoff sim``
judges supply_trimmed at every corner that it runs, and a part trimmed at
slow draws 38.4 uA, while ``signoff run`` takes that row at tt alone. The
target now lets that one row miss at slow and still fails on any other trim
row that is not met. ``make supply-plots`` likewise stopped on the missed
settle_vdd row before drawing; it now draws its curves and then fails.

Reset too weak at mid-rail
--------------------------

The settle_mid bench failed at slow: the converter's reset, a transmission
gate of W 1 and W 2 at L 0.15, left the capacitor at 0.789 V instead of
0.810 V within its 640 ns, since at 1.62 V and -40 C neither device has much
overdrive at mid-rail. The reset is now W 4 and W 8. The larger switch's
charge reaches out through the open sampling switch as it opens, 10 ns before
the first acquisition, so the reference level now ends 20 ns before that
acquisition.

Comparator undone by its own kick
---------------------------------

In the first cut of aaf_tune_osc the comparator's input pair was W 2 L 1 on
bare threshold taps. At fast the oscillator stopped after its first reversal:
as the pair switched, the channel charge of the device turning off kicked the
threshold tap, whose string impedance is near 1.4 MOhm, by about 8 mV, enough
to undo the decision that had just reversed the ramp. The pair is now W 1
L 0.5, each threshold tap is held by a 0.45 pF MIM capacitor, and a
hysteresis device doubles the second stage's sink once down rises, so the
kick can no longer flip the latch back. The oscillator then ran at every
corner and at every crossing of the specification's ranges (tune_osc bench).

Latch leakage with run low
--------------------------

With run low the first cut drew 37 nA at fast: the latch's gates were
minimum length, and an off pfet_01v8 of L 0.15 leaks that much at 85 C. Every
latch, inverter and buffer gate is now L 0.5, and the cell draws 0.066,
0.052 and 0.160 nA with run low at tt, slow and fast (tune_osc bench).

Oscillator current at the top code
----------------------------------

The oscillator's current row first read the cell at code 63, the highest
code that the loop can set: 11.7 uA at tt and 18.9 uA at fast, against the
9 uA that the oscillator may draw. The bias is a constant-gm bias, so its
current rises as the square of the code's conductance, and the pair must be
the filter's unit at its full tail for its gm to track the filter's. No
corner's search goes near code 63: at fast it never sets bit 5 for long, and
where it does, at slow, the unit current is lowest. The row now reads the
tuning run itself, as the highest of the oscillator's mean currents over the
counts of the search. The code-63 figures stay in the tune_osc bench's output.

Oscillator tracking at ss and -40 C
-----------------------------------

The oscillator's period over the filter's 1 / edge was 4.932 at tt, 5.079 at
slow and 4.922 at fast at code 32, and 5.071 at ss with passives low, 1.62 V
and -40 C against 4.888 at ff with passives low, 1.98 V and -40 C (tune_osc
bench of signoff/aaf.toml and benches/crossings.toml). With the target set
from tt alone the loop landed 3.31% high at slow (tune bench). The two cold
corners share the filter's edge per unit gm within 0.25% (bias bench), so the
spread is the oscillator's. Two parts of it were measured from the ramp: the
swing beyond the taps is 7.7% of the taps' difference at ss and -40 C against
5.0% at ff and -40 C, mostly below the low threshold, and the slope at
mid-ramp against the filter's edge spreads by 2.9% over the eight conditions.
Three changes were each run at four to six of the corners and crossings, and
none was kept. Without the hysteresis device the ratio fell by 0.4% at ss and
-40 C and by 0.3% at ff and -40 C, so the spread stayed. Thresholds moved up
by four string units, to give the comparator's tail more headroom, raised it
by 0.5% at ss and -40 C. A string of half the resistance, for a faster input
reversal, moved it by at most 0.16% anywhere. The target is now
set near the middle of the spread at the codes where the loop lands (RATIO
4.995 in aaf/tune.py, from the oscillator bench's figures at codes 32 and 63).
The tune bench then gave 4.928 to 5.082 at those codes, and tuned errors of at
most 1.64% over the corners and crossings, so about 1.6% of tracking and half
a code step share the 3%. The spread itself stays 3.1%, over the tracking
budget of about 2%.

Resistor bridges off the strips' heads
--------------------------------------

The first drawing of the bias joined none of its resistor strips: signoff
extract found 55 res_high_po in the layout against 7 in the schematic once
series strips were merged. The layout script read the strip's metal with
Magic's ``select area m1`` inside the generated cell, which returned an
empty box, so every bridge lay 0.3 um from the strip's centre, over the
resistor's body, where metal meets no contact. The script now takes the
bridge's height from the strip's whole extent: the head's metal runs 2.1 um
in from each end, and the bridges sit 0.6 um in.

Latch-up taps and close stubs in the bias
-----------------------------------------

With one tap ring around every n-type row and the resistor, Magic's rules
found 37 places where n-diffusion lay more than 15 um from a p-tap (LU.2),
all in the diodes' row and the trim switches, which sat inside a ring about
95 um tall. Each row of n-type devices now has its own ring. The trim switches' two contacts
are 0.44 um apart, and stubs 0.36 um wide left 0.08 um between them (432
met1.2 places in Magic, 6 m1.2 in KLayout); at 0.26 um the stubs cleared
each other but not each other's via pads (24 and 6 places). A switch's two
stubs now step 0.3 um apart just past its diffusion.

Deep n-well junction as drawn
-----------------------------

Magic has no device for the p-well to deep n-well junction. It extracts the
follower's drawn well as a capacitor from out to vdd, 120 aF/um2 on the
p-well's area or 8.5 fF, and writes no diode. The first match left the
schematic's diode out of the comparison without a word, so the cell matched
with the diode in its schematic while every extracted run saw the capacitor
instead; a capacitor put in the diode's place then failed LVS in the
sign-off run as an ideal element that can't be drawn. The junction is now no
element of ip/aaf_sf.spice: like the wiring, it is a capacitor of the
extracted netlist alone, which every row that takes the follower's layout
simulates. The kit's diode card would give 26 fF for this well at out's
level at tt (1.28 V reverse): 15.9 fF over its 60.8 um2 and 10.4 fF along
its 36.9 um edge, so the extracted netlist leaves out 18 fF, under 1% of the
2 pF that out drives while sampling. On the schematic at tt the settle_vdd
figure was 1.59 mV with the diode, 1.60 mV with the 8.5 fF capacitor and
1.60 mV with neither (settle_vdd bench of signoff/aaf_sf.toml with
--schematic, integrator 1 schematic). The junction's leakage goes with the
diode: the enable bench at fast on the extracted follower gave an off
current of 14.70 nA, as the schematic with the diode did. Note that
``signoff extract`` reported an LVS match with the diode card, and again with
an ideal capacitor, in the schematic and nothing in the layout: it left both
out of the comparison without saying so. ``signoff run`` refused the
capacitor; whether it passes the diode was not tried.

Helper slowed by its wiring
---------------------------

The first drawing of the follower held a value 12.87 mV off at tt on its
extracted netlist, against 1.60 mV on the schematic (settle_vdd bench of
signoff/aaf_sf.toml, the rest of the filter schematic). With every wiring
capacitor of that netlist removed it gave 1.60 mV, and with only those on
compare removed 1.52 mV. Compare is where a quarter copy of the follower's
current, about a microamp, meets the threshold device, and the few
femtofarads of its devices set how soon the helper acts. The drawing ran
compare, help and drain from one end of the NMOS row to the other and
through risers left of the cell, which put 7.9 fF on compare, and laid the
help bus beside nsf for 60 um. Three changes followed, each measured on the
extracted netlist at tt. The helper's devices moved to the NMOS row's start,
under the PMOS row, and park came between nsf and help: 3.98 mV. Drain,
compare and help rose in m3 beside their own devices: 2.83 mV, where removing
the capacitors on compare (5.5 fF) gave 1.49 mV, on drain 2.37 mV and on help
2.68 mV. The NMOS diffusions now hang from one line, so that the short
devices reach the channel directly, the rings and buses sit closer, and
compare joins the copy and the turn device in m2 inside the PMOS ring: 2.7 fF
on compare and 2.03 mV, but 4.16 mV at slow, where the schematic gives
0.14 mV. At slow, removing the capacitors on compare gave 1.69 mV, on drain
1.95 mV and on help 3.18 mV. Last, the sense device moved to the PMOS row's
end nearest the follower, which shortened drain's bus but left drain at
8.5 fF, most of it where drain leaves the follower through its rings. The
figures are now 1.99 mV at tt and 3.83 mV at slow. The helper's design
("Settling from a capacitor left at vdd") has no margin for a few
femtofarads on its nodes, and the row stays open; a helper that tolerates
its wiring is a design change, not a layout one. With all five cells
extracted the filter's own settle_vdd row reads 2.14 mV at tt and 3.72 mV at
slow, against 1.56 and 0.16 mV on the schematic (.ci/run on commit 85bec8c
and ``make schematic-figures``), so the follower's wiring is what the drawn
filter adds at slow.

Tuning run hung at the Icarus shim's start
------------------------------------------

In one ``.ci/run`` on a clean clone, one of the ten mismatch samples of the
tuning run at tt stopped at the start of ngspice: after 21 minutes the
process had used 1 s of CPU, with both of its threads waiting on a futex and
nothing written to its log. The same deck had run to done in every earlier
run, and the cause inside ngspice's Icarus shim was not found. A run of
ngspice that uses no CPU over 24 polls of 5 s is now stopped. The tuning
bench starts such a run again, up to three runs, and prints the count of
stopped runs as stopped_runs; every other bench fails on the first hang
instead of waiting for signoff's time-out.

Logic path lowercased by ngspice
--------------------------------

On a clean clone in a folder whose name held upper-case letters, every
tuning run failed at once: ngspice lowercases the whole deck, including the
d_cosim model's path to the compiled logic, so Icarus could not open it, no
start ever rose and the measurements ran out of their interval. The runs
before had passed only because their folders' names happened to be lower
case. The tuning bench now copies the compiled logic into its run folder as
logic.vvp and names it there, and the bench's test runs from a folder named
with a capital.

Benches that probe the bias's devices
-------------------------------------

With the bias drawn, the bias bench and the spread bench failed on the
extracted netlist: ``signoff`` renumbers an extracted cell's devices, so
``@m.xbias.xreference1`` and the spread bench's threshold shifts of
``xtop.xbias.xreference1`` to ``xdiode_bias9`` name devices that are no
longer there. Neither bench holds a row. Both now run on the schematic
(``make bias``, ``make spread``, and ``--schematic`` for the bias bench in
``make crossings``), and the bias cell's own row, which compares the
extracted unit gm with the schematic's, reads the replica pair outside the
cell and leaves out the reference's current (command bench bias).

Wiring counted twice
--------------------

Once integrators 2 and 3 were drawn, their own configurations ran the
extracted cells together with ip/aaf_wires.spice, which still held the
estimated loads of C2 and C3 (245 and 331 fF between the plates, 45 and
66 fF from the bottom plate to the substrate). The layouts carry that wiring
themselves, so it was counted twice, and the excess-phase rows read 0.79 to
1.47 degrees for integrator 2 and 0.46 to 0.95 for integrator 3 in the
clean-clone run of commit b4748dd. With those four loads removed, so that
ip/aaf_wires.spice holds only the wires between the cells, the rows read
0.42 to 1.06 and 0.12 to 0.57 degrees (.ci/run on commit 85bec8c).

Tuning factor on the schematic filter
-------------------------------------

With all five cells drawn, the tuning rows run on the schematic filter
(``make schematic-figures``) left the tuned edge 3.76, 6.14 and 4.71% from
250 kHz at tt, slow and fast, against 1.12, 1.66 and 1.79% with the cells
extracted (.ci/run on commit 85bec8c). The tuning oscillator is still a
schematic, so its replica of C1 has none of the 4.5% of wiring that the
drawn integrator 1 adds to C1; the factor 4.995 in the target was set
against the drawn filter, where the oscillator's period over the filter's
1 / edge is 4.92 to 5.08, and on the schematic filter that ratio is 5.17 to
5.30. The factor stays, since the drawn filter is the one that would be
built; it has to be set again once the oscillator is drawn (review row I6).
