gable-leap anti-alias filter
============================

gable-leap is a third-order lowpass filter for SKY130 with a 0.5 dB Chebyshev
response and a 250 kHz ripple-band edge. It sits between a signal source of
10 kOhm and the 2 pF sampling capacitor of a microcontroller's SAR converter,
and draws less than the specification's 30 uA from 1.8 V at the typical
corner.

Description
-----------

The filter is a leapfrog ladder of three gm-C integrators followed by an NMOS
source follower. Each integrator is a two-input Miller integrator: an NMOS
pair's in-phase drain feeds a node x held by a PMOS diode, and its antiphase
drain feeds the output, where a matched PMOS device mirrors x. With the two
currents equal (k = 1), x is a virtual ground and the right-half-plane zero of
the OTA-Miller integrator cancels, so the output stage needs no large
transconductance. A constant-gm bias on a high-resistance polysilicon resistor
sets the unit transconductance g, so the edge follows 1/(R C), and six trim
bits set R.

::

   source --10 kOhm-- in --> [ int1: 2g (in - v1) + g (v1 - v2), C1 7.3 pF ] --> v1
                        v1 --> [ int2: g (v1 - v3), C2 5 pF ] ------------------> v2
                        v2 --> [ int3: g (v2 - v3), C3 7.3 pF ] ----------------> v3 --> [ follower ] --> out, 2 pF
   en, trim[5:0] --> [ aaf_bias: constant-gm bias, start-up ] --> nbias (integrator tails), nsf (follower sink), park

Each box gives the current into its capacitor, so the DC gain from in to v3
is one and the output sits one follower gate-source voltage below the input's
level.

Every leaf cell of the filter is drawn by a Magic script and checked on its
own, with capacitance-only extraction and one row on that block alone. The
filter's characteristics below are taken with all five cells as their
extracted layouts and with the estimated loads of the wires between the
cells; the tuning oscillator is a schematic. Antenna and density rules are not run on
the cells: they are leaf cells with no route to a pad, and density fill
belongs to the top level, which is not drawn.

========== ========== ========== ================ ============
Cell       DRC        LVS        Wiring (fF)      Area (um2)
========== ========== ========== ================ ============
aaf_int1   0 errors   match      1,013            17,610
aaf_int2   0 errors   match      531              9,939
aaf_int3   0 errors   match      657              12,677
aaf_bias   0 errors   match      2,272            69,084
aaf_sf     0 errors   match      104              2,775
all five                                          112,084
========== ========== ========== ================ ============

The figures come from ``signoff run`` on each cell's own configuration in
the *signoff* run, with capacitance-only extraction.

Ports
-----

The delivered top level, ip/aaf_top.spice, has these pins:

=============== =============== ==========================================================
Pin             Direction       Function
=============== =============== ==========================================================
in              analog input    signal around VCM, driven through 10 kOhm
out             analog output   filtered signal, one follower gate-source voltage below VCM
en              static input    high turns the filter on; low turns every current off and parks out at vss
trim5 to trim0  static input    bias trim code, 32 (100000) at mid-code
vdd             supply          1.62 to 1.98 V
vss             ground
=============== =============== ==========================================================

The tuning loop's pins are not on aaf_top. They are pins of the logic block
aaf_control (logic/README.rst), which passes trim5 to trim0 to the bias while
tune is low:

=============== =============== ==========================================================
Pin             Direction       Function
=============== =============== ==========================================================
clk             digital input   the microcontroller's clock, 8 to 50 MHz
tune            static input    high: the tuning loop's code drives the bias; low: trim5 to trim0 do
start           digital input   a rising edge, synchronous to clk, begins a tuning search
target13 to 0   static input    the tuning loop's count for the clock in use (see Tuning)
done            digital output  high when a search has ended, until the next start or reset
fail            digital output  high with done when the oscillator never toggled
=============== =============== ==========================================================

Operating conditions
--------------------

