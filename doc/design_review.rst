Design review
=============

The architecture was reviewed before any design work by readers who had only
the specification and the plan. Each finding below was shown with a failing
case, and the plan was fixed before the circuits were drawn up. Rows R1 to R8
come from that review. Rows S1 and S2 come from a second reading of the plan,
made without simulation, and were checked here against the circuit. Rows D1
to D6 come from a review of the revised plan against the first cut's
netlists and figures.

Rows E1 to E8 come from a reading of the built filter against its use, and
rows F1 to F5 from a review of the plan for the converter's side and the
tuning loop. Rows G1 to G5 come from running the landed filter as a converter
uses it, and rows H1 to H3 from a reading of the second pass's plan and its
tuning loop. Rows I1 to I4 come from drawing integrators 2 and 3, the bias
and the follower, rows I5 to I7 from running the filter on all five
extracted cells, and row I8 from reading the documents against the
delivered top level; *run3* in them is ``.ci/run`` on a clean clone of commit
85bec8c, which runs each drawn cell's own configuration and the filter's
with all five cells extracted.

Figures in rows R1 to D6 come from the runs named in them on the design
before the converter's side was built (five trim bits at code 16, pairs in
moderate inversion, the large follower) and describe that design. Figures in
rows E1 to H1 come from ``.ci/run`` on a clean clone of commit ead3beb on
2026-12-24 (*run*), which runs ``signoff run`` on both configurations with
integrator 1 as its extracted layout and trim code 32, or from ``signoff sim
signoff/aaf.toml BENCH --corner C`` on the same netlist where the row says
so. In rows F2, F3, H2 and H3 and in the tuning parts of G4 and H1, *run* is
``.ci/run`` on a clean clone of commit ab4a0c8, which holds the tuning loop
and signoff/aaf_tune.toml and gave the same figures for every row that both runs
hold. Where rows R1 to H3 cite doc/crossings.rst, they mean the crossings
record as it stood when the row was written, at commit ab4a0c8 or earlier;
doc/crossings.rst now holds the record of commit 85bec8c, taken with all
five cells extracted.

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
       Run at tt: unity gain at 294.0 kHz, excess phase -0.37 degrees.
   * - R2
     - The bias resistor set the pairs at half the intended gm, which puts
       the edge near 118 kHz and out of reach of the trim.
     - blocker
     - A unit is half a pair device. M1 is an array of the pair's finger
       at a finger's W/L (three by three), M2 four such arrays, and each
       pair device (two fingers) runs at 2 Iu, so gm of M1 equals the unit
       g. R comes from simulation.
     - Exists. ``make bias`` at tt: pair device gm 14.54 uS, so g =
       7.27 uS, with R = 123.5 kOhm at code 16 and Iu = 0.80 uA. The ac
       bench puts the edge at 238.2 kHz at tt.
   * - R3
     - High passives at 85 C and low passives at -40 C take the edge to
       0.762 and 1.358 times its typical value, a spread that no centre
       fits into the window.
     - major
     - None in the circuit. The crossings are run outside CI and written
       down as out of reach before trim, and the trim bench brings each
       back.
     - Exists (doc/crossings.rst, ``make crossings``). Code 16: 180.8 and
       182.9 kHz with high passives at 85 C, 322.7 and 328.1 kHz with low
       passives at -40 C. The trim bench picks codes 28, 28, 3 and 2 there,
       all within 1.1% of 250 kHz.
   * - R4
     - Excess phase moves the edge by about 6% a degree, so a centre set
       without it uses up the corner margin.
     - major
     - The edge is centred from the ac bench at tt with integrator 1
       extracted. The mirror is two fingers of W=15 L=6, wide enough that
       Cy against the diode's gm lags little, and the signed excess phase
       is printed.
     - Exists in part. Run: excess phase -0.37, -0.16 and -0.63 degrees at
       tt, slow and fast, a spread of 0.47 degrees against the 0.25 that
       the plan aims at, so that aim is not met. The edge sits 5.9% above
       187.5 kHz at slow and 5.7% below 312.5 kHz at fast. The model bench,
       which fits each integrator's gm, capacitance and pole at the
       corner, puts the edge within 0.44% of the transistors at every
       corner (row model_agreement).
   * - R5
     - Threshold mismatch between M1 and M2 moves every gm together, about
       2.6% sigma of the edge with small devices, and no CI run sees it.
     - major
     - M1 is 84 um2 and M2 338 um2 of gate, the PMOS copies 320 um2 each
       and the nbias diode 360 um2, all built so that no ratio changes
       (rows D3 and D4). The spread bench gives each shared device's share
       of the edge's sigma at tt.
     - Exists. Project row edge_mismatch: 30 samples at slow and fast, run:
       193.7 to 204.6 kHz and 291.2 to 299.9 kHz. Sigma at tt 0.90%
       (30 samples), against 2.3% for the first cut.
   * - R6
     - The offset budget left out the bias's effect on the follower and
       under-sized the follower.
     - major
     - Follower of 432 um2, mirror devices of 180 um2, large bias
       devices. The offset bench prints v3 - in and v3 - out beside the
       output.
     - Exists. Run at tt, 30 samples: output sigma 2.93 mV against the
       limit of 5 mV, of which out - v3 gives 0.73 mV.
   * - R7
     - The standard PMOS mirror left node X without headroom at ss and
       -40 C, and the pair's Vgs was underestimated.
     - major
     - Mirror in pfet_01v8_lvt, VCM 1.0 V at every corner. The ac bench
       prints the tail margin (tail drain above the tail's vdsat) and the
       X margin (x - tail - vdsat of the pair), and the project's row
       tail_headroom holds the first to 50 mV.
     - Exists. Run: tail margin 246, 253 and 222 mV and X margin 745, 460
       and 1007 mV at tt, slow and fast. THD at 80 mVpp at most 0.123%.
       Project row thd_range at 134 mVpp: 0.14, 0.21 and 0.11%.
   * - R8
     - A configuration of kind analog cannot include the locked limits of
       kind models, so the extracted excess-phase row would have been an
       unlocked copy.
     - major
     - Once drawn, aaf_int1 gets its layout key in signoff/aaf.toml, and
       its analog configuration its own locked limits.
     - Exists. ``signoff run signoff/aaf_int1.toml``: SIGNOFF PASS (no DRC
       error, LVS match, excess phase 0.37, 0.16 and 0.63 degrees). The
       excess deck of signoff/aaf.toml simulates the extracted netlist, the
       circuit fault (a pair's antiphase drain on x in schematic and layout)
       fails its excess-phase row, and the layout fault fails LVS.
   * - S1
     - The start-up row passes with the bias at half its gm or less,
       because the gain of a 20 kHz tone hardly depends on gm.
     - major
     - The startup bench also compares the supply current over 50 to
       150 us with its operating point, in the project's row
       startup_bias (at most 3%).
     - Exists. Run: at most 0.005% over the three corners.
   * - S2
     - No bench held en low or raised it with the supply already up, so a
       start-up that only the supply ramp kicks, or current left flowing
       with en low, would pass.
     - major
     - The enable bench ramps the supply with en low and raises en at
       60 us. Project rows: enable_off (at most 100 nA with en low),
       enable_on (supply current within 3% of its operating point) and
       enable_gain (the 20 kHz tone within 0.5 dB).
     - Exists. Run: 1.5 to 5.2 nA with en low, and at most 0.005% from
       the operating point once enabled.
   * - D1
     - The trim range was sized for an edge that follows 1/R. The edge goes
       as about R^-0.84, so a fixed part of 0.67 R with steps of 0.022 R
       trims the 332 kHz crossing only to 258 kHz, 3.25% off.
     - major
     - Five bits, a fixed part of 0.61 R and steps of 0.026 R (R at code
       16). A sweep of the codes at tt gives 175 kHz at code 0 and 371 kHz
       at code 31, 0.74 to 1.56 times the code-16 edge, which covers the
       crossings' 0.76 and 1.39.
     - Exists. Project row trim_error at every corner at -40 and 85 C, run:
       at most 0.69%. At the crossings (doc/crossings.rst) at most 1.04%.
   * - D2
     - The trimmed state left the tails in triode: code 31 doubles the
       tail at (ss, passives high, 1.62 V, 85 C) while tail_headroom is
       taken at code 16 alone.
     - major
     - The tail unit is W=10 L=4 (W/L 2.5, five times the first cut's),
       and the pair device's W/L is 1/3 instead of 1/4, because the pair's
       overdrive, not the tail, took the headroom (doc/failures.rst, "Tail
       in triode when trimmed hot"). The trim bench prints the tail margin
       and supply current at its code.
     - Exists. Project row trim_headroom at every corner at -40 and 85 C,
       run: at least 130 mV (slow, 85 C, code 28, 40.9 uA).
   * - D3
     - A larger nbias or nsf diode of another size than the tail unit
       changes the mirror ratio, and a PMOS copy grown alone carries 0.94
       to 0.95 of its diode's current.
     - major
     - The nbias diode is three by three of the tail unit and the nsf diode
       three by three of the sink unit, and the four PMOS devices are the
       same two-by-two array. ip/aaf_bias.py builds each diode from the
       unit that its copies use.
     - Exists. ``make bias``: tail current over Iu 3.86, 3.76 and 3.96 at
       tt, slow and fast (0.96, 0.94 and 0.99 of four). Row edge_mismatch
       as for R5.
   * - D4
     - Fingers of another size than the schematic's, and a MIM side over
       30 um, move the edge by model rather than by parasitics.
     - minor
     - The schematic uses the layout's fingers (pairs W=1.25 L=7.5, tails
       W=10 L=4, mirror W=15 L=6), the bias arrays use the pair's finger,
       and C1 is five MIM units of 27 um.
     - Exists. LVS of aaf_int1 matches with sizes within 1%. Run at tt:
       edge 240.7 kHz on the schematic and 238.2 kHz with integrator 1
       extracted, of which most comes from 331 fF between v1 and cx around
       the MIM units. Integrators 2 and 3 carry the same share as an
       estimated load.
   * - D5
     - A model with the tanh alone cannot carry the linearity record, and
       the tanh cannot be fitted in the opened integrator.
     - major
     - The tanh is fitted from a DC sweep with the output held by a
       source, the model has an output-range limit, and a project row holds
       its THD within a factor of 1.5 of the transistor thd bench. The tanh
       with a static output current still gave too little THD
       (doc/failures.rst, "Model THD short of the transistors'"), so the
       model's capacitance also follows the output level, fitted from the
       opened benches at five levels.
     - Exists. Model bench (``signoff sim signoff/aaf.toml model --corner
       tt,slow,fast``), run: THD at 80 mVpp on the model over the
       transistors' 1.09, 0.99 and 1.32 at tt, slow and fast (project
       row model_thd), edge within 0.44% of the transistors (row
       model_agreement). At the model's 1%-THD input the transistors give
       1.10, 0.93 and 1.04% THD, once the model also carries the current
       that the falling tails pass through x (doc/failures.rst, "Model
       optimistic at large signal").
   * - D6
     - The output's settling into the converter's switched 2 pF was put at
       -0.2 mV at tt and -0.8 mV at slow after 250 ns. The settle bench,
       with the capacitor reset to 0 V and a transmission gate, gives
       +7.95, +14.23 and +2.64 mV at tt, slow and fast after 250 ns, and
       -2.17, -3.13 and -1.46 mV after 1 us. The follower's gate
       capacitance (2.0 pF at tt) lies between v3 and out, so the charge
       that the empty capacitor takes from out kicks v3 down by 244 mV, and
       the ladder recovers at its own poles.
     - major
     - None yet. The datasheet gives the error against acquisition time.
       A remedy (a follower whose gate does not carry out's step back to
       v3, or a precharged sampling capacitor) changes the architecture and
       needs its own review.
     - Closed by E1: the follower was redesigned, and row settle holds
       it at every corner.

   * - E1
     - The output no longer settled into the converter's switched
       capacitor: the follower, grown to W=72 L=6 for DC gain, hung about
       2 pF of gate on v3, and each sample's kick left 8 to 14 mV after
       250 ns.
     - blocker
     - An lvt follower of W=12 L=2 with a helper sink, and project row
       settle in a 1 MS/s sequence (doc/failures.rst, "Settling lost to
       the follower's DC gain").
     - Exists. Row settle, run: 0.007, 0.051 and 0.028 mV at tt, slow
       and fast after the tenth 250 ns acquisition from 0 V; the other
       precharge states are G1's.
   * - E2
     - The trim rows picked the code anew at -40 and 85 C, which hid the
       drift of a part trimmed once.
     - major
     - The trim bench picks the code at 27 C, judges trim_error and
       trim_headroom there, and prints the edge at -40 and 85 C at that
       code as trim_drift.
     - Exists. Rows trim_error, trim_headroom and trim_drift, run: error at
       most 0.59%, least headroom 77 mV (slow, 85 C), drift 4.80, 4.71 and
       5.41% at tt, slow and fast.
   * - E3
     - The pairs ran in moderate inversion (gm/Id 9.4 per volt at tt).
     - major
     - Finger length 9.5 um, tail unit W=15 L=4, resistor re-centred
       (doc/failures.rst, "Pairs in moderate inversion").
     - Exists. Bias bench (``make bias`` and ``signoff sim
       signoff/aaf.toml bias --corner tt,slow,fast``): gm/Id 7.5, 11.0 and
       5.4 at tt, slow and fast. Row supply_current, run: 26.9 uA.
   * - E4
     - With en low the off current was read from a charging transient and
       the outputs floated toward vdd.
     - minor
     - en low parks each integrator's output and out at vss and each x at
       vdd; the off current is taken once settled, and the wake-up time is
       printed (doc/failures.rst, "Off current read while the nodes still
       charged").
     - Exists. Row enable_off, run: 0.19, 0.12 and 14.7 nA at tt, slow and
       fast, within 10% of the reading 50 us earlier. Wake-up 17, 23 and
       16 us, and 16, 19 and 15 us after a 2 us en-low pulse.
   * - E5
     - Integrator 1's dummies were separate islands, its pairs four-finger
       devices with the in-phase fingers at the diffusion's ends, and its
       mirror row ended in diodes.
     - major
     - Each pair D A B B A D on one diffusion, each tail D T T T T D, and
       the mirror's twelve fingers between two dummies on one diffusion.
     - Exists. ``signoff run signoff/aaf_int1.toml``, run: no DRC error,
       LVS match, excess phase 0.61, 0.32 and 1.21 degrees. The matching
       in silicon is not simulated: the kit's models carry no stress or
       well-proximity terms.
   * - E6
     - The crossing analysis was mis-rounded and its miss not listed.
     - minor
     - Corrected: the passives' process spread is 1.673 against the
       window's 1.667. The miss at code 32 is in signoff/pending as
       crossing_edge.
     - Exists. Ac bench of benches/crossings.toml, extracted: 179.8 and
       182.3 kHz with high passives at 85 C, 321.0 and 327.0 kHz with low
       passives at -40 C. ``.ci/run`` prints signoff/pending.
   * - E7
     - Documents and tests claimed more than their runs.
     - minor
     - Figures name their runs; the test that called no product code is
       replaced; the records' figures and crossing() have known-answer
       tests; piped make targets run under bash with pipefail.
     - Exists. pytest (285 tests in the run). The long records and the
       crossings record were taken again on this design (G3).
   * - E8
     - A follower of class A could not sink a sampling capacitor that
       holds a level above out.
     - major
     - A helper sink that the follower's own current turns on only while
       out is above its level, and settle rows from every precharge state.
     - Open as G1: from vdd / 2 it holds (row settle_mid), from vdd it
       does not at tt (row settle_vdd).
   * - F1
     - A pull-down on out alone turns the follower fully on while v3
       drifts high.
     - blocker
     - v1 to v3 are parked at vss, so the follower's gate is low, and out
       has a switch sized for leakage.
     - Exists. Row enable_off, run, as for E4. out reads under 2 uV with
       en low.
   * - F2
     - The tuning search leaves a whole step of error, and a 12-bit target
       cannot span 8 to 50 MHz.
     - major
     - A last count at the found code plus one keeps the nearer of the
       two, six trim bits, a 14-bit target with a saturating counter, and
       a search of six or seven counts of eight periods.
     - Exists. Row tune_failures, run: 0 failures over every code's
       target at 8 and 50 MHz, with its planted fault caught. Row
       tuned_error, run: 1.49, 1.64 and 1.49% at tt, slow and fast, and
       1.49 and 1.15% at the two crossings of signoff/aaf_tune.toml, each
       within half a code step of the trim search's code. A search takes
       1.11 to 1.29 ms at 8 MHz (tune bench).
   * - F3
     - The replica's period would depend on the clock and the comparator.
     - major
     - The reversal closes inside aaf_tune_osc: one comparator, a latch,
       and switches at the pair's inputs and the threshold tap. The logic
       only counts. The half period is 10.4 us at tt, and the comparator
       runs on a quarter unit a stage.
     - Exists, with its aims missed and written down. The comparator's
       delay is 123, 161 and 137 ns at tt, slow and fast and up to 236 ns
       at ff with high passives and 85 C, a change of 0.8% of a half
       period against the aim of 0.5%. The period over the filter's
       1 / edge at the tuned code spreads from 4.928 to 5.082 over the
       corners and crossings, 3.1% against a tracking budget of about 2%
       (doc/failures.rst, "Oscillator tracking at ss and -40 C"). The
       target is set in the middle of that spread, and tuned_error holds
       with at most 1.64%.
   * - F4
     - With five trim bits, a part trimmed at 27 C drifted 6.1% at slow
       and 85 C.
     - major
     - Six trim bits, strong inversion, and K = 2 in the bias, whose gm R
       moves less with the inversion level (doc/failures.rst, "Drift of a
       part trimmed once").
     - Exists. Row trim_drift, run: 4.80, 4.71 and 5.41%. The aim of 3% is
       not met and needs the tuning loop.
   * - F5
     - A flipped voltage follower or a cascade ending in a PMOS cannot
       recharge an empty sampling capacitor in 250 ns.
     - major
     - The output stays a plain NMOS source follower with a small gate.
     - Exists. Row settle as for E1, and row dc_gain, run: -0.31, -0.34
       and -0.30 dB.

   * - G1
     - The output did not settle from a capacitor that holds a level near
       vdd: in the 1 MS/s sequence the held value was 1.63 mV low at tt and
       4.15 mV at slow, and the settle row tested only 0 V and 0.25 V above
       out.
     - major
     - One deck and one project row a precharge level (settle from 0 V,
       settle_mid from vdd / 2, settle_vdd from vdd) and settle_mismatch
       at slow over 10 samples. Three sinks were tried (doc/failures.rst,
       "Settling from a capacitor left at vdd"); the helper sink stays,
       and settle_vdd and settle_mismatch stay open in signoff/pending.
     - Open. Rows settle and settle_mid, run: at most 0.051 and 0.166 mV
       at every corner. Row settle_vdd, run: 1.594, 0.022 and 0.131 mV at
       tt, slow and fast, missed at tt. Row settle_mismatch, run: 0.19 to
       5.73 mV, 9 of 10 samples missed. Own sequences: the vdd case at
       2 MS/s (``signoff sim`` of settle_vdd_2msps) gives 1.94, 0.39 and
       0.42 mV, and the three benches at the five crossings
       (doc/crossings.rst) give at most 0.26 mV from 0 V and vdd / 2 and
       up to 1.96 mV from vdd.
   * - G2
     - A part trimmed to 250 kHz drew more than 30 uA at the typical
       corner: 31.2 uA at code 36.
     - major
     - The follower's line at a quarter of the reference's current, and
       the follower's sink cut from four units to three and a half; the
       tail line at half its current was tried and went back, since it
       cost ripple and attenuation at fast (doc/failures.rst, "Tail line at
       a quarter of its current" and "Tail line at half its current").
       Project row supply_trimmed.
     - Exists. Row supply_trimmed, run: 29.6 uA at code 36 at tt. Row
       supply_current at code 32: 26.9 uA. The pairs' bias was not
       touched.
   * - G3
     - The long records and the crossings record described the five-bit
       design, and the README's figures named an earlier run.
     - minor
     - ``make records`` and ``make crossings`` run on this design, and the
       figures in the README, the datasheet and this table name the run
       of commit ead3beb.
     - Exists. doc/records.rst (written by doc/records.py) and
       doc/crossings.rst, both at code 32 with six trim bits.
   * - G4
     - The untrimmed edge leaves the window where the passives' spread and
       the temperature add.
     - major, listed
     - No untrimmed fix exists with these passives; the tuning loop
       carries it.
     - Exists. At code 32 the crossings record gives 179.8, 182.3, 321.0
       and 327.0 kHz. Row tuned_error at the two crossings of
       signoff/aaf_tune.toml, run: 1.49 and 1.15%, and the tune bench at
       the other three crossings 0.99, 1.15 and 0.81% (doc/crossings.rst).
   * - G5
     - Supply ripple above 100 kHz reaches the output whole.
     - major for a microcontroller's supply; no row in the specification
     - No fix in this pass. The datasheet's supply-rejection section gives
       the gain from vdd to out at 1 kHz, 100 kHz and 1 MHz and its peak
       at every corner, and what the supply must meet.
     - Exists. psrr bench through ``make supply-plots``: -30.5, -29.7 and
       -30.8 dB at 1 kHz; -2.03, -0.56 and -3.70 dB at 100 kHz; -0.52,
       -0.57 and -0.59 dB at 1 MHz; a peak of +5.01, +4.97 and +5.03 dB
       at tt, slow and fast.
   * - H1
     - The settle rows in one deck cost most of CI.
     - blocker for the plan's CI
     - One deck a precharge level, run side by side, and settle_mismatch
       a deck of the vdd case alone.
     - Exists. ``.ci/run`` on a clean clone took 6 min 53 s on 8 cores
       with the three settle rows and settle_mismatch, against 7 min 23 s
       for the earlier run, whose one settle deck held two precharge
       levels. The tuning run keeps the clock inside the logic's d_cosim
       wrapper. In *run* the tune bench took 26,449 timepoints and 179 s of
       CPU for 1.14 ms of tuning at tt at 8 MHz, and 157 to 179 s over the
       three corners; at 50 MHz at tt it took 26,299 timepoints and 153 s
       (``make tune-50mhz``).

   * - H2
     - The oscillator's 5 uA cannot hold with the filter's own unit.
     - major
     - A full unit pair at the filter's tail. The oscillator's row reads
       the tuning run: the highest mean current over a count of a search,
       at most 9 uA, and under 10 nA with run low. The supply current
       while tuning is in the datasheet.
     - Exists. Row tune_osc_current, run: 6.86, 5.39 and 6.97 uA at tt,
       slow and fast, 8.46 and 4.61 uA at the crossings of
       signoff/aaf_tune.toml. Row tune_osc_off, run: 0.066, 0.052 and
       0.160 nA. At code 63, which no search reaches, the cell draws
       11.7, 6.9 and 18.9 uA (tune_osc bench; doc/failures.rst,
       "Oscillator current at the top code").
   * - H3
     - The replica's ramp does not fit the output range at 1.62 V.
     - major
     - C_r is C1 itself, five MIM units, with dV_in two string units of
       72 (45 to 55 mV over the supply) and the thresholds twenty apart
       (450 to 550 mV), inside the 0.58 V of linear range at ss, 1.62 V
       and 85 C, for a 10.4 us half period at tt.
     - Exists. tune_osc bench: ramp swing 475 to 581 mV and droop 6.5 to
       8.1% over the corners and crossings, a change of 1.6 points that
       the tuned rows carry. Row tuned_error_mismatch, run: 0.32 to
       1.95% over ten samples at tt.

   * - I1
     - LVS does not compare resistor bodies, so a bias drawn with strips of
       the wrong length matches its schematic.
     - major
     - The bias's own row compares the unit gm of the extracted bias with
       the schematic's at every corner, and a planted fault draws the
       strips 2.45 um long instead of 2.55 um.
     - Exists. Row bias_gm_extracted in signoff/aaf_bias.toml, *run3*:
       at most 0.001% at tt, slow and fast; the planted fault is caught.
   * - I2
     - The drawn follower's helper nodes carry a few femtofarads of wiring,
       which slows the helper: settle_vdd on the extracted follower missed
       by 12.87 mV at tt in its first drawing.
     - major
     - The helper's devices sit under the PMOS row with local risers, and
       the sense device next to the follower (doc/failures.rst, "Helper
       slowed by its wiring"). A helper that tolerates its wiring is a
       design change not yet made.
     - Open. Row settle_vdd of signoff/aaf_sf.toml, *run3*: 1.93, 3.85
       and 0.05 mV at tt, slow and fast, listed as aaf_sf:spec:settle_vdd in
       signoff/pending. With all five cells extracted the filter's
       settle_vdd row reads 2.14, 3.72 and 0.13 mV, against 1.56, 0.16 and
       0.15 mV on the schematic.
   * - I3
     - The follower's p-well junction is the kit's diode card in the
       schematic but a capacitor in Magic's extraction, so LVS and the
       simulated netlists disagree.
     - minor
     - The schematic drops the junction and the extracted capacitor
       (8.5 fF from out to vdd) stands alone; the kit's card would add
       about 18 fF more at tt, under 1% of the 2 pF load.
     - Exists. LVS match in signoff/aaf_sf.toml, *run3*; settle_vdd on
       the schematic reads 1.59 mV with the diode and 1.60 mV with the
       capacitor (settle_vdd bench at tt).
   * - I4
     - Magic exits 0 when a layout script fails, so ``make layout`` could
       leave an old GDS in place and sign it off.
     - major
     - ``make layout`` removes each GDS before its script runs and fails
       when the script does not write it again.
     - Exists. ``make layout`` in *run3*.
   * - I5
     - An extracted cell's devices are renumbered by ``signoff``, so a
       bench that probes or shifts a device inside the bias fails on the
       drawn filter.
     - minor
     - The bias and spread benches run on the schematic (``make bias``,
       ``make spread``), and the bias's own row reads the replica pair
       outside the cell (doc/failures.rst, "Benches that probe the bias's
       devices").
     - Exists. ``make spread``: 0.84% of edge spread at tt on the
       schematic, 0.50% from the reference and 0.43% from the mirror.
   * - I6
     - The tuning oscillator is a schematic, so its replica of C1 lacks
       the 4.5% of wiring that the drawn integrator 1 carries, and the
       factor in the tuning target holds for one netlist only.
     - major
     - The factor 4.995 is set against the filter with all five cells
       extracted, the netlist that would be built; the README says that it
       moves when the oscillator is drawn.
     - Exists. Row tuned_error, *run3*: 1.12, 1.66 and 1.79% at tt, slow
       and fast; on the schematic filter the same loop lands 3.76, 6.14 and
       4.71% off (``make schematic-figures``).
   * - I7
     - With the cells drawn the edge at code 32 falls by 4.7%, so the trim
       search picks a higher code and the supply current at the trimmed
       code rises toward the specification's 30 uA.
     - major
     - The resistor is re-centred once on the extracted netlist (66.55
       kOhm), leaving the slow and fast edges 4.64 and 4.62% inside the
       window; the trimmed code's current is a row of its own.
     - Exists, with little margin. Row supply_trimmed, *run3*: 29.94 uA at
       code 36 at tt, against 27.17 uA at code 32 on the schematic; each
       code adds about 0.7 uA, and the row is not run under mismatch.
   * - I8
     - Documents listed tuning pins absent from aaf_top, dropped the edge
       miss at code 32, and had trim and tuning restore more than the edge.
     - minor
     - Corrected in the documents and signoff/pending.
     - Read against ip/aaf_top.spice; no bench compares ports.

The reviewers also found sound, and nothing here has contradicted: the
signal-flow graph and its unity DC gain, the absence of a right-half-plane
zero, the stability of each Miller loop (run: phase margins of at least
95 degrees), the 1 MHz attenuation (run: at least 32.9 dB) and the CPU time
of CI (``.ci/run`` on a clean clone of commit 8aa1287 took 13 min 9 s
on 8 cores).
