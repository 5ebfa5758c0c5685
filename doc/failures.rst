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
follower's gain fell from 0.988 to 0.958. The cause was not found. The
diode was taken out of the schematic, and its junction capacitance is
carried in the estimated load cwout of aaf_top until the follower is
extracted.

Follower gain
-------------

With L=1 the follower's output conductance took its gain to 0.988
(-0.1 dB). L=2 at W=24 keeps the gm for the 5 MHz pole and halves the loss.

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
