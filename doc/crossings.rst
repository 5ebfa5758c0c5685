Crossings of the specification's ranges
=======================================

The locked corners take process, passives, supply and temperature together
(slow: ss, passives high, 1.62 V, -40 C; fast: ff, passives low, 1.98 V,
85 C). A part can also sit where the passives' process spread and their
temperature coefficient add, or where a fast process meets a low supply. Each
block's shortest bench was run once at five such crossings, outside CI, with
``make crossings`` on 2026-12-24. That target runs ``signoff sim
benches/crossings.toml BENCH --corner CROSSING --samples 0`` for the ac,
excess, loop, bias, startup, thd and trim benches and writes
build/crossings.log. The bias bench was run again after its follower sink
was brought to the design's three and a half units, and the settle,
settle_mid and settle_vdd benches were run at the same crossings with the same
command. benches/crossings.toml includes signoff/aaf.toml and adds the five
corners, so the same cells, extracted integrator 1 and benches are simulated.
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
     - 179.8
     - 182.3
     - 321.0
     - 327.0
     - 293.0
     - 187.5 to 312.5
   * - passband ripple, dB (ac)
     - 0.70
     - 0.69
     - 0.76
     - 0.77
     - 0.87
     - at most 1
   * - DC gain, dB (ac)
     - -0.33
     - -0.29
     - -0.35
     - -0.31
     - -0.33
     - -0.5 to 0.5
   * - attenuation at 1 MHz, dB (ac)
     - 40.6
     - 42.3
     - 30.8
     - 30.8
     - 31.7
     - at least 30
   * - tail headroom, mV (ac)
     - 178
     - 241
     - 179
     - 234
     - 157
     - at least 50
   * - excess phase of integrator 1, degrees (excess)
     - -0.48
     - -0.48
     - -0.69
     - -0.76
     - -1.09
     - magnitude at most 2
   * - Miller loop phase margins, degrees (loop)
     - 159, 150, 119
     - 151, 145, 114
     - 160, 147, 119
     - 152, 142, 114
     - 162, 143, 118
     - at least 60
   * - unit gm g, uS (bias)
     - 6.16
     - 6.21
     - 8.78
     - 8.92
     - 7.96
     - 
   * - tail current, uA (bias)
     - 3.75
     - 3.45
     - 4.04
     - 3.80
     - 5.78
     - 
   * - follower sink, uA (bias)
     - 3.67
     - 3.35
     - 3.80
     - 3.54
     - 5.63
     - 
   * - 20 kHz gain after a 10 us supply ramp, dB (startup)
     - -0.38
     - -0.34
     - -0.36
     - -0.32
     - -0.35
     - -0.5 to 0.5
   * - supply current after the ramp, uA (startup)
     - 26.0
     - 24.0
     - 27.8
     - 26.2
     - 40.1
     - 
   * - THD at 80 mVpp, % (thd)
     - 0.185
     - 0.109
     - 0.114
     - 0.082
     - 0.161
     - at most 1
   * - THD at 134 mVpp, % (thd)
     - 0.325
     - 0.187
     - 0.199
     - 0.139
     - 0.287
     - at most 1
   * - trim code picked at 27 C (trim)
     - 52
     - 52
     - 13
     - 11
     - 13
     - 
   * - edge at that code and 27 C, kHz (trim)
     - 248.5
     - 251.2
     - 250.5
     - 249.3
     - 249.8
     - within 3% of 250
   * - drift at -40 and 85 C, % (trim)
     - 4.71
     - 5.59
     - 4.70
     - 5.41
     - 5.03
     - at most 6
   * - least tail headroom at that code, mV (trim)
     - 77
     - 152
     - 159
     - 230
     - 225
     - at least 50
   * - supply current at that code and 27 C, uA (trim)
     - 38.4
     - 35.3
     - 24.9
     - 22.4
     - 22.5
     - 
   * - held error after 250 ns from 0 V, mV (settle)
     - -0.015
     - 0.071
     - -0.031
     - -0.014
     - -0.022
     - magnitude at most 1
   * - held error after 250 ns from vdd / 2, mV (settle_mid)
     - 0.008
     - -0.255
     - -0.138
     - -0.132
     - -0.063
     - magnitude at most 1
   * - held error after 250 ns from vdd, mV (settle_vdd)
     - 1.956
     - -1.825
     - -0.069
     - -1.004
     - -0.423
     - magnitude at most 1
   * - held error after 100 ns from vdd, mV (settle_vdd)
     - 445
     - 151
     - 511
     - -31
     - 110
     - 