==================================== ============= ========= ============= =====
Condition                            Minimum       Typical   Maximum       Unit
==================================== ============= ========= ============= =====
Supply vdd                           1.62          1.8       1.98          V
Temperature                          -40           27        85            C
Input level VCM                      1.0           1.0       1.3           V
Source resistance                                  10                      kOhm
Load capacitance                                   2                       pF
==================================== ============= ========= ============= =====

en and the trim bits are static and swing from vss to vdd. The characteristics
below are taken at VCM of 1.0 V. A sweep of VCM (``signoff sim
signoff/aaf.toml ac`` and ``thd`` with ``--at vcm=0.9,0.95,1.1,1.2,1.3,1.4``,
extracted, on commit 85bec8c) keeps the edge, the DC gain and the THD at
80 mVpp inside their limits at every corner from 0.9 to 1.3 V. Ripple and
stopband hold from 1.0 V up: at 0.95 V the fast corner gives 1.11 dB of
ripple and 29.7 dB of stopband attenuation, and at 0.9 V its THD at 134 mVpp
is 1.2%. At 1.4 V the slow corner's DC gain is -1.01 dB and its THD 2.2%,
because the output's range runs into the mirror's. Points between those
swept were not run.

Electrical characteristics
--------------------------

The typical figure is taken at the tt corner (tt devices, 1.8 V, 27 C). The
minimum and maximum are the least and greatest over the tt, slow (ss devices,
resistors and capacitors high, 1.62 V, -40 C) and fast (ff devices, resistors
and capacitors low, 1.98 V, 85 C) corners, with trim at code 32 unless a row
says otherwise. The source column names the run:

- *signoff*: ``.ci/run`` on a clean clone of commit 85bec8c on 2026-12-25,
  which runs ``signoff run`` on every configuration in signoff/; the runs of
  commits 82c82c7, 4431191 and 8aa1287 gave the same figures;
- *sim*: ``signoff sim signoff/aaf.toml BENCH --corner tt,slow,fast
  --samples 0`` with the bench named, on the same commit on 2026-12-25;
- *supply-plots* and *plots*: the make targets of those names, on the same
  commit on 2026-12-25.

Every transistor figure marked *extracted* comes from the five leaf cells as
their extracted layouts (capacitance only) with the tuning oscillator as a
schematic; *schematic* marks a figure taken with ``--schematic``, every cell
a schematic. The README sets the two side by side for every row that moved.
Figures marked *model* come from the Verilog-A integrator model fitted at
the same corner on that netlist.

Response
~~~~~~~~

======================================== ========== ========== ========== ====== ====================================
Parameter                                Minimum    Typical    Maximum    Unit   Source
======================================== ========== ========== ========== ====== ====================================
Ripple-band edge, code 32                196.2      239.0      298.7      kHz    signoff, extracted
Edge at the code picked at 27 C          249.2      251.1      250.1      kHz    signoff (trim), extracted
Passband ripple                          0.69       0.76       0.93       dB     signoff, extracted
DC gain                                  -0.34      -0.31      -0.30      dB     signoff, extracted
Attenuation at 1 MHz                     31.3       37.5       42.4       dB     signoff, extracted
Least attenuation, 1 to 20 MHz           31.3       37.5       42.4       dB     signoff, extracted
Edge sigma, 30 mismatch samples          0.83                  1.41       %      signoff, extracted
Output level, input at 1.0 V             511.5      516.3      523.7      mV     signoff (offset, 30 samples at tt)
Output offset sigma, 30 samples                     2.87                  mV     signoff, extracted
======================================== ========== ========== ========== ====== ====================================

At code 32 the edge leaves the specification's window at two ends of its
ranges, with high passives at 85 C and with low passives at -40 C (see Trim),
and that row stays unmet in signoff/pending.

The edge sigma is taken over the 30 samples of the edge_mismatch row at slow
(1.41%) and fast (0.83%). The edge at the code picked at 27 C is taken at
that code at each corner: 251.1 kHz at tt, 250.1 kHz at slow and 249.2 kHz
at fast. The output level's minimum and maximum are the
extremes of the offset bench's 30 mismatch samples at tt, and its typical
figure their mean.

