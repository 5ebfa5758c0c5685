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
     - 179.9
     - 182.3
     - 323.5
     - 329.5
     - 293.0
     - 187.5 to 312.5
   * - passband ripple, dB (ac)
     - 0.68
     - 0.70
     - 0.76
     - 0.79
     - 0.79
     - at most 1
   * - DC gain, dB (ac)
     - -0.28
     - -0.25
     - -0.29
     - -0.27
     - -0.27
     - -0.5 to 0.5
   * - attenuation at 1 MHz, dB (ac)
     - 43.0
     - 43.3
     - 31.2
     - 30.9
     - 33.4
     - at least 30
   * - tail headroom, mV (ac)
     - 236
     - 293
     - 221
     - 273
     - 232
     - at least 50
   * - excess phase of integrator 1, degrees (excess)
     - -0.21
     - -0.29
     - -0.41
     - -0.52
     - -0.56
     - magnitude at most 2
   * - Miller loop phase margins, degrees (loop)
     - 149, 144, 97
     - 144, 140, 93
     - 152, 142, 98
     - 146, 136, 93
     - 149, 136, 96
     - at least 60
   * - unit gm g, uS (bias)
     - 5.94
     - 5.99
     - 8.45
     - 8.56
     - 7.61
     -
   * - tail current, uA (bias)
     - 2.75
     - 2.56
     - 3.06
     - 2.89
     - 4.08
     -
   * - 20 kHz gain after a 10 us supply ramp, dB (startup)
     - -0.33
     - -0.30
     - -0.31
     - -0.28
     - -0.29
     - -0.5 to 0.5
   * - supply current after the ramp, uA (startup)
     - 19.7
     - 18.4
     - 21.8
     - 20.6
     - 29.1
     -
   * - THD at 80 mVpp, % (thd)
     - 0.104
     - 0.093
     - 0.082
     - 0.074
     - 0.069
     - at most 1
   * - THD at 134 mVpp, % (thd)
     - 0.179
     - 0.157
     - 0.140
     - 0.126
     - 0.118
     - at most 1
   * - trim code at the crossing (trim)
     - 28
     - 28
     - 3
     - 2
     - 8
     -
   * - edge at that code, kHz (trim)
     - 249.1
     - 251.6
     - 249.9
     - 250.5
     - 248.7
     - within 3% of 250
   * - tail headroom at that code, mV (trim)
     - 144
     - 211
     - 259
     - 309
     - 274
     - at least 50
   * - supply current at that code, uA (trim)
     - 37.7
     - 34.4
     - 13.9
     - 13.0
     - 21.2
     -

The trim rows carry their own temperatures (-40 and 85 C), so the trim bench
ran at both temperatures of each crossing's process and passives. The table
gives the run at the crossing's own temperature. The other five runs picked
codes 25, 24, 8, 8 and 3 with edges within 1.3% of 250 kHz and at least
215 mV of tail headroom.

Out of reach before trim
------------------------

The edge at code 16 leaves the window at four crossings: 179.9 and 182.3 kHz
with high passives at 85 C, and 323.5 and 329.5 kHz with low passives at
-40 C. The edge follows the unit gm over C, and the bias sets gm as about the
inverse of the resistor, so the edge moves with the product of the resistor
and the capacitor. Their process corners alone span 1.68 (the resistor's
+13.8% and -14.8% with the capacitor's +11.5% and -11%), more than the
window's 312.5 / 187.5 = 1.667, and the resistor's temperature coefficient of
0.51e-3/K adds 3% at each end. No centre puts both ends inside the window, so
these crossings are out of reach by analysis before trim, and no row holds
them at code 16. The trim bench brings every crossing back within 1.3% of
250 kHz, with at least 144 mV of tail headroom, as the table shows.

Everything else met its limit at every crossing. The attenuation at 1 MHz
falls to 30.9 dB at ff low cold, where the untrimmed edge is 329.5 kHz; at
the trimmed code the edge is back at 250.5 kHz.
