Crossings of the specification's ranges
=======================================

The locked corners take process, passives, supply and temperature together
(slow: ss, passives high, 1.62 V, -40 C; fast: ff, passives low, 1.98 V,
85 C). A part can also sit where the passives' process spread and their
temperature coefficient add, or where a fast process meets a low supply. Each
block's shortest bench was run once at five such crossings, outside CI, with
``make crossings`` on 2026-12-24. That target runs ``signoff sim
benches/crossings.toml BENCH --corner CROSSING --samples 0`` for every bench
below and writes build/crossings.log. benches/crossings.toml includes
signoff/aaf.toml and adds the five corners, so the same cells, extracted
integrator 1 and benches are simulated. Trim is at code 16 unless a row says
otherwise. No mismatch was simulated.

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
     - 180.8
     - 182.9
     - 322.7
     - 328.1
     - 291.9
     - 187.5 to 312.5
   * - passband ripple, dB (ac)
     - 0.65
     - 0.66
     - 0.72
     - 0.75
     - 0.75
     - at most 1
   * - DC gain, dB (ac)
     - -0.28
     - -0.25
     - -0.29
     - -0.27
     - -0.27
     - -0.5 to 0.5
   * - attenuation at 1 MHz, dB (ac)
     - 42.6
     - 43.1
     - 31.0
     - 30.8
     - 33.2
     - at least 30
   * - tail headroom, mV (ac)
     - 228
     - 285
     - 214
     - 267
     - 221
     - at least 50
   * - excess phase of integrator 1, degrees (excess)
     - -0.22
     - -0.29
     - -0.42
     - -0.53
     - -0.58
     - magnitude at most 2
   * - Miller loop phase margins, degrees (loop)
     - 149, 145, 97
     - 144, 141, 93
     - 152, 144, 97
     - 146, 138, 93
     - 150, 138, 96
     - at least 60
   * - unit gm g, uS (bias)
     - 6.17
     - 6.22
     - 8.78
     - 8.90
     - 7.90
     -
   * - tail current, uA (bias)
     - 2.96
     - 2.75
     - 3.28
     - 3.09
     - 4.41
     -
   * - 20 kHz gain after a 10 us supply ramp, dB (startup)
     - -0.33
     - -0.30
     - -0.31
     - -0.28
     - -0.29
     - -0.5 to 0.5
   * - supply current after the ramp, uA (startup)
     - 21.2
     - 19.8
     - 23.4
     - 22.1
     - 31.4
     -
   * - THD at 80 mVpp, % (thd)
     - 0.106
     - 0.090
     - 0.083
     - 0.073
     - 0.073
     - at most 1
   * - THD at 134 mVpp, % (thd)
     - 0.183
     - 0.153
     - 0.141
     - 0.124
     - 0.125
     - at most 1
   * - trim code at the crossing (trim)
     - 28
     - 28
     - 3
     - 2
     - 8
     -
   * - edge at that code, kHz (trim)
     - 251.1
     - 252.6
     - 249.0
     - 249.5
     - 247.6
     - within 3% of 250
   * - tail headroom at that code, mV (trim)
     - 130
     - 199
     - 254
     - 305
     - 265
     - at least 50
   * - supply current at that code, uA (trim)
     - 40.9
     - 37.2
     - 14.8
     - 13.8
     - 22.8
     -

The trim rows carry their own temperatures (-40 and 85 C), so the trim bench
ran at both temperatures of each crossing's process and passives. The table
gives the run at the crossing's own temperature. The other five runs picked
codes 25, 24, 8, 8 and 3 with edges within 1% of 250 kHz and at least
205 mV of tail headroom.

Out of reach before trim
------------------------

The edge at code 16 leaves the window at four crossings: 180.8 and 182.9 kHz
with high passives at 85 C, and 322.7 and 328.1 kHz with low passives at
-40 C. The edge follows the unit gm over C, and the bias sets gm as about the
inverse of the resistor, so the edge moves with the product of the resistor
and the capacitor. Their process corners alone span 1.68 (the resistor's
+13.8% and -14.8% with the capacitor's +11.5% and -11%), more than the
window's 312.5 / 187.5 = 1.667, and the resistor's temperature coefficient of
0.51e-3/K adds 3% at each end. No centre puts both ends inside the window, so
these crossings are out of reach by analysis before trim, and no row holds
them at code 16. The trim bench brings every crossing back within 1.1% of
250 kHz, with at least 130 mV of tail headroom, as the table shows.

Everything else met its limit at every crossing. The attenuation at 1 MHz
falls to 30.8 dB at ff low cold, where the untrimmed edge is 328.1 kHz; at
the trimmed code the edge is back at 249.5 kHz.