Linearity and noise
~~~~~~~~~~~~~~~~~~~

======================================== ========== ========== ========== ====== ====================================
Parameter                                Minimum    Typical    Maximum    Unit   Source
======================================== ========== ========== ========== ====== ====================================
THD, 80 mVpp at 50 kHz                   0.116      0.116      0.153      %      signoff, extracted
THD, 134 mVpp at 50 kHz                  0.20       0.20       0.27       %      signoff, extracted
THD, 80 mVpp at 50 kHz                   0.142      0.142      0.211      %      signoff model bench, model
THD at the model's 1%-THD input          0.96       0.99       1.10       %      signoff model bench, extracted
Output noise, 10 Hz to 250 kHz           65.8       71.8       74.6       uV rms signoff, extracted
Dynamic range                            62.7       65.2       66.5       dB     signoff model bench, model
======================================== ========== ========== ========== ====== ====================================

The noise at tt comes from the noise bench, and at slow and fast from the
transistor noise run of the model bench. Both include the bias resistor's
thermal noise: one of its strips in .noise has a noise temperature equal to
the corner's (*sim* resistor_noise: 300.15, 233.15 and 358.15 K at tt, slow
and fast). The dynamic range is the output
amplitude of the model's 1%-THD tone at 50 kHz over that noise, and the
transistors give 0.99, 1.10 and 0.96% THD at the model's 1%-THD input at tt,
slow and fast. The long records of doc/records.rst (THD against amplitude and
frequency, the spectrum and the edge at every trim code) were taken on this
design by ``make records``.

Supply
~~~~~~

======================================== ========== ========== ========== ====== ====================================
Parameter                                Minimum    Typical    Maximum    Unit   Source
======================================== ========== ========== ========== ====== ====================================
Supply current, code 32                  17.0       27.2       41.7       uA     signoff (iq at tt, startup), extracted
Supply current, code picked at 27 C      22.5       29.9       38.9       uA     signoff (trim), extracted
Supply current, en low                   0.15       0.22       14.7       nA     signoff, extracted
======================================== ========== ========== ========== ====== ====================================

The specification's limit of 30 uA holds at the typical corner and 27 C at
code 32 (27.2 uA) and at the code that the trim bench picks there, code 36
(29.94 uA, project row supply_trimmed), with 0.06 uA to spare. Each code
above 32 adds about 0.7 uA at tt, so a part that trims to code 37 or higher
at tt would exceed the limit. The supply current rises about as g squared,
so the fast corner draws 41.7 uA at code 32, and a part trimmed at slow
(code 52) draws 38.9 uA at 27 C and 47.4 uA at 85 C. With en low at the
fast corner and 85 C, most of the 14.7 nA is the leakage of the lvt feedback
devices with their gate and source at vdd and the whole supply across them.

Stability and start-up
~~~~~~~~~~~~~~~~~~~~~~

======================================== ========== ========== ========== ====== ====================================
Parameter                                Minimum    Typical    Maximum    Unit   Source
======================================== ========== ========== ========== ====== ====================================
Excess phase of integrator 1             0.35       0.65       1.26       deg    signoff, extracted
Miller loop phase margin                 117                              deg    signoff, extracted
20 kHz gain after a 10 us supply ramp    -0.38      -0.34      -0.32      dB     signoff, extracted
Pair gm/Id                               5.4        7.5        10.9       1/V    sim bias, schematic
======================================== ========== ========== ========== ====== ====================================

The pairs run in strong inversion at tt (gm/Id 7.5 per volt, inversion
coefficient about 10) and fast (5.4), and in moderate inversion at slow
(10.9), where a constant-gm bias holds gm as the mobility rises at -40 C.

Trim
----

