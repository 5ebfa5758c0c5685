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
 aaf_bias: constant-gm beta multiplier on res_high_po, start-up, en, trim[4:0] -> nbias (tails), nsf (follower sink)
```

The ladder equations are C1 s v1 = 2g (in - v1) + g (v1 - v2), C2 s v2 = g (v1 - v3) and C3 s v3 = g (v2 - v3). Every pair compares two signals, so at DC all three outputs sit at the input's level and the gain is one. The unit g is set by the bias, whose reference device has the current density of a pair device, so g follows 1/R of the bias resistor and the edge follows 1/(R C).

Every pair device is two fingers of nfet_01v8_lvt W 1.25 L 7.5, and the bias reference and its K device are arrays of the same finger (three in series by three in parallel, and four such), so pairs and reference share one model bin and one current density. A pair device runs at gm/Id of 9.4 per volt at tt (bias bench). Mismatch in a device that every pair shares moves every gm together, so those devices carry the area: the reference arrays, the PMOS copies (two by two of W 4 L 20) and the nbias diode (three by three of the tail unit). The spread bench shifts each of them by its own one-sigma threshold and reads the edge; the reference still gives the largest share, 0.45% of the edge. ip/aaf_bias.spice is typed out by ip/aaf_bias.py, which holds its sizes.

The bias resistor is a fixed part of 0.61 R and five binary segments of 0.026 R (R is the resistance at code 16), each shorted by an NMOS switch that its trim bit drives. Because the pairs move toward weak inversion as R grows, the edge does not follow 1/R: the ac bench at tt gives 175 kHz at code 0, 238.2 kHz at code 16 and 371 kHz at code 31, with steps of 1.5% near code 0, 2.3% near code 16 and 3.9% near code 31. The trim bench (`python3 -m aaf.trim`) searches the 32 codes for the edge nearest 250 kHz, by bisection on the ac bench, and prints the code, its edge and error, the tail headroom, and the supply current from the iq bench at that code.

Integrator 1 is drawn by layout/aaf_int1.tcl, a Magic script that places the kit's device generators and paints its own wires: the three pairs interdigitated ABBA with their tails beside them and dummies at both ends in a substrate ring, the six mirror devices in one common-centroid row (D F F D D F F D D F F D) in an n-well ring, and C1 as five MIM units of 27 um on one shared bottom plate. Every port is a label on metal, and x and cx stay apart inside the cell. The cell is 14,051 um2. signoff/aaf_int1.toml checks its DRC and LVS and runs the excess-phase row on its extracted netlist, and signoff/aaf.toml uses the same extracted netlist in every filter row. The estimated wire loads between the cells are in ip/aaf_wires.spice, which aaf_top and the opened benches share.

![integrator 1](doc/int1_layout.png)

## Results

From `signoff run signoff/aaf.toml` and `signoff run signoff/aaf_int1.toml` on 2026-12-24, with integrator 1 as its extracted layout (capacitance only) and the other cells as schematics with estimated wire loads, trim code 16 and VCM 1.0 V. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). aaf_int1 ends SIGNOFF PASS (no DRC error, LVS match, excess phase met). aaf ends SIGNOFF OPEN: every row that was measured is met, and model_agreement waits on the model, which is not built.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| ripple-band edge (kHz) | 187.5 to 312.5 | 238.2 | 198.5 | 294.8 |
| passband ripple (dB) | at most 1.0 | 0.69 | 0.64 | 0.75 |
| DC gain (dB) | -0.5 to 0.5 | -0.27 | -0.29 | -0.26 |
| attenuation at 1 MHz (dB) | at least 30 | 38.3 | 42.5 | 32.9 |
| least attenuation, 1 to 20 MHz (dB) | at least 30 | 38.3 | 42.5 | 32.9 |
| excess phase of integrator 1, extracted (degrees, magnitude) | at most 2 | 0.37 | 0.16 | 0.63 |
| THD, 80 mVpp at 50 kHz (%) | at most 1 | 0.084 | 0.123 | 0.067 |
| supply current (uA) | at most 30 | 22.1 | | |
| output offset sigma, 30 samples (mV) | at most 5 | 2.93 | | |
| 1 MHz tone below 20 kHz tone, transient (dB) | at least 30 | 38.3 | 42.5 | 32.9 |
| Miller loop phase margins (degrees) | at least 60 | 148, 142, 95 | 148, 147, 95 | 149, 138, 96 |
| 20 kHz gain after a 10 us supply ramp (dB) | -0.5 to 0.5 | -0.30 | -0.33 | -0.27 |
| output noise, 10 Hz to 250 kHz (uV, stretch) | at most 150 | 66.8 | | |
| model's edge against the transistors (%) | at most 3 | not built | | |
| dynamic range (dB, stretch) | at least 50 | not built | | |

The project's own rows, from the same run:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| supply current after the ramp against its operating point (%) | at most 3 | 0.004 | 0.003 | 0.005 |
| supply current with en low (nA) | at most 100 | 5.2 | 3.9 | 1.5 |
| supply current after en rises against its operating point (%) | at most 3 | 0.004 | 0.004 | 0.005 |
| 20 kHz gain after en rises (dB) | -0.5 to 0.5 | -0.30 | -0.33 | -0.27 |
| integrator 1 tail headroom above vdsat (mV) | at least 50 | 246 | 253 | 222 |
| edge of each of 30 mismatch samples (kHz) | 187.5 to 312.5 | | 193.7 to 204.6 | 291.2 to 299.9 |
| edge's sigma over 30 mismatch samples (%) | printed | 0.90 | 1.21 | 0.63 |
| THD, 134 mVpp at 50 kHz (%) | at most 1 | 0.14 | 0.21 | 0.11 |
| edge at the trimmed code against 250 kHz, -40 and 85 C (%) | at most 3 | 0.69, 0.02 | 0.69, 0.43 | 0.21, 0.33 |
| tail headroom at the trimmed code, -40 and 85 C (mV) | at least 50 | 263, 203 | 218, 130 | 305, 266 |

The edge's sigma at tt comes from `signoff sim signoff/aaf.toml ac --corner tt --samples 30` (234.0 to 243.5 kHz), and at slow and fast from the edge_mismatch samples of the run. The trim bench picked these codes, with the supply current from the iq bench at each:

| corner | code at -40 C | supply current (uA) | code at 85 C | supply current (uA) |
|---|---|---|---|---|
| tt | 16 | 17.7 | 20 | 30.6 |
| slow | 25 | 22.5 | 28 | 40.9 |
| fast | 2 | 13.8 | 8 | 23.2 |

Raising gm by trim raises the current about as gm squared, so a part trimmed at the slow corner and 85 C draws 40.9 uA. The specification's 30 uA holds at the typical corner and 27 C, where the filter draws 22.1 uA at code 16 and 24.1 uA at the code that the trim bench picks there (code 18).

The layout moved these rows. The schematic figures come from `signoff sim signoff/aaf.toml BENCH --corner C --schematic`, the extracted ones from the run above.

| row | tt schematic | tt extracted | slow schematic | slow extracted | fast schematic | fast extracted |
|---|---|---|---|---|---|---|
| ripple-band edge (kHz) | 240.7 | 238.2 | 200.3 | 198.5 | 298.0 | 294.8 |
| passband ripple (dB) | 0.63 | 0.69 | 0.59 | 0.64 | 0.69 | 0.75 |
| attenuation at 1 MHz (dB) | 38.7 | 38.3 | 43.6 | 42.5 | 32.8 | 32.9 |
| excess phase of integrator 1 (degrees, signed) | -0.33 | -0.37 | -0.13 | -0.16 | -0.60 | -0.63 |
| Miller loop 1 phase margin (degrees) | 146 | 148 | 146 | 148 | 147 | 149 |

Most of the edge's fall comes from 331 fF that Magic extracts between v1 and cx around the five MIM units, 4.5% of C1. Integrators 2 and 3 carry the same share as an estimated load in ip/aaf_wires.spice, so that they do not move the edge again once drawn. The resistor at code 16 was set from the edge at tt with those loads and integrator 1 extracted.

At the crossings of the specification's ranges (doc/crossings.rst, `make crossings`), the edge at code 16 leaves the window where the passives' process spread and their temperature coefficient add: 180.8 and 182.9 kHz with high passives at 85 C, 322.7 and 328.1 kHz with low passives at -40 C. This is out of reach before trim, because the passives' process spread alone (1.68) exceeds the window (1.667). The trim bench brings each crossing within 1.1% of 250 kHz. doc/response.png shows the response at tt from `make plots` (ac bench, extracted integrator 1).

![response at tt](doc/response.png)

### Supply rejection and settling

Two benches have no limit and feed the datasheet's curves: psrr, the gain from vdd to out with the input held at VCM through its 10 kOhm, and settle, the output settling into the SAR's 2 pF sampling capacitor. In settle the fixed load of filter.spice becomes that capacitor, reset to 0 V by an nfet (W 1, L 0.15) and connected to out 10 ns after the reset opens by a transmission gate (nfet W 2, pfet W 4, L 0.15), all with 2 ns edges. Acquisition time counts from the middle of the gate's edge, and the error is the capacitor's voltage less the output's mean over the microsecond before the switch closes. The figures come from `make supply-plots` on 2026-12-24, with integrator 1 extracted as in the rows above.

| figure | tt | slow | fast |
|---|---|---|---|
| gain from vdd to out at 1 kHz (dB) | -31.4 | -30.7 | -31.9 |
| gain from vdd to out at 100 kHz (dB) | -1.99 | -0.60 | -3.61 |
| gain from vdd to out at 1 MHz (dB) | -0.19 | -0.28 | -0.16 |
| peak gain from vdd to out (dB) | 5.08 | 5.04 | 5.11 |
| frequency of the peak (kHz) | 244.7 | 204.3 | 302.0 |
| sampling capacitor's error after 100 ns (mV) | 30.6 | 28.3 | 34.3 |
| sampling capacitor's error after 250 ns (mV) | 7.95 | 14.23 | 2.64 |
| sampling capacitor's error after 500 ns (mV) | -3.10 | -4.55 | -1.96 |
| sampling capacitor's error after 1000 ns (mV) | -2.17 | -3.13 | -1.46 |

Every integrator's capacitor has its bottom plate on x, which the diode-connected PMOS holds one source-gate voltage below vdd, so the ladder takes vdd as its reference and out follows vdd by 1 - H, where H is the filter's response from in. The rejection at low frequency is set by the shortfall of the DC gain (1 - H is -30 dB at DC), vdd passes at 0 dB above the edge, and near the edge the two add to the peak, as 1 - H of an ideal 0.5 dB Chebyshev peaks at +5.14 dB at 1.035 times its edge. In copies of the psrr run with each integrator's supply pin moved in turn to a quiet source, x3 alone carries vdd above the edge (C3 sits on v3), the three x nodes share the peak, and the rest of the filter stays below -31 dB up to 1 MHz.

Closing the switch shares the output's charge with the empty capacitor, and out falls to 0.19 V at tt. The follower's gate capacitance, 2.0 pF at tt, lies almost wholly between v3 and out, because its source and p-well are both on out, so v3 falls 244 mV with it. The capacitor overshoots within the first 100 ns, and the ladder then settles from the kick at its own poles, more slowly than a microsecond, so the error is still negative at 1 us.

![gain from vdd to out](doc/psrr.png)

![settling into the sampling capacitor](doc/settle.png)

## Ports

| pin | direction | function |
|---|---|---|
| in | input | signal around VCM (1.0 V), driven through 10 kOhm |
| out | output | into the 2 pF sampling load, one follower Vgs below VCM (0.579 V at tt from the offset bench without mismatch) |
| en | static input | high turns the filter on; low turns every current off |
| trim4..trim0 | static input | bias trim, code 16 (10000) nominal; a set bit shorts its resistor segment, raising the edge by 1.5 to 3.9% a step |
| vdd, vss | supply | 1.62 to 1.98 V |

A trim code is chosen by measuring the edge (or the response at one frequency near it) and taking the code nearest 250 kHz, as the trim bench does.

## Use

The project needs ngspice 45, Magic and Netgen, KLayout with its Python module (`$PYTHON_EXE`) for the layout picture, the SKY130 kit (sky130A) under `PDK_ROOT`, GNU make, Python 3.11 with pip, and `signoff`, the sign-off command installed on these machines, which judges every row against the locked limits. Only a SIGNOFF PASS is signed off. A fresh machine needs two commands from the repository root:

    make          # the main job: integrator 1's layout, then the whole filter at tt, ac and transient benches
    make check    # the tests: pytest on the measurement package, then signoff run on every configuration

Both first install the Python packages in requirements.txt. CI runs `.ci/run`, which prints signoff/pending and then runs `make check`. `make layout` builds build/layout/aaf_int1.gds, `make bias` prints the bias figures (unit gm, currents, tail headroom) at tt, `make crossings` runs each block's shortest bench at the crossings into build/crossings.log (about 4 minutes), `make plots` redraws doc/response.png and doc/int1_layout.png, and `make supply-plots` runs the psrr and settle benches at the three corners and redraws doc/psrr.png and doc/settle.png (about a minute).

## Files

| folder | contents |
|---|---|
| ip/ | one SPICE cell a file: aaf_bias (typed out by aaf_bias.py, which holds its sizes), aaf_int1, aaf_int2, aaf_int3 and aaf_sf, and the compositions aaf_top and aaf_wires (the estimated wire loads) |
| layout/ | aaf_int1.tcl, the Magic script that draws integrator 1 |
| benches/ | plain ngspice decks, one a bench, named as the rows name them, and crossings.toml, the configuration that `make crossings` runs |
| aaf/ | the measurement package that the benches' post scripts run, and the trim search |
| tests/ | pytest tests of the package with known answers, their decks in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | aaf.toml and aaf_int1.toml, the locked limits they include, and pending, the open items |
| doc/ | the design review table, the design failures, the crossings record, and the plot scripts |

The measurement package reads ngspice's raw files with its own short numpy reader, which checks the header's point and variable counts against the data and refuses a file cut short or garbled. spicelib was not used because it is GPL-3.0 and pulls in matplotlib and scipy, while the short reader keeps the package to numpy and names the fault it finds.

Two faults are planted. One moves the antiphase drain of integrator 1's first (in, fb) pair from the output to x, in the schematic and the layout alike, and the fault check expects the excess-phase row of signoff/aaf.toml to fail. The other wires the drain shared by two feedback fingers of integrator 1's mirror row to x in the layout script, and the fault check expects LVS in signoff/aaf_int1.toml to fail.