The trim bench picks the code at 27 C at the crossing's process, passives and
supply, then runs that code at -40 and 85 C. Its drift and headroom rows
therefore take both temperature ends of each crossing, and its supply
current is that at 27 C.

Out of reach before trim
------------------------

The edge at code 32 leaves the window at four crossings: 179.8 and 182.3 kHz
with high passives at 85 C, and 321.0 and 327.0 kHz with low passives at
-40 C. The edge follows the unit gm over C, and the bias sets gm as about the
inverse of the resistor, so the edge moves with the product of the resistor
and the capacitor. Their process corners alone span 1.673 (the resistor's
+13.8% and -14.8% with the capacitor's +11.5% and -11%), more than the
window's 312.5 / 187.5 = 1.667, and the resistor's temperature coefficient of
0.51e-3/K adds 3% at each end. No centre puts both ends inside the window, so
these crossings are out of reach by analysis before trim. The trim bench
brings every crossing back within 0.59% of 250 kHz, with at least 77 mV of
tail headroom, and the tuning loop brings each back in the field (below).

Tuning at the crossings
-----------------------

The tuning oscillator's bench and the tuning run were run at the five
crossings with ``signoff sim benches/crossings.toml tune_osc`` and ``tune``
(the oscillator as schematic, integrator 1 extracted, 8 MHz clock) on the
design of commit ab4a0c8, before the bias was drawn. The oscillator at code
32:

========================= =========== ====== ========== ========= ========== ========== ===========
Crossing                  Period (us) Ratio  Swing (mV) Droop (%) Delay (ns) Run (uA)   Off (nA)
========================= =========== ====== ========== ========= ========== ========== ===========
ss high hot               27.66       4.972  475        7.80      153        4.37       0.107
ff high hot               27.45       5.003  578        6.48      236        4.18       0.160
ss low cold               15.80       5.071  483        7.59      112        4.79       0.052
ff low cold               14.95       4.888  576        7.17      98         4.66       0.076
ff low hot, low supply    16.96       4.967  478        8.13      148        6.67       0.133
========================= =========== ====== ========== ========= ========== ========== ===========

The tuning run at each crossing:

========================= ===== ===== ========== ========= ====== ============= ============
Crossing                  Code  Trim  Edge (kHz) Error (%) Ratio  Oscillator    Filter (uA)
                                                                  peak (uA)
========================= ===== ===== ========== ========= ====== ============= ============
ss high hot               56    55    253.7      1.49      5.047  8.46          53.2
ff high hot               54    55    247.1      1.15      4.956  8.07          45.0
ss low cold               9     8     252.5      0.99      5.069  4.74          17.7
ff low cold               4     5     247.1      1.15      4.928  4.61          15.8
ff low hot, low supply    17    18    248.0      0.81      4.978  6.61          28.5
========================= ===== ===== ========== ========= ====== ============= ============

The trim column is the trim search's code at the same point. ss high hot and
ff low cold are also corners of signoff/aaf_tune.toml, which ``signoff run``
judges in CI.

Settling from a capacitor left at vdd
-------------------------------------

From a capacitor precharged to vdd the held value misses the 1 mV of the
settle_vdd row at three crossings: +1.96 mV at ss high hot, -1.82 mV at ff
high hot and -1.004 mV at ff low cold. That row is open at tt as well, and
signoff/pending gives the analysis. From 0 V and from vdd / 2 every crossing
holds within 0.26 mV.

Everything else met its limit at every crossing. The attenuation at 1 MHz
falls to 30.8 dB at ff low cold, where the untrimmed edge is 327.0 kHz.