The trim code sets the bias resistor: a fixed part of 0.5974 R and six
binary segments of 0.01299 R (R, 66.55 kOhm, at code 32), each shorted by a
switch when its bit is high. A higher code gives a lower R, a larger g and a higher edge.
From code 0 to code 63 the ac bench gives 174.5 to 384.6 kHz at tt, 143.1 to
315.9 kHz at slow and 218.1 to 424.4 kHz at fast (sim ac with ``--at
code=0,63``, extracted). At code 63 the tail headroom is 39 mV at tt and
-42 mV at fast, below the 50 mV of the headroom row, and the passband ripple
reaches 1.6 and 2.0 dB there; no trim or tuning search run here picked a
code above 55, so the top codes serve only parts whose edge at code 32 is
low.

A part is trimmed once, at 27 C: the code whose edge is nearest 250 kHz is
taken by measuring the edge, or the gain at one frequency near it. The edge
rises with code at every corner, so a bisection over the 64 codes needs at
most eight measurements. The trim bench does this on the ac bench at 27 C and
the corner's process, passives and supply, then runs the same code at -40 and
85 C:

====== ====== ============ ============ ============ ============ ============
Corner Code   27 C (kHz)   -40 C (kHz)  85 C (kHz)   Drift (%)    Tail (mV)
====== ====== ============ ============ ============ ============ ============
tt     36     251.1        261.6        241.3        4.66         153
slow   52     250.1        258.3        241.0        3.60         73
fast   11     249.2        261.7        239.2        4.66         228
====== ====== ============ ============ ============ ============ ============

The drift is the larger error against 250 kHz at -40 and 85 C, and the tail
column the least tail headroom above saturation of the three temperatures
(signoff, trim rows). About half of the drift is the resistor's temperature
coefficient and the rest the bias's gm R moving with the inversion level.
Before trim, where the passives' process spread and the resistor's
temperature coefficient add, the edge at code 32 leaves the window: 182.1 and
184.1 kHz with high passives at 85 C, 319.1 and 325.3 kHz with low passives
at -40 C (ac bench of benches/crossings.toml, extracted, ``make crossings``
on commit 85bec8c). The passives'
process spread alone (1.673) is wider than the window (1.667), so no centre
reaches every such part at mid-code. The trim brings each part's edge back
at the temperature where it is applied, and the tuning loop below repeats the
search at the temperature of use. They restore the edge alone: at the high
codes picked with the slow process at 85 C, the passband ripple and the THD
then exceed the specification's limits. No run here recorded the ripple or
THD at those codes.

Tuning
------

The tuning loop trims the filter against the microcontroller's clock when a
search is started. aaf_top does not instance aaf_tune_osc or aaf_control and
does not bring out nbias, so the loop is composed only in the tune bench,
which repeats aaf_top's instances with nbias brought out. A relaxation
oscillator, aaf_tune_osc, runs on the filter's own nbias. One pair of
integrator 1's unit at the full tail, with its mirror fingers and a replica of
C1 in the same MIM units, integrates a difference of two taps of a resistor
string, and a single comparator, whose threshold tap switches with the
direction, reverses the pair's inputs through a local latch. The period
is 2 (C1 / g) (dV_th / dV_in), with dV_in two string units (50 mV at 1.8 V)
and dV_th twenty, so it follows C1 / g as the filter's edge does. The logic
counts clock cycles over eight periods of osc, searches the six trim bits from
bit 5 down and keeps the nearer of the found code and the next
(logic/README.rst).

With tune high the loop's code drives the bias and the trim pins are not
used. With tune low the trim pins drive the bias and the loop is held in
reset. A rising edge of start begins a search, which turns the oscillator on,
and done rises when it ends, with the code held until the next start, until
tune falls, or until en falls. fail rises with done when osc never toggled,
and the code then returns to 32. For a clock f_clk the target is

::

   target = round(f_clk x 8 x 4.995 / 250 kHz)

