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
sets the unit transconductance g, so the edge follows 1/(R C), and five trim
bits set R.

::

   source --10 kOhm-- in --> [ int1: 2g (in - v1) + g (v1 - v2), C1 7.3 pF ] --> v1
                        v1 --> [ int2: g (v1 - v3), C2 5 pF ] ------------------> v2
                        v2 --> [ int3: g (v2 - v3), C3 7.3 pF ] ----------------> v3 --> [ follower ] --> out, 2 pF
   en, trim[4:0] --> [ aaf_bias: constant-gm bias, start-up ] --> nbias (integrator tails), nsf (follower sink)

Each box gives the current into its capacitor, so the DC gain from in to v3
is one and the output sits one follower gate-source voltage below the input's
level. Integrator 1 is drawn and extracted (14,051 um2 in ``signoff run
signoff/aaf_int1.toml``). The bias, integrators 2 and 3 and the follower are
schematics with estimated wire loads.

Ports
-----

=============== =============== ==========================================================
Pin             Direction       Function
=============== =============== ==========================================================
in              analog input    signal around VCM, driven through 10 kOhm
out             analog output   filtered signal, one follower gate-source voltage below VCM
en              static input    high turns the filter on, low turns every current off
trim4 to trim0  static input    bias trim code, 16 (10000) at mid-code
vdd             supply          1.62 to 1.98 V
vss             ground
=============== =============== ==========================================================

Operating conditions
--------------------

==================================== ============= ========= ============= =====
Condition                            Minimum       Typical   Maximum       Unit
==================================== ============= ========= ============= =====
Supply vdd                           1.62          1.8       1.98          V
Temperature                          -40           27        85            C
Input level VCM                                    1.0                     V
Source resistance                                  10                      kOhm
Load capacitance                                   2                       pF
==================================== ============= ========= ============= =====

en and the trim bits are static and swing from vss to vdd.

Electrical characteristics
--------------------------

The typical figure is taken at the tt corner (tt devices, 1.8 V, 27 C). The
minimum and maximum are the least and greatest over the tt, slow (ss devices,
resistors and capacitors high, 1.62 V, -40 C) and fast (ff devices, resistors
and capacitors low, 1.98 V, 85 C) corners, with trim at code 16 unless a row
says otherwise. The source column names the run:

- *signoff*: ``signoff run signoff/aaf.toml`` on 2026-12-24, the run whose
  rows the README lists;
- *sim*: ``signoff sim signoff/aaf.toml BENCH --corner tt,slow,fast
  --samples 0`` with the bench named, on 2026-12-24;
- *supply-plots*, *plots* and *records*: the make targets of those names,
  on 2026-12-24.

Every transistor figure comes from integrator 1 as its extracted layout
(capacitance only) and the other cells as schematics (marked *extracted*).
Figures marked *model* come from the Verilog-A integrator model fitted at
the same corner on that netlist.

Response
~~~~~~~~

======================================== ========== ========== ========== ====== ====================================
Parameter                                Minimum    Typical    Maximum    Unit   Source
======================================== ========== ========== ========== ====== ====================================
Ripple-band edge, code 16                198.5      238.2      294.8      kHz    signoff, extracted
Edge at the trimmed code, -40 to 85 C    249.5      249.6      251.7      kHz    signoff and plots (trim), extracted
Passband ripple                          0.64       0.69       0.75       dB     signoff, extracted
DC gain                                  -0.29      -0.27      -0.26      dB     signoff, extracted
Attenuation at 1 MHz                     32.9       38.3       42.5       dB     signoff, extracted
Least attenuation, 1 to 20 MHz           32.9       38.3       42.5       dB     signoff, extracted
Edge sigma, 30 mismatch samples          0.63       0.90       1.21       %      signoff, extracted
Output level, input at 1.0 V             0.519      0.579      0.625      V      sim offset, extracted
Output offset sigma, 30 samples                     2.93                  mV     signoff, extracted
======================================== ========== ========== ========== ====== ====================================

The edge sigma at tt comes from ``signoff sim signoff/aaf.toml ac --corner
tt --samples 30``.

Linearity and noise
~~~~~~~~~~~~~~~~~~~

======================================== ========== ========== ========== ====== ====================================
Parameter                                Minimum    Typical    Maximum    Unit   Source
======================================== ========== ========== ========== ====== ====================================
THD, 80 mVpp at 50 kHz                   0.067      0.084      0.123      %      signoff, extracted
THD, 134 mVpp at 50 kHz                  0.11       0.14       0.21       %      signoff, extracted
THD, 80 mVpp at 50 kHz                   0.088      0.091      0.121      %      signoff model bench, model
Input at 1% THD, 50 kHz                  441        537        537        mVpp   signoff model bench, model
THD at the model's 1%-THD input          0.93       1.10       1.10       %      signoff model bench, extracted
Input at 1% THD, 50 kHz                  453        511        511        mVpp   records (linearity), extracted
Output noise, 10 Hz to 250 kHz           61.4       66.8       68.4       uV rms signoff, extracted
Dynamic range                            67.5       68.6       68.6       dB     signoff model bench, model
======================================== ========== ========== ========== ====== ====================================

