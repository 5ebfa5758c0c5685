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

The Verilog-A integrator model (model/aaf_integrator.va, compiled by OpenVAF with `make model`) carries the records that are too long for CI. Each of its two pairs gives n itail tanh(gm vd / itail), with n = 2 for integrator 1's input pair, and each tail follows the pairs' common mode and falls off where it leaves saturation. The output has a static current with conductance and curvature about its level, a range limit where the mirror and tail leave saturation, a parasitic pole, and an integrating capacitance that follows the output level. Half of each tail flows through the mirror's diode, so x moves as the tails change with the common mode, and the capacitor's bottom plate and the mirror's gates on x pass that to the output. The model carries this current from the diode's resistance, the capacitance on x, and the rate at which the tails' current on x changes with the common mode. The model bench (`python3 -m aaf.model`, bench model in signoff/aaf.toml) fits every parameter at the corner from the transistors of the same netlist: gm and tail from a DC sweep of the input difference with the output held by a source (held1 to held3), the tails from a sweep of the common mode, the output current and range from a sweep of the held output's level, the diode's resistance and the tails' current on x from x in the same sweeps, the capacitance on x from an ac point with the common mode 0.3 V low, and capacitance and pole from the opened ac response (the excess bench for integrator 1, open2 and open3) at five output levels. It then runs the model filter (benches/model_filter.spice: the three model integrators with the real bias, follower, 10 kOhm source and 2 pF load) and the transistor ac, thd and noise benches, and prints the edge on both, the THD at 80 mVpp on both, the model's 1%-THD amplitude, the transistors' THD at that amplitude, and the dynamic range. Every figure it prints names the model and the netlist of its fit. `make records` runs the long records on the model at the three corners (THD against amplitude and frequency, a spectrum of 2^14 points, the edge at every trim code against the trim search's transistor runs) and writes doc/records.rst and its plots.

doc/datasheet.rst is the IP's datasheet: ports, operating conditions, electrical characteristics over the corners, trim, start-up, supply rejection, settling into the converter's switched sampling capacitor, and typical curves.

## Results

From `signoff run signoff/aaf.toml` and `signoff run signoff/aaf_int1.toml` on 2026-12-24, with integrator 1 as its extracted layout (capacitance only) and the other cells as schematics with estimated wire loads, trim code 16 and VCM 1.0 V. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). aaf_int1 ends SIGNOFF PASS (no DRC error, LVS match, excess phase met). aaf ends SIGNOFF PASS, and both of its planted faults are caught. Only the start-up tuning loop, which the specification defers, stays in signoff/pending. The model rows come from the model bench, whose fit takes integrator 1 extracted and the other integrators as schematics.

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
| model's edge against the transistors (%) | at most 3 | 0.44 | 0.40 | 0.39 |
| dynamic range, model (dB, stretch) | at least 50 | 68.6 | 67.5 | 68.0 |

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
| model's THD over the transistors', 80 mVpp at 50 kHz | 0.667 to 1.5 | 1.09 | 0.99 | 1.32 |

The edge's sigma at tt comes from `signoff sim signoff/aaf.toml ac --corner tt --samples 30` (234.0 to 243.5 kHz), and at slow and fast from the edge_mismatch samples of the run. The datasheet lists the codes that the trim bench picks and the supply current at each. The dynamic range is the output amplitude of the model's 1%-THD tone at 50 kHz over the transistors' noise, and the transistor thd bench at that tone's input gives 1.10, 0.93 and 1.04% at tt, slow and fast (model bench).

The layout moved these rows. The schematic figures come from `signoff sim signoff/aaf.toml BENCH --corner C --schematic`, the extracted ones from the run above.

| row | tt schematic | tt extracted | slow schematic | slow extracted | fast schematic | fast extracted |
|---|---|---|---|---|---|---|
| ripple-band edge (kHz) | 240.7 | 238.2 | 200.3 | 198.5 | 298.0 | 294.8 |
| passband ripple (dB) | 0.63 | 0.69 | 0.59 | 0.64 | 0.69 | 0.75 |
| attenuation at 1 MHz (dB) | 38.7 | 38.3 | 43.6 | 42.5 | 32.8 | 32.9 |
| excess phase of integrator 1 (degrees, signed) | -0.33 | -0.37 | -0.13 | -0.16 | -0.60 | -0.63 |
| Miller loop 1 phase margin (degrees) | 146 | 148 | 146 | 148 | 147 | 149 |