which is 1279 at 8 MHz and 7992 at 50 MHz. The factor 4.995 is the
oscillator's period over the filter's 1 / edge, set between its ends over the
corners and crossings. A part that is tuned and then changes temperature
drifts as a part trimmed once does (see Trim), so it should be tuned again
after a large change of temperature.

The tune bench runs the logic in Icarus through ngspice's d_cosim with the
clock inside the logic's wrapper, the transistor oscillator and the whole
filter from start to done at 8 MHz, and then the ac bench at the code found
(all five cells extracted), at the three corners and at the five crossings
of doc/crossings.rst. The figures at tt, slow, fast, ss high hot and ff low
cold and under mismatch are from the *signoff* run, and those at the other
three crossings from ``signoff sim benches/crossings.toml tune`` on the same
commit. The trim column is the code that the trim
search, which measures the edge itself, picks at the same point:

===================== ===== ===== ========== ========= ========= ========== ============ ===========
Corner or crossing    Code  Trim  Edge (kHz) Error (%) Ratio     Time (ms)  Filter (uA)  Tuning (uA)
===================== ===== ===== ========== ========= ========= ========== ============ ===========
tt                    35    36    247.2      1.12      4.925     1.13       29.2         36.5
slow                  51    50    254.2      1.66      5.080     1.24       27.6         30.1
fast                  14    16    245.5      1.79      4.928     1.16       28.0         34.4
ss high hot           55    55    252.0      0.79      5.051     1.28       52.2         51.8
ff low cold           4     6     245.8      1.68      4.926     1.10       15.7         21.0
ss low cold           10    9     253.0      1.19      5.064     1.14       17.9         23.0
ff high hot           54    54    250.6      0.25      4.965     1.26       46.3         46.9
ff low hot, 1.62 V    17    17    249.6      0.18      4.978     1.13       29.0         36.9
===================== ===== ===== ========== ========= ========= ========== ============ ===========

The ratio is the oscillator's period at the tuned code over the filter's
1 / edge there. The filter column is the filter's supply current at the
tuned code, and the tuning column the filter and the oscillator together,
averaged from start to done. The filter's own current at a tuned code
follows the bias: at high passives and 85 C, where the code is high, it is
45 to 53 uA. The specification's 30 uA is taken at tt.
In ten fixed-seed mismatch samples at tt the tuned edge lies 0.40 to 1.83%
from 250 kHz (row tuned_error_mismatch). At 50 MHz at tt the loop picks
code 35 in 1.13 ms with an error of 1.12% (``make tune-50mhz`` on commit
85bec8c, doc/tune_50mhz.txt).

The oscillator's figures from its own bench (*sim* tune_osc, schematic
oscillator on the filter with all five cells extracted) at code 32:

======================================== ========== ========== ========== ====== ====================================
Parameter                                tt         slow       fast       Unit   Source
======================================== ========== ========== ========== ====== ====================================
Period                                   20.63      25.87      16.47      us     sim tune_osc
Period over the filter's 1 / edge        4.933      5.077      4.921             sim tune_osc
Ramp swing                               525        475        581        mV     sim tune_osc
Slope's droop over the swing             7.54       7.02       7.65       %      sim tune_osc
Comparator delay                         121        162        134        ns     sim tune_osc
Supply current, run high                 4.66       2.98       7.12       uA     sim tune_osc
Supply current, run low                  0.066      0.052      0.160      nA     sim tune_osc
Highest mean current over a count        6.91       5.39       7.05       uA     signoff (tune)
======================================== ========== ========== ========== ====== ====================================

The oscillator's current rises with the code as the bias's does: at code 63,
which no search reaches at these corners, it is 11.8, 6.9 and 19.1 uA. The
highest mean over a count of a search is 8.61 uA, at ss with high passives,
1.62 V and 85 C.

Enable and wake-up
------------------

With en low every current is off, each integrator's output and out are held
at vss and each x at vdd, so the follower and the mirrors are off. out reads
under 2 uV in the enable bench. The off current is taken over the 50 us
before en rises, 140 us after the supply ramp; the operating point with en
low gives 0.201 nA at tt against the transient's 0.221 nA.

