Crossings of the specification's ranges
=======================================

The locked corners take process, passives, supply and temperature together
(slow: ss, passives high, 1.62 V, -40 C; fast: ff, passives low, 1.98 V,
85 C). A part can also sit where the passives' process spread and their
temperature coefficient add, or where a fast process meets a low supply. Each
block's shortest bench was run once at five such crossings, outside CI, with
``make crossings`` on commit 85bec8c on 2026-12-25. That target runs
``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0``
for the ac, excess, loop, bias, startup, thd and trim benches, the bias bench
on the schematic, and writes build/crossings.log; it ends with a failure,
since the ac bench's edge row misses at four crossings (below). The settle,
settle_mid and settle_vdd benches were run at the same crossings with the
same command. benches/crossings.toml includes signoff/aaf.toml and adds the
five corners, so the same five extracted cells and benches are simulated.
Trim is at code 32 unless a row says otherwise. No mismatch was simulated.

============ ======= ======== ====== =====
Crossing     Process Passives Supply Temp
============ ======= ======== ====== =====
ss high hot  ss      high     1.62 V 85 C
ff high hot  ff      high     1.98 V 85 C
ss low cold  ss      low      1.62 V -40 C
ff low cold  ff      low      1.98 V -40 C
ff low hot   ff      low      1.62 V 85 C
============ ======= ======== ====== =====

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 10 16

   * - Figure (bench)
     - ss high hot
     - ff high hot
     - ss low cold
     - ff low cold
     - ff low hot
     - Limit where one applies
   * - ripple-band edge, kHz (ac)
     - 182.1
     - 184.1
     - 319.1
     - 325.3
     - 294.3
     - 187.5 to 312.5
   * - passband ripple, dB (ac)
     - 0.73
     - 0.72
     - 0.79
     - 0.81
     - 0.91
     - at most 1
   * - DC gain, dB (ac)
     - -0.33
     - -0.29
     - -0.35
     - -0.31
     - -0.33
     - -0.5 to 0.5
   * - attenuation at 1 MHz, dB (ac)
     - 40.4
     - 42.2
     - 31.0
     - 30.9
     - 31.6
     - at least 30
   * - tail headroom, mV (ac)
     - 174
     - 238
     - 180
     - 235
     - 155
     - at least 50
   * - excess phase of integrator 1, degrees (excess)
     - -0.53
     - -0.52
     - -0.71
     - -0.79
     - -1.15
     - magnitude at most 2
   * - Miller loop phase margins, degrees (loop)
     - 160, 149, 120
     - 152, 144, 115
     - 161, 147, 121
     - 153, 141, 115
     - 163, 142, 120
     - at least 60
   * - unit gm g, uS (bias)
     - 6.23
     - 6.28
     - 8.73
     - 8.88
     - 8.01
     - 
   * - tail current, uA (bias)
     - 3.84
     - 3.53
     - 4.00
     - 3.76
     - 5.86
     - 
   * - follower sink, uA (bias)
     - 3.76
     - 3.43
     - 3.76
     - 3.51
     - 5.70
     - 
   * - 20 kHz gain after a 10 us supply ramp, dB (startup)
     - -0.38
     - -0.34
     - -0.36
     - -0.32
     - -0.35
     - -0.5 to 0.5
   * - supply current after the ramp, uA (startup)
     - 26.7
     - 24.6
     - 27.5
     - 26.0
     - 40.6
     - 
   * - THD at 80 mVpp, % (thd)
     - 0.192
     - 0.112
     - 0.115
     - 0.083
     - 0.167
     - at most 1
   * - THD at 134 mVpp, % (thd)
     - 0.339
     - 0.191
     - 0.200
     - 0.141
     - 0.297
     - at most 1
   * - trim code picked at 27 C (trim)
     - 52
     - 51
     - 13
     - 11
     - 13
     - 
   * - edge at that code and 27 C, kHz (trim)
     - 250.1
     - 248.0
     - 250.0
     - 249.2
     - 249.7
     - within 3% of 250
   * - drift at -40 and 85 C, % (trim)
     - 3.60
     - 4.84
     - 3.84
     - 4.66
     - 4.29
     - at most 6
   * - least tail headroom at that code, mV (trim)
     - 73
     - 154
     - 157
     - 228
     - 223
     - at least 50
   * - supply current at that code and 27 C, uA (trim)
     - 38.9
     - 34.7
     - 24.9
     - 22.5
     - 22.6
     - 
   * - held error after 250 ns from 0 V, mV (settle)
     - 0.015
     - 0.108
     - -0.023
     - -0.003
     - -0.007
     - magnitude at most 1
   * - held error after 250 ns from vdd / 2, mV (settle_mid)
     - -0.041
     - -0.356
     - -0.111
     - -0.112
     - -0.049
     - magnitude at most 1
   * - held error after 250 ns from vdd, mV (settle_vdd)
     - 0.622
     - -2.774
     - -0.649
     - -1.130
     - -0.452
     - magnitude at most 1
   * - held error after 100 ns from vdd, mV (settle_vdd)
     - 490
     - 282
     - 567
     - 102
     - 150
     - 

