Design review
=============

The architecture was reviewed before any design work by readers who had only
the specification and the plan. Each finding below was shown with a failing
case, and the plan was fixed before the circuits were drawn up. Rows R1 to R8
come from that review. Rows S1 and S2 come from a second reading of the plan,
made without simulation, and were checked here against the circuit.

Figures marked *run* come from ``signoff run signoff/aaf.toml`` or from
``signoff sim signoff/aaf.toml BENCH --corner tt`` on the schematic, with trim
code 8. Nothing in this table comes from an extracted layout or the model yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it, and its state
   * - R1
     - The excess-phase bench read an integrator whose feedback gates were
       wired to its own output inside the cell. That damped integrator
       2g/(jwC + g) reads 30 degrees on an ideal circuit against a limit
       of 2.
     - blocker
     - Every pair gate, x and cx are ports of their integrator, and
       aaf_top joins fb to the output. The excess bench holds fb and v2 at
       VCM, drives in through 10 kOhm, sets the DC of in with a servo whose
       pole is at 0.16 mHz, and loads v1 with integrator 2, replicas of the
       three feedback gates and the wire loads of aaf_top.
     - Exists. pytest reads 30 degrees on 2g/(jwC + g) and 0 on 2g/(jwC).
       Run at tt: unity gain at 295.2 kHz, excess phase -0.07 degrees.
   * - R2
     - The bias resistor set the pairs at half the intended gm, which puts
       the edge near 118 kHz and out of reach of the trim.
     - blocker
     - A unit is half a pair device. M1 is four units in one device
       (W=2.5 L=20), M2 four such devices, and each pair device runs at
       2 Iu, so gm of M1 equals the unit g. R comes from simulation.
     - Exists. ``make bias`` at tt: pair device gm 13.97 uS, so g =
       6.99 uS, with R = 124.6 kOhm at code 8 and Iu = 0.90 uA. The ac
       bench puts the edge at 237.5 kHz at tt.
   * - R3
     - High passives at 85 C and low passives at -40 C take the edge to
       0.762 and 1.358 times its typical value, a spread that no centre
       fits into the window.
     - major
     - None in the circuit. Both crossings are to be run outside CI,
       listed as out of reach before trim, and shown back inside the
       window with trim codes 12 and 3.
     - Not run yet (pending row ``crossings``).
   * - R4
     - Excess phase moves the edge by about 6% a degree, so a centre set
       without it uses up the corner margin.
     - major
     - The edge is centred from the transistor-level ac bench at tt. The
       mirror was widened (W=20 L=4) so that Cy against the diode's gm
       lags less, and the signed excess phase is printed.
     - Exists in part. Run: excess phase -0.07, +0.09 and -0.49 degrees at
       tt, slow and fast, a spread of 0.57 degrees against the 0.25 that
       the plan aims at. The comparison with 1.5963 g / (2 pi C1) from
       block fits waits on the model bench (pending row ``model``).
   * - R5
     - Threshold mismatch between M1 and M2 moves every gm together, about
       2.6% sigma of the edge with small devices, and no CI run sees it.
     - major
     - M1 is 50 um2 and M2 200 um2 of gate.
     - Not run yet: the make target with 30 samples of the ac bench at slow
       and fast is pending (row ``edge_mismatch``).
   * - R6
     - The offset budget left out the bias's effect on the follower and
       under-sized the follower.
     - major
     - Follower of 48 um2, mirror devices of 80 um2, large bias devices.
       The offset bench prints v3 - in and v3 - out beside the output.
     - Exists. Run at tt, 30 samples: output sigma 3.46 mV against the
       limit of 5 mV.
   * - R7
     - The standard PMOS mirror left node X without headroom at ss and
       -40 C, and the pair's Vgs was underestimated.
     - major
     - Mirror in pfet_01v8_lvt, VCM 1.0 V at every corner. The ac bench
       prints the tail margin (tail drain above the tail's vdsat) and the
       X margin (x - tail - vdsat of the pair), and the project's row
       tail_headroom holds the first to 50 mV.
     - Exists. Run: tail margin 157, 202 and 88 mV and X margin 740, 461
       and 996 mV at tt, slow and fast. THD at slow 0.10%. The THD run at
       134 mVpp is not made yet.
   * - R8
     - A configuration of kind analog cannot include the locked limits of
       kind models, so the extracted excess-phase row would have been an
       unlocked copy.
     - major
     - Once drawn, aaf_int1 gets its layout key in signoff/aaf.toml, and
       its analog configuration its own locked limits.
     - Not built yet (pending rows ``int1_layout`` and ``layout_fault``).
   * - S1
     - The start-up row passes with the bias at half its gm or less,
       because the gain of a 20 kHz tone hardly depends on gm.
     - major
     - The startup bench also compares the supply current over 50 to
       150 us with its operating point, in the project's row
       startup_bias (at most 3%).
     - Exists. Run: at most 0.05% over the three corners.
   * - S2
     - No bench held en low or raised it with the supply already up, so a
       start-up that only the supply ramp kicks, or current left flowing
       with en low, would pass.
     - major
     - The enable bench ramps the supply with en low and raises en at
       60 us. Project rows: enable_off (at most 100 nA with en low),
       enable_on (supply current within 3% of its operating point) and
       enable_gain (the 20 kHz tone within 0.5 dB).
     - Exists. Run: 3.3 to 4.4 nA with en low, and at most 0.05% from
       the operating point once enabled.

The reviewers also found sound, and nothing here has contradicted: the
signal-flow graph and its unity DC gain, the absence of a right-half-plane
zero, the stability of each Miller loop (run: phase margins of at least
111 degrees), the 1 MHz attenuation (run: at least 36.3 dB) and the CPU time
of CI (a whole run takes under a minute on 8 cores).