The noise at tt comes from the noise bench, and at slow and fast from the
transistor noise run of the model bench. The dynamic range is the output
amplitude of the model's 1%-THD tone over that noise. The transistors' own
1%-THD input is interpolated between the two transistor points of the
linearity record that bracket 1% (doc/records.rst). It lies at most 5% below
the model's at every corner, so the dynamic range that the model gives is at most
0.4 dB optimistic (at tt). THD at 80 mVpp is mostly second harmonic, and it
rises with frequency to at most 0.32, 0.44 and 0.31% at tt, slow and fast
between 10 and 250 kHz (model, linearity record).

Supply
~~~~~~

======================================== ========== ========== ========== ====== ====================================
Parameter                                Minimum    Typical    Maximum    Unit   Source
======================================== ========== ========== ========== ====== ====================================
Supply current, code 16                  14.9       22.1       32.0       uA     sim offset, extracted
Supply current, trimmed code             13.8       24.1       40.9       uA     signoff and plots (trim bench), extracted
Supply current, en low                   1.5        5.2        5.2        nA     signoff, extracted
Gain from vdd to out at 1 kHz            -31.9      -31.4      -30.7      dB     supply-plots, extracted
Gain from vdd to out at 100 kHz          -3.61      -1.99      -0.60      dB     supply-plots, extracted
Gain from vdd to out at 1 MHz            -0.28      -0.19      -0.16      dB     supply-plots, extracted
Peak gain from vdd to out                5.04       5.08       5.11       dB     supply-plots, extracted
======================================== ========== ========== ========== ====== ====================================

The specification's limit of 30 uA holds at the typical corner and 27 C. The
supply current rises about as g squared, so the fast corner draws 32.0 uA at
code 16, and a part trimmed at the slow corner and 85 C draws 40.9 uA.

Stability and start-up
~~~~~~~~~~~~~~~~~~~~~~

======================================== ========== ========== ========== ====== ====================================
Parameter                                Minimum    Typical    Maximum    Unit   Source
======================================== ========== ========== ========== ====== ====================================
Excess phase of integrator 1             0.16       0.37       0.63       deg    signoff, extracted
Miller loop phase margin                 95                               deg    signoff, extracted
20 kHz gain after a 10 us supply ramp    -0.33      -0.30      -0.27      dB     signoff, extracted
20 kHz gain 100 to 200 us after en rises -0.33      -0.30      -0.27      dB     signoff, extracted
======================================== ========== ========== ========== ====== ====================================

Trim
----

The trim code sets the bias resistor: a fixed part of 0.61 R and five
binary segments of 0.026 R (R at code 16), each shorted by a switch when its
bit is high. A higher code gives a lower R, a larger g and a higher edge. The
pairs move toward weak inversion as R grows, so the edge follows about
R^-0.84 and the step grows with code, from 1.5% near code 0 to 3.9% near
code 31.

Before trim the edge spreads with the passives. At the locked corners it
stays inside the specification's window of 187.5 to 312.5 kHz, but where the
passives' process spread and their temperature coefficient add it leaves the
window: 180.8 and 182.9 kHz with high passives at 85 C, and 322.7 and
328.1 kHz with low passives at -40 C (crossings record, ``make crossings``).
The passives' process spread alone is wider than the window, so no centre
reaches every such part at mid-code. The trim brings each of them back: the
trim bench picks a code within 1.1% of 250 kHz at every crossing and within
0.7% at every locked corner at -40 and 85 C.

A code is chosen by measuring the edge (or the gain at one frequency near
it) and taking the code whose edge is nearest 250 kHz. Because the edge rises
with code at every corner, a bisection over the 32 codes needs at most seven
measurements. The trim bench does this on the ac bench and picks these codes
(signoff at -40 and 85 C, plots at 27 C):

====== =========== ====== ============ ==============
Corner Temperature Code   Edge (kHz)   Current (uA)
====== =========== ====== ============ ==============
tt     -40 C       16     251.7        17.7
tt     27 C        18     249.6        24.1
tt     85 C        20     250.1        30.6
slow   -40 C       25     251.7        22.5
slow   85 C        28     251.1        40.9
fast   -40 C       2      249.5        13.8
fast   85 C        8      250.8        23.2
====== =========== ====== ============ ==============

From code 0 to code 31 the transistor ac bench gives 175.2 to 371.0 kHz at
tt, 145.4 to 307.7 kHz at slow and 218.9 to 459.5 kHz at fast (records,
trim_curve, extracted), so 250 kHz lies inside the range at each corner with
room for the crossings. The same record gives the model's edge at all 32
codes (doc/records.rst). The model is meant for records, not for choosing a
code, and the record lists where it strays.