======================================== ========== ========== ========== ====== ====================================
Parameter                                tt         slow       fast       Unit   Source
======================================== ========== ========== ========== ====== ====================================
Wake-up from en rising, nodes at 0 V     17         24         17         us     signoff (enable), extracted
Wake-up after a 2 us en-low pulse        16         20         15         us     signoff (enable), extracted
======================================== ========== ========== ========== ====== ====================================

The wake-up time runs from en's mid-swing to the start of the first
20 kHz period from which every later period's gain is within 0.1 dB of its
settled value, with steps of 1 us. A converter should wait that long after en
rises before its first sample. The bias's own start-up under a 10 us supply
ramp with en tied to vdd is shown by the startup bench at every corner: the
supply current 50 to 150 us after the ramp starts is within 0.017% of its
operating point.

Supply rejection
----------------

Each integrator's capacitor has its bottom plate on x, which the PMOS diode
holds one gate-source voltage below vdd, so the ladder takes vdd as its
reference and out follows vdd by 1 - H, where H is the filter's response from
in. The psrr bench drives 1 V of ac on vdd with in held, and gives the gain
from vdd to out:

======================================== ========== ========== ========== ====== ====================================
Parameter                                tt         slow       fast       Unit   Source
======================================== ========== ========== ========== ====== ====================================
Gain from vdd to out at 1 kHz            -30.5      -29.8      -30.8      dB     supply-plots (psrr), extracted
Gain from vdd to out at 100 kHz          -2.22      -0.74      -3.91      dB     supply-plots (psrr), extracted
Gain from vdd to out at 1 MHz            -0.74      -0.79      -0.80      dB     supply-plots (psrr), extracted
Peak gain from vdd to out                4.90       4.85       4.93       dB     supply-plots (psrr), extracted
Frequency of the peak                    244.6      201.7      303.7      kHz    supply-plots (psrr), extracted
======================================== ========== ========== ========== ====== ====================================

Supply ripple below a few kHz reaches out 30 dB down, ripple above 100 kHz
reaches it almost whole, and near the edge it is raised by up to 4.9 dB, as
1 - H of an ideal 0.5 dB Chebyshev peaks at +5.14 dB. The user must therefore
supply the filter from a rail as quiet as its output must be from 100 kHz to
1 MHz. For the output's noise (71.8 uV rms at tt) to grow by at most 10%, the
supply's noise and ripple must reach out below 33 uV rms: under about 33 uV
rms on vdd from 100 kHz to 1 MHz, and under about 19 uV rms near the edge.
A dedicated low-noise regulator, or an RC filter from the digital supply with
its corner well below 100 kHz, can provide it. These limits follow from the
table and the noise figure; neither supply was simulated here.

Settling into the sampling capacitor
------------------------------------

The settle benches sample out at 1 MS/s through the converter's switches: the
2 pF capacitor is preset and then joined to out by a transmission gate for
250 ns each microsecond, and the tenth acquisition is held open for 1 us to
give the curve. The capacitor starts each acquisition at 0 V (settle), at
vdd / 2 (settle_mid) or at vdd (settle_vdd), which spans every level that a
converter's last conversion can leave on it. The error is the capacitor's
voltage less out's level over the microsecond before sampling began.