The trim bench picks the code at 27 C at the crossing's process, passives and
supply, then runs that code at -40 and 85 C. Its drift and headroom rows
therefore take both temperature ends of each crossing, and its supply
current is that at 27 C.

Out of reach before trim
------------------------

The edge at code 32 leaves the window at four crossings: 182.1 and 184.1 kHz
with high passives at 85 C, and 319.1 and 325.3 kHz with low passives at
-40 C. The edge follows the unit gm over C, and the bias sets gm as about the
inverse of the resistor, so the edge moves with the product of the resistor
and the capacitor. Their process corners alone span 1.673 (the resistor's
+13.8% and -14.8% with the capacitor's +11.5% and -11%), more than the
window's 312.5 / 187.5 = 1.667, and the resistor's temperature coefficient of
0.51e-3/K adds 3% at each end. No centre puts both ends inside the window, so
these crossings are out of reach by analysis before trim. The specification
takes its edge row at code 32, so that row stays unmet in signoff/pending as
crossing_edge. The trim bench brings the edge at every crossing back within
0.81% of 250 kHz, with at least 73 mV of tail headroom, and the tuning loop
brings it back at the temperature of use (below). Trim and tuning restore the
edge alone: at the high codes picked with the slow process at 85 C, the
passband ripple and the THD then exceed the specification's limits. No run
here recorded the ripple or THD at those codes.

Tuning at the crossings
-----------------------

The tuning oscillator's bench was run at the five crossings with ``signoff
sim benches/crossings.toml tune_osc``, and the tuning run with ``tune`` at
ss low cold, ff high hot and ff low hot (the oscillator as schematic, all
five filter cells extracted, 8 MHz clock) on commit 85bec8c. The tuning run
at ss high hot and ff low cold comes from ``.ci/run`` on a clean clone of
the same commit, where signoff/aaf_tune.toml judges it. The oscillator at
code 32:

========================= =========== ====== ========== ========= ========== ========== ===========
Crossing                  Period (us) Ratio  Swing (mV) Droop (%) Delay (ns) Run (uA)   Off (nA)
========================= =========== ====== ========== ========= ========== ========== ===========
ss high hot               27.35       4.980  475        7.85      151        4.47       0.107
ff high hot               27.10       4.991  577        6.52      231        4.27       0.160
ss low cold               15.88       5.068  483        7.59      113        4.75       0.052
ff low cold               15.02       4.884  576        7.16      97         4.63       0.076
ff low hot, low supply    16.85       4.959  478        8.16      147        6.75       0.133
========================= =========== ====== ========== ========= ========== ========== ===========

The tuning run at each crossing:

========================= ===== ===== ========== ========= ====== ============= ============
Crossing                  Code  Trim  Edge (kHz) Error (%) Ratio  Oscillator    Filter (uA)
                                                                  peak (uA)
========================= ===== ===== ========== ========= ====== ============= ============
ss high hot               55    55    252.0      0.79      5.051  8.61          52.2
ff high hot               54    54    250.6      0.25      4.965  8.27          46.3
ss low cold               10    9     253.0      1.19      5.064  4.69          17.9
ff low cold               4     6     245.8      1.68      4.926  4.57          15.7
ff low hot, low supply    17    17    249.6      0.18      4.978  6.68          29.0
========================= ===== ===== ========== ========= ====== ============= ============

The trim column is the trim search's code at the same point.

Settling from a capacitor left at vdd
-------------------------------------

From a capacitor precharged to vdd the held value misses the 1 mV of the
settle_vdd row at two crossings: -2.77 mV at ff high hot and -1.13 mV at ff
low cold. That row is open at tt and slow as well, and signoff/pending gives
the analysis. From 0 V and from vdd / 2 every crossing holds within
0.36 mV.

Everything else met its limit at every crossing. The attenuation at 1 MHz
falls to 30.9 dB at ff low cold, where the untrimmed edge is 325.3 kHz.
