# gable-leap

gable-leap is an anti-alias filter for SKY130 that sits in front of the SAR converter of a low-power microcontroller. It is a third-order leapfrog gm-C lowpass with a 0.5 dB Chebyshev response and a 250 kHz ripple-band edge, and it drives the converter's 2 pF sampling capacitor from a single 1.62 to 1.98 V supply.

Every integrator is a two-input Miller integrator (F. Matsumoto, *Configuration of Low-Power High-Frequency Monolithic Active RC Filters*, doctoral thesis, 1996, in Japanese, Section 4.2, with the diode-connected load of Realization II in Section 4.3). Each transconductor is an NMOS pair whose in-phase drain feeds node x, where a PMOS diode sits, and whose antiphase drain feeds the output, where a matched PMOS feedback device mirrors x. With the two drain currents equal and opposite (k = 1), node x is a virtual ground and the right-half-plane zero of the OTA-Miller integrator cancels whatever the feedback device's gm is, so no current is spent on a large feedback transconductance.

```
        +---[2 units]---+        +--[1 unit]--+          +--[1 unit]--+
 in ----+  (in, v1)     |        |  (v1, v3)  |          |  (v2, v3)  |
 10 kOhm|               v        |            v          |            v
        |          +---------+   |       +--------+      |       +--------+     +----+
        |          | int1    |---+- v1 ->| int2   |--+-- | v2 -->| int3   |--+->| SF |--> out, 2 pF
        |  (v1,v2) | C1 7.3p |           | C2 5p  |  |           | C3 7.3p|  |  +----+
        +--[1 unit]+---------+           +--------+  |           +--------+  |
                                                      +------ to int1      v3 back to int2, int3
 aaf_bias: constant-gm beta multiplier on res_high_po, start-up, en, trim[3:0] -> nbias (tails), nsf (follower sink)
```

The ladder equations are C1 s v1 = 2g (in - v1) + g (v1 - v2), C2 s v2 = g (v1 - v3) and C3 s v3 = g (v2 - v3). Every pair compares two signals, so at DC all three outputs sit at the input's level and the gain is one. The unit g is set by the bias, whose reference device has the current density of a pair device, so g follows 1/R of the bias resistor and the edge follows 1/(R C).

## Results

From `signoff run signoff/aaf.toml` on 2026-12-24, every block simulated as its schematic (no layout is extracted yet and the model is not built), trim code 8, VCM 1.0 V. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). The verdict is SIGNOFF OPEN: every row that was measured is met, and the items in signoff/pending are not built yet.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| ripple-band edge (kHz) | 187.5 to 312.5 | 237.5 | 198.8 | 291.4 |
| passband ripple (dB) | at most 1.0 | 0.59 | 0.56 | 0.67 |
| DC gain (dB) | -0.5 to 0.5 | -0.34 | -0.36 | -0.34 |
| attenuation at 1 MHz (dB) | at least 30 | 43.0 | 49.4 | 36.3 |
| least attenuation, 1 to 20 MHz (dB) | at least 30 | 43.0 | 49.4 | 36.3 |
| excess phase of integrator 1 (degrees, magnitude) | at most 2 | 0.07 | 0.09 | 0.49 |
| THD, 80 mVpp at 50 kHz (%) | at most 1 | 0.10 | 0.10 | 0.22 |
| supply current (uA) | at most 30 | 24.8 | | |
| output offset sigma, 30 samples (mV) | at most 5 | 3.46 | | |
| 1 MHz tone below 20 kHz tone, transient (dB) | at least 30 | 43.0 | 49.5 | 36.3 |
| Miller loop phase margins (degrees) | at least 60 | 151, 154, 113 | 149, 156, 111 | 158, 152, 116 |
| 20 kHz gain after a 10 us supply ramp (dB) | -0.5 to 0.5 | -0.37 | -0.40 | -0.36 |
| output noise, 10 Hz to 250 kHz (uV, stretch) | at most 150 | 109 | | |
| model's edge against the transistors (%) | at most 3 | not built | | |
| dynamic range (dB, stretch) | at least 50 | not built | | |

The project's own rows, from the same run:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| supply current after the ramp against its operating point (%) | at most 3 | 0.01 | 0.01 | 0.05 |
| supply current with en low (nA) | at most 100 | 4.4 | 3.6 | 3.3 |
| supply current after en rises against its operating point (%) | at most 3 | 0.01 | 0.01 | 0.05 |
| 20 kHz gain after en rises (dB) | -0.5 to 0.5 | -0.37 | -0.40 | -0.36 |
| integrator 1 tail headroom above vdsat (mV) | at least 50 | 157 | 202 | 88 |

The excess phase row is taken on the schematic, while the specification asks for the extracted layout, which is not drawn yet. The crossings of the specification's ranges have not been run. doc/response.png shows the response at tt from `make plots` (ac bench, schematic).

![response at tt](doc/response.png)

## Ports

| pin | direction | function |
|---|---|---|
| in | input | signal around VCM (1.0 V), driven through 10 kOhm |
| out | output | into the 2 pF sampling load, one follower Vgs below VCM (0.558 V at tt from the offset bench without mismatch) |
| en | static input | high turns the filter on; low turns every current off |
| trim3..trim0 | static input | bias trim, code 8 (1000) nominal; a set bit shorts its resistor segment, raising the edge by about 2.6% a step (ac bench at tt on the schematic, run at codes 8 and 9) |
| vdd, vss | supply | 1.62 to 1.98 V |

## Use

The project needs ngspice 45, the SKY130 kit (sky130A) under `PDK_ROOT`, GNU make, Python 3.11 with pip, and `signoff`, the sign-off command installed on these machines, which judges every row against the locked limits. Only a SIGNOFF PASS is signed off. A fresh machine needs two commands from the repository root:

    make          # the main job: the whole filter at tt, ac and transient benches
    make check    # the tests: pytest on the measurement package, then signoff run on every configuration

Both first install the Python packages in requirements.txt. CI runs `.ci/run`, which prints signoff/pending and then runs `make check`. `make bias` prints the bias figures (unit gm, currents, tail headroom) at tt, and `make plots` redraws doc/response.png.

## Files

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE cell a file: aaf_bias, aaf_int1, aaf_int2, aaf_int3, aaf_sf, and the composition aaf_top with its estimated wire loads |
| benches/ | plain ngspice decks, one a bench, named as the rows name them |
| aaf/ | the measurement package that the benches' post scripts run |
| tests/ | pytest tests of the package with known answers, their decks in tests/cases/, and the planted fault in tests/faults/ |
| signoff/ | aaf.toml, the locked limits it includes, and pending, the open items |
| doc/ | the design review table, the design failures, and the plot script |

The measurement package reads ngspice's raw files with its own short numpy reader, which checks the header's point and variable counts against the data and refuses a file cut short or garbled. spicelib was not used because it is GPL-3.0 and pulls in matplotlib and scipy, while the short reader keeps the package to numpy and names the fault it finds.

The planted fault moves the antiphase drain of one of integrator 1's (in, fb) pairs from the output to x. The fault check applies it to a copy and expects the excess phase row to fail.