A code holds at the temperature where it was chosen. At tt the search picks
code 16 at -40 C, 18 at 27 C and 20 at 85 C, so a code chosen at one end of
the range leaves the edge about two steps (near 5%) off at the other. A
start-up tuning loop against the microcontroller's clock, which would repeat
the search in the field, is not built.

Start-up and enable
-------------------

The bias has its own start-up, which the startup bench shows under a 10 us
supply ramp with en tied to vdd at every corner: the supply current
50 to 150 us after the ramp starts is within 0.005% of its operating point.
With en low every current is off (at most 5.2 nA). When en rises with the
supply already up, the supply current from 100 to 200 us later is within
0.005% of its operating point and a 20 kHz tone passes at its steady gain.
The enable bench measures from 100 us after en rises, so a converter should
wait that long before its first sample. No shorter wait was simulated.

Supply rejection
----------------

Each integrator's capacitor has its bottom plate on x, which the PMOS diode
holds one gate-source voltage below vdd, so the ladder takes vdd as its
reference and out follows vdd by 1 - H, where H is the filter's response from
in. Supply ripple below a few kHz reaches out 31 dB down, ripple above 100 kHz
reaches it almost whole, and near the edge it is raised by up to 5.1 dB (at
244.7 kHz at tt), as 1 - H of an ideal 0.5 dB Chebyshev peaks at +5.14 dB.

The filter therefore needs a supply that is as quiet as its output must be
from 100 kHz to 1 MHz. Its own output noise is 67 uV rms up to 250 kHz, so
supply noise in that range must stay well below 67 uV rms to leave the noise
floor unchanged. A dedicated low-noise regulator, or an RC filter from the
digital supply with its corner well below 100 kHz, is needed. Neither was
simulated here. The curve comes from the psrr bench, which
drives vdd with the input held at VCM through its 10 kOhm.

Settling into the sampling capacitor
------------------------------------

The settle bench replaces the fixed 2 pF load with the converter's sampling
capacitor, reset to 0 V by an nfet and connected to out by a transmission
gate 10 ns after the reset opens. The error is the capacitor's voltage less
the output's mean level over the microsecond before the switch closes, at the
end of an acquisition time counted from the middle of the gate's edge.

====================================== ========== ========== ========== ====== ====================================
Parameter                              tt         slow       fast       Unit   Source
====================================== ========== ========== ========== ====== ====================================
Error after 100 ns                     30.6       28.3       34.3       mV     supply-plots, extracted
Error after 250 ns                     7.95       14.23      2.64       mV     supply-plots, extracted
Error after 500 ns                     -3.10      -4.55      -1.96      mV     supply-plots, extracted
Error after 1000 ns                    -2.17      -3.13      -1.46      mV     supply-plots, extracted
====================================== ========== ========== ========== ====== ====================================

Closing the switch shares the output's charge with the empty capacitor, and
out falls to 0.19 V in the settle bench at tt. The follower's gate capacitance (2.0 pF at tt)
lies almost wholly between v3 and out, because its source and p-well are both
on out, so v3 is kicked down by 244 mV with it. The capacitor overshoots
within the first 100 ns, and the ladder then settles from the kick at its own
poles, which are slower than a microsecond. The error is still -1.5 to
-3.1 mV after 1 us, several LSBs of a 12-bit converter at 1.8 V full scale.
Precharging the capacitor near the output level would take less charge
from out, but this was not simulated. The settling error is a known limit
of the current design (design review, row D6).

Figure of merit
---------------

The figure of merit P / (N fe DR), with P the supply power, N = 3 the
filter's order, fe its ripple-band edge and DR its dynamic range as a power
ratio, is 7.7 aJ at tt. It takes 39.8 uW (22.1 uA at 1.8 V), 238.2 kHz at
code 16, and 68.6 dB from the model (signoff). With the transistors'
1%-THD input from the linearity record in place of the model's, the dynamic
range is 0.4 dB lower and the figure is 8.5 aJ.

Typical curves
--------------

.. image:: response.png

Response at the trimmed code at each corner's own temperature, and the ripple
band at the trimmed code and at code 16 (``make plots``, extracted).

.. image:: linearity.png

THD against the amplitude of a 50 kHz tone and against the frequency of an
80 mVpp tone, from the model, with transistor points at the same corner
(``make records``).

.. image:: spectrum.png

Output spectrum of the 80 mVpp tone and of the 1%-THD tone at tt, 2^14 points,
from the model (``make records``).

.. image:: trim.png

Edge against trim code at the three corners, from the model refitted at each
code, with the transistor ac bench at the codes that the trim search visited
(``make records``).

.. image:: psrr.png

Gain from vdd to out at the three corners (``make supply-plots``, extracted).

.. image:: settle.png

Sampling capacitor's error against acquisition time at the three corners
(``make supply-plots``, extracted).

.. image:: int1_layout.png

Integrator 1, drawn by layout/aaf_int1.tcl (``make plots``).