Most of the edge's fall comes from 331 fF that Magic extracts between v1 and cx around the five MIM units, 4.5% of C1. Integrators 2 and 3 carry the same share as an estimated load in ip/aaf_wires.spice, so that they do not move the edge again once drawn. The resistor at code 16 was set from the edge at tt with those loads and integrator 1 extracted.

At the crossings of the specification's ranges (doc/crossings.rst, `make crossings`), the edge at code 16 leaves the window where the passives' process spread and their temperature coefficient add. This is out of reach before trim, because the passives' process spread alone (1.68) exceeds the window (1.667), and the trim brings each crossing back (datasheet, Trim).

![response at the trimmed code and at code 16](doc/response.png)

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

The project needs ngspice 45, OpenVAF (for the model), Magic and Netgen, KLayout with its Python module (`$PYTHON_EXE`) for the layout picture, the SKY130 kit (sky130A) under `PDK_ROOT`, GNU make, Python 3.11 with pip, and `signoff`, the sign-off command installed on these machines, which judges every row against the locked limits. Only a SIGNOFF PASS is signed off. A fresh machine needs two commands from the repository root:

    make          # the main job: integrator 1's layout and the model, then the whole filter at tt, ac and transient benches
    make check    # the tests: pytest on the measurement package, then signoff run on every configuration

Both first install the Python packages in requirements.txt. CI runs `.ci/run`, which prints signoff/pending and then runs `make check`. `make layout` builds build/layout/aaf_int1.gds, `make bias` prints the bias figures (unit gm, currents, tail headroom) at tt, `make crossings` runs each block's shortest bench at the crossings into build/crossings.log (about 4 minutes), `make plots` runs the ac bench at the three corners and the trim bench at each corner's own temperature and redraws doc/response.png and doc/int1_layout.png (about half a minute), `make supply-plots` runs the psrr and settle benches at the three corners and redraws doc/psrr.png and doc/settle.png (about a minute), and `make records` runs the model's long records and rewrites doc/records.rst, doc/linearity.png, doc/spectrum.png and doc/trim.png (about half an hour on three cores).

## Files

| folder | contents |
|---|---|
| ip/ | one SPICE cell a file: aaf_bias (typed out by aaf_bias.py, which holds its sizes), aaf_int1, aaf_int2, aaf_int3 and aaf_sf, and the compositions aaf_top and aaf_wires (the estimated wire loads) |
| layout/ | aaf_int1.tcl, the Magic script that draws integrator 1 |
| model/ | aaf_integrator.va, the Verilog-A integrator model |
| benches/ | plain ngspice decks, one a bench, named as the rows name them; the model filter and its decks; crossings.toml and records.toml, the configurations that `make crossings` and `make records` run |
| aaf/ | the measurement package that the benches' post scripts run, the trim search, the model bench and the long records |
| tests/ | pytest tests of the package with known answers, their decks in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | aaf.toml and aaf_int1.toml, the locked limits they include, and pending, the open items |
| doc/ | the datasheet, the design review table, the design failures, the crossings record, the long records (written by records.py) and the plot scripts |

The measurement package reads ngspice's raw files with its own short numpy reader, which checks the header's point and variable counts against the data and refuses a file cut short or garbled. spicelib was not used because it is GPL-3.0, and the short reader names the fault it finds.

Three faults are planted. One moves the antiphase drain of integrator 1's first (in, fb) pair from the output to x, in the schematic and the layout alike, and the fault check expects the excess-phase row of signoff/aaf.toml to fail. The other wires the drain shared by two feedback fingers of integrator 1's mirror row to x in the layout script, and the fault check expects LVS in signoff/aaf_int1.toml to fail. The third puts integrator 2's capacitor plate on ground instead of on its x node in the filter's top level, a slip from plain gm-C habit that integrator 2's own opened bench does not see. The fault check expects model_agreement to fail. In the run above the transistors' edge moved to 346.5 kHz at tt while the model, fitted from the integrators' own benches, stayed at 239.2 kHz, an error of 30.3 to 31.2% over the corners.