============================================== ========== ========== ========== ====== ====================================
Parameter                                      tt         slow       fast       Unit   Source
============================================== ========== ========== ========== ====== ====================================
Error after 100 ns, from 0 V                   -2.51      -4.97      -0.69      mV     signoff (settle), extracted
Error after 250 ns, from 0 V                   0.012      -0.025     -0.014     mV     signoff (settle), extracted
Error after 100 ns, from vdd / 2               -4.79      2.35       -3.02      mV     signoff (settle_mid), extracted
Error after 250 ns, from vdd / 2               -0.155     -0.458     -0.076     mV     signoff (settle_mid), extracted
Error after 100 ns, from vdd                   383        670        63.7       mV     signoff (settle_vdd), extracted
Error after 250 ns, from vdd                   -2.142     -3.724     -0.128     mV     signoff (settle_vdd), extracted
Error after 250 ns, from vdd, at 2 MS/s        -2.44      -4.03      -0.38      mV     sim (settle_vdd_2msps), extracted
Shift of out's average level, from 0 V         -6.0       -5.7       -5.9       mV     signoff (settle), extracted
Shift of out's average level, from vdd / 2     12.7       16.7       10.5       mV     signoff (settle_mid), extracted
Shift of out's average level, from vdd         87.3       109.8      73.3       mV     signoff (settle_vdd), extracted
Output resistance (1 MHz)                      14.1       18.3       11.1       kOhm   signoff (settle), extracted
Output capacitance (100 MHz)                   152        157        149        fF     signoff (settle), extracted
============================================== ========== ========== ========== ====== ====================================

From vdd the error after 250 ns misses the specification's 1 mV at tt and
slow, and over 10 fixed-seed mismatch samples at slow it spans 1.29 to
6.12 mV, all of them above 1 mV (signoff, row settle_mismatch). On the
schematic it is 1.56, 0.16 and 0.15 mV: the drawn follower's wiring slows
the helper sink at slow. Both rows stay open in
signoff/pending. At the crossings of the specification's ranges
(doc/crossings.rst) it is -2.77 mV at ff with passives high, 1.98 V and
85 C, and -1.13 mV at ff with passives low, 1.98 V and -40 C. From 0 V and
from vdd / 2 every corner and crossing holds within 0.46 mV. A converter that
needs the 1 mV from a capacitor left near vdd should lengthen its
acquisition, or reset its capacitor to 0 V before sampling.

The output resistance and capacitance are what the sampling capacitor sees
from out, read from an ac current into out. Once the sample is within a few
mV, out settles like that resistance into the 2 pF with a time constant near
28 ns at tt. From 0 V, the follower alone sources the charge, in proportion
to the dip, and its small gate keeps the kick off v3. From above, a helper
sink turns on only while the follower carries less than its share, so it
costs no current at rest; it sinks 10 to 17 uA, so from vdd out is still far
above its level after 100 ns. The average level moves because sampling draws
or returns current on average; at a fixed rate that shift is common to every
sample and appears as an offset.

Figure of merit
---------------

The figure of merit P / (N fe DR), with P the supply power, N = 3 the
filter's order, fe its ripple-band edge and DR its dynamic range as a power
ratio, is 20.7 aJ at tt. It takes 49.0 uW (27.2 uA at 1.8 V), 239.0 kHz at
code 32, and 65.2 dB from the model (signoff).

Typical curves
--------------

.. image:: response.png

Response at the code picked at 27 C at each corner, and the ripple band at
that code and at code 32 (``make plots``, extracted).

.. image:: psrr.png

Gain from vdd to out at the three corners (``make supply-plots``, extracted).

.. image:: settle.png

Error of the tenth acquisition at 1 MS/s against acquisition time, from 0 V,
vdd / 2 and vdd, at the three corners (``make supply-plots``, extracted).

.. image:: int1_layout.png

Integrator 1, drawn by layout/aaf_int.tcl (``make plots``).

.. image:: int2_layout.png

.. image:: int3_layout.png

Integrators 2 and 3, drawn by the same script (``make plots``).

.. image:: bias_layout.png

The bias with its trim resistor, drawn by layout/aaf_bias.tcl (``make plots``).

.. image:: sf_layout.png

The follower in its deep n-well, drawn by layout/aaf_sf.tcl (``make plots``).

.. image:: linearity.png

THD against amplitude and frequency from the model, with transistor points
(``make records``, extracted).

.. image:: spectrum.png

Output spectrum from the model (``make records``, extracted).

.. image:: trim.png

Edge against trim code from the model over the 64 codes (``make records``,
extracted).
