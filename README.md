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
 aaf_bias: constant-gm beta multiplier on res_high_po, start-up, en, trim[5:0] -> nbias (tails), nsf (follower sink), park
```

The ladder equations are C1 s v1 = 2g (in - v1) + g (v1 - v2), C2 s v2 = g (v1 - v3) and C3 s v3 = g (v2 - v3). Every pair compares two signals, so at DC all three outputs sit at the input's level and the gain is one. The unit g is set by the bias, whose reference device has the current density of a pair device, so g follows 1/R of the bias resistor and the edge follows 1/(R C).

Every pair device is two fingers of nfet_01v8_lvt W 1.25 L 9.5, and the bias reference and its K device are arrays of the same finger (four in series by four in parallel, and two such), so pairs and reference share one current density. The pairs run in strong inversion at tt: gm/Id is 7.5 per volt at tt, 10.9 at slow and 5.4 at fast (bias bench, on the schematic). A constant-gm bias holds gm as the mobility rises at cold, so the slow corner sits in moderate inversion. K is 2 rather than 4 because a constant-gm cell's gm R moves between 2 (1 - 1/sqrt(K)) in strong inversion and ln K in weak inversion, and the two lie closer together for a small K, so the edge of a part trimmed once drifts less with temperature (doc/failures.rst). Mismatch in a device that every pair shares moves every gm together, so those devices carry the area: the reference arrays, the PMOS copies (two by two of W 4 L 20) and the nbias diode (three by three of the W 15 L 4 tail unit). The spread bench shifts each of them by its own one-sigma threshold and reads the edge (`make spread`, tt, on the schematic): 0.84% in all, with 0.50% from the reference and 0.43% from the PMOS mirror. ip/aaf_bias.spice is typed out by ip/aaf_bias.py, which holds its sizes.

The bias resistor is 66.55 kOhm at code 32, a fixed part of 0.5974 R and six binary segments of 0.01299 R (R is the resistance at code 32), each shorted by an NMOS switch that its trim bit drives. It is built of unit res_high_po strips of W 0.69 L 2.55, each two trim steps, so that the segments track the fixed part: 23 strips for the fixed part, the segments as strips in series and the one-step segment as two strips in parallel. The ac bench with all five cells extracted gives 174.5 kHz at code 0 and 384.6 kHz at code 63 at tt (143.1 to 315.9 kHz at slow, 218.1 to 424.4 kHz at fast; `signoff sim signoff/aaf.toml ac --at code=0,63` on commit 85bec8c). At code 63 the tail headroom falls to 39 mV at tt and to -42 mV at fast, so the top codes serve only parts whose edge at code 32 is low; no trim or tuning search run here picked a code above 55. The kit's poly resistor makes its thermal noise in .noise: the resistor_noise bench gives one strip a noise temperature equal to the corner's own (300.15, 233.15 and 358.15 K at tt, slow and fast; `signoff sim signoff/aaf.toml resistor_noise --corner tt,slow,fast` on 2026-12-25), so the noise bench carries the bias resistor's noise. The trim bench (command bench trim) searches the 64 codes by bisection on the ac bench at 27 C, at the corner's own process, passives and supply, as a part is trimmed at test. It then runs the same code at -40 and 85 C and prints the edge, its error against 250 kHz, the tail headroom and the supply current there.

With en low the bias's park line drives a small NMOS on each integrator's output and on out to vss, and a small PMOS on each x to vdd, so the follower is off, every mirror is off and the filter wakes from known nodes. The enable bench takes the off current once the nodes have settled and prints the wake-up time.

The follower is an lvt W 12 L 2 in its own p-well over deep n-well, body on out, with a 3.8 uA sink of three and a half W 5 L 8 units (bias bench at tt, on the schematic); the half unit keeps a part trimmed at tt under 30 uA. Its gate of 24 um2 keeps the converter's kick off v3. A diode-connected PMOS carries the follower's drain current, and a quarter-size copy of it against a small threshold turns a helper sink on only while the follower carries less than its share, which is when the sampling capacitor holds a level above out. The settle benches sample out at 1 MS/s through the converter's switches, with the 2 pF preset before each 250 ns acquisition to 0 V (settle), vdd / 2 (settle_mid) or vdd (settle_vdd), which spans every level that a conversion can leave on it. From vdd the helper lets go late at tt, the drawn follower's wiring slows it at slow, and the held value misses the 1 mV; three sinks were tried (doc/failures.rst, "Settling from a capacitor left at vdd"), and the row stays open in signoff/pending. The bench settle_vdd_2msps runs the vdd case at 2 MS/s, outside the rows. The follower's p-well junction to the deep n-well is not an element of the schematic: Magic has no device for it and extracts it as a capacitor from out to vdd (8.5 fF), so the schematic and the layout agree on the extracted capacitor alone, about 18 fF less than the kit's diode card would give at tt and under 1% of the 2 pF load (doc/failures.rst, "Deep n-well junction as drawn").

The three integrators are drawn by layout/aaf_int.tcl, a Magic script that places the kit's device generators and paints its own wires; it holds each integrator's rows, mirror and capacitor units, and the variable CELL names the one to draw. In integrator 1's NMOS row, inside a substrate ring, each of the three pairs is one diffusion of six fingers, D A B B A D. The in-phase fingers, with drains on x, sit outside and share their drains with the dummies, and the antiphase fingers, with drains on v1, share the middle drain. Each dummy has its gate on vss and both contacts on x, so it carries no current. Each pair's tail lies beside it as one diffusion, D T T T T D, with its dummies wholly on vss, and the park switch ends the row. In an n-well ring, the twelve mirror fingers share one diffusion as D F F D D F F D D F F D between two dummies with their gates on vdd and both contacts on x, and the switch that holds x at vdd ends that row. LVS keeps the pair and mirror dummies, so ip/aaf_int1.spice lists them. C1 is five MIM units of 27 um on one shared bottom plate (cx), beside the mirror row. Every port is a label on metal, and x and cx stay apart inside the cell. The cell is 17,610 um2 (signoff run). signoff/aaf_int1.toml checks its DRC and LVS and runs the excess-phase row on its extracted netlist. Antenna and density rules are not run on the cells: they are leaves without routing to a pad, and density fill belongs to the top level, which is not drawn.

![integrator 1](doc/int1_layout.png)

The other four leaf cells are drawn the same way, each with its own configuration of kind analog that checks DRC and LVS, extracts capacitance only and runs one row on that block alone. layout/aaf_int.tcl draws integrators 2 and 3 on integrator 1's rules from their own rows and capacitor units (C2 as four MIM units of 25 um, C3 as five of 27 um), and their schematics list the pair and mirror dummies that LVS keeps; their row is the excess phase of that integrator alone at unity gain, opened as integrator 1's bench opens it (benches excess2 and excess3). layout/aaf_bias.tcl draws the reference and the K device as one common-centroid row, K R K K R K, of the shared finger, the PMOS copies in one row A B C C B A with dummies, the resistor's strips with the segments between the fixed part's two halves and dummy strips at both ends, and each trim switch under its segment on the vss side; its rows are the unit gm at code 32 on the extracted bias against the schematic's (command bench bias, aaf/bias.py) and its start-up from a 10 us supply ramp. layout/aaf_sf.tcl draws the follower in its p-well over deep n-well with its tap ring, and the sink's units as one row with dummies; its row is settle_vdd with the extracted follower and the rest of the filter as schematics, which misses at tt and slow and is open in signoff/pending. signoff/aaf.toml and signoff/aaf_tune.toml take all five cells as their extracted layouts, so every filter row, the model bench, the trim bench and the tuning bench run on them; only the tuning oscillator stays a schematic. Its replica of C1 carries none of the 4.5% of wiring that the drawn integrator 1 adds to C1, so the factor 4.995 in the tuning target holds for the drawn filter and will move when the oscillator is drawn; on the schematic filter the tuned edge lands 3.8 to 6.1% high (`make schematic-figures`). ip/aaf_wires.spice holds only the wires between the cells, each with its reason, since no layout joins the cells yet.

| cell | configuration | DRC | LVS | wiring capacitance extracted | area (um2) | own row at tt, slow and fast |
|---|---|---|---|---|---|---|
| aaf_int1 | signoff/aaf_int1.toml | 0 errors | match | 1,013 fF | 17,610 | excess phase 0.32 to 1.24 deg |
| aaf_int2 | signoff/aaf_int2.toml | 0 errors | match | 531 fF | 9,939 | excess phase 0.42 to 1.06 deg |
| aaf_int3 | signoff/aaf_int3.toml | 0 errors | match | 657 fF | 12,677 | excess phase 0.12 to 0.57 deg |
| aaf_bias | signoff/aaf_bias.toml | 0 errors | match | 2,272 fF | 69,084 | gm against the schematic at most 0.001%, start-up 0.29 to 0.71% |
| aaf_sf | signoff/aaf_sf.toml | 0 errors | match | 104 fF | 2,775 | settle_vdd 1.93, 3.85 and 0.05 mV (open) |
| all five | | | | | 112,084 | |

The figures in the table come from the clean-clone run named in Results. Integrators 2 and 3's own rows read 0.79 to 1.47 and 0.46 to 0.95 degrees in the run of commit b4748dd, which still added the estimated loads of C2 and C3 in ip/aaf_wires.spice (245 and 331 fF between the plates, 45 and 66 fF from the bottom plate) to the extracted cells and so counted that wiring twice (doc/failures.rst, "Wiring counted twice").

![integrator 2](doc/int2_layout.png)
![integrator 3](doc/int3_layout.png)
![bias](doc/bias_layout.png)
![follower](doc/sf_layout.png)

The start-up tuning loop trims the filter against the microcontroller's clock when a search is started. aaf_top does not instance aaf_tune_osc or aaf_control and does not bring out nbias, so the loop is composed only in the tune bench, which repeats aaf_top's instances with nbias brought out and adds the oscillator and the logic. The oscillator, ip/aaf_tune_osc.spice, runs on the filter's nbias: one pair of integrator 1's unit at the full tail, its mirror fingers and a replica of C1 in the same MIM units integrate the difference of two taps of a string of 72 res_high_po units (2 units, 50 mV at 1.8 V), and one comparator, whose threshold tap switches with the direction between taps 20 units apart, reverses the pair's inputs through a latch inside the cell. Its period, 2 (C1 / g) (dV_th / dV_in), is 20.6 us at code 32 at tt (tune_osc bench on commit 85bec8c) and follows C1 / g as the edge does; its bench (tune_osc) prints the period, its ratio to the filter's 1 / edge, the swing, the slope's droop, the comparator's delay and the cell's current with run high and low. The logic is in logic/ (logic/README.rst): aaf_tune counts clock cycles over eight periods of osc and searches the six trim bits by successive approximation, keeping the nearer of the found code and the next; aaf_control adds the mode, in which tune high lets the loop's code drive the trim and tune low the trim pins. Its Icarus bench (bench tune_logic) runs against a behavioural oscillator whose period follows the code from logic/osc_periods.txt, the oscillator's period at every code at tt from the transistor sweep (`make osc-periods`), and the OpenROAD flow for sky130hd hardens aaf_control at 50 MHz (bench tune_flow). The mixed-signal bench (tune, benches/tune.sp and aaf/tune.py) runs the logic in Icarus through ngspice's d_cosim, with the clock inside the logic's wrapper and only osc, run and the code bits meeting the transistors, from start to done against the whole filter at 8 MHz, then the ac bench at the code found. It prints the code, the tuning time, the edge error, the supply currents, the ratio at the tuned code, the trim search's code at the same point and its own CPU time. signoff/aaf_tune.toml runs it at the two crossings where the edge at code 32 leaves the window.

The Verilog-A integrator model (model/aaf_integrator.va, compiled by OpenVAF with `make model`) carries the records that are too long for CI. Each of its two pairs gives n itail tanh(gm vd / itail), with n = 2 for integrator 1's input pair, and each tail follows the pairs' common mode and falls off where it leaves saturation. The output has a static current with conductance and curvature about its level, a range limit where the mirror and tail leave saturation, a parasitic pole, and an integrating capacitance that follows the output level. The model also carries the current that the falling tails pass through the mirror's diode node x and the capacitor's bottom plate. The model bench (`python3 -m aaf.model`, bench model in signoff/aaf.toml) fits every parameter at the corner from the transistors of the same netlist: held DC sweeps of each integrator with its output held by a source, a held ac point, and the opened ac benches at five output levels. It then runs the model filter (benches/model_filter.spice: the three model integrators with the real bias, follower, 10 kOhm source and 2 pF load) and the transistor ac, thd and noise benches, and prints the edge on both, the THD at 80 mVpp on both, the model's 1%-THD amplitude, the transistors' THD at that amplitude, and the dynamic range. `make records` runs the long records on the model at the three corners and writes doc/records.rst and its plots; the committed records were taken on this design.

doc/datasheet.rst is the IP's datasheet: ports, operating conditions, electrical characteristics over the corners, trim, enable and wake-up, supply rejection, settling into the converter's switched sampling capacitor, and typical curves.

## Results

From `.ci/run` on a clean clone of commit 85bec8c with an empty HOME on 2026-12-25, which runs `signoff run` on every configuration in signoff/ (aaf, aaf_tune, and aaf_int1, aaf_int2, aaf_int3, aaf_bias and aaf_sf, one a drawn cell). In aaf and aaf_tune all five leaf cells are their extracted layouts (capacitance only) and the tuning oscillator is a schematic, with trim code 32 and VCM 1.0 V. The whole run took 15 min 26 s on 8 cores, with 389 tests; a two-core oscillator bench ran beside it for its first eight minutes. A second clean-clone run, of commit 82c82c7, which changes the documents, the model log's wording of its netlist and `make plots`, gave the same figures in every configuration and took 13 min 44 s with nothing beside it, a third, of commit 4431191, which adds the resistor_noise bench (no row uses it) and rewords pending reasons, gave them again in 13 min 19 s, a fourth, of commit 8aa1287, where one script draws the three integrators to the same GDS, gave them again in 13 min 9 s, and a fifth, of commit ec2afcc, which changes documents and comments only, gave them again in 13 min 50 s. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Every configuration compared its limits, the locked ones for aaf and aaf_int1. aaf_int1, aaf_int2, aaf_int3 and aaf_bias end SIGNOFF PASS, and aaf_tune ends SIGNOFF PASS (tuned_error and the oscillator's current at the two crossings). aaf_sf ends SIGNOFF OPEN: DRC and LVS pass, and its settle_vdd row on the extracted follower misses at tt and slow (1.93 and 3.85 mV) and is open in signoff/pending. aaf ends SIGNOFF OPEN: 38 of its 40 rows are met, and the two that are not, settle_vdd and settle_mismatch, are open in signoff/pending; its three planted faults are caught. The specification's edge row is also unmet at code 32 at two ends of its ranges, with high passives at 85 C and with low passives at -40 C (figures below the tables). `signoff run` takes only the three corners below and does not judge those ends, so the row stays in signoff/pending as crossing_edge, unmet, with the analysis that puts it out of reach before trim. The cell table above comes from the same run.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| ripple-band edge (kHz) | 187.5 to 312.5 | 239.0 | 196.2 | 298.7 |
| passband ripple (dB) | at most 1.0 | 0.76 | 0.69 | 0.93 |
| DC gain (dB) | -0.5 to 0.5 | -0.31 | -0.34 | -0.30 |
| attenuation at 1 MHz (dB) | at least 30 | 37.5 | 42.4 | 31.3 |
| least attenuation, 1 to 20 MHz (dB) | at least 30 | 37.5 | 42.4 | 31.3 |
| excess phase of integrator 1, extracted (degrees, magnitude) | at most 2 | 0.65 | 0.35 | 1.26 |
| THD, 80 mVpp at 50 kHz (%) | at most 1 | 0.116 | 0.144 | 0.153 |
| supply current (uA) | at most 30 | 27.2 | | |
| output offset sigma, 30 samples (mV) | at most 5 | 2.87 | | |
| 1 MHz tone below 20 kHz tone, transient (dB) | at least 30 | 37.4 | 42.3 | 31.1 |
| Miller loop phase margins (degrees) | at least 60 | 156, 145, 118 | 154, 149, 117 | 163, 142, 119 |
| 20 kHz gain after a 10 us supply ramp (dB) | -0.5 to 0.5 | -0.34 | -0.38 | -0.32 |
| output noise, 10 Hz to 250 kHz (uV, stretch) | at most 150 | 71.8 | | |
| model's edge against the transistors (%) | at most 3 | 0.80 | 0.69 | 1.14 |
| dynamic range, model (dB, stretch) | at least 50 | 65.2 | | |

The project's own rows, from the same run:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| held value after the tenth 250 ns acquisition at 1 MS/s, from 0 V (mV, magnitude) | at most 1 | 0.012 | 0.025 | 0.014 |
| the same from vdd / 2 (mV, magnitude) | at most 1 | 0.155 | 0.458 | 0.076 |
| the same from vdd (mV, magnitude; open) | at most 1 | 2.142 | 3.724 | 0.128 |
| the same from vdd in each of 10 mismatch samples (mV, magnitude; open) | at most 1 | | 1.29 to 6.12 | |
| supply current after the ramp against its operating point (%) | at most 3 | 0.012 | 0.017 | 0.007 |
| supply current with en low, nodes parked (nA) | at most 100 | 0.22 | 0.15 | 14.7 |
| supply current after en rises against its operating point (%) | at most 3 | 0.007 | 0.005 | 0.016 |
| 20 kHz gain after en rises (dB) | -0.5 to 0.5 | -0.34 | -0.38 | -0.32 |
| integrator 1 tail headroom above vdsat (mV) | at least 50 | 202 | 228 | 153 |
| edge of each of 30 mismatch samples (kHz) | 187.5 to 312.5 | | 191.0 to 201.9 | 293.9 to 303.8 |
| THD, 134 mVpp at 50 kHz (%) | at most 1 | 0.20 | 0.25 | 0.27 |
| edge at the code picked at 27 C against 250 kHz (%) | at most 3 | 0.46 | 0.02 | 0.32 |
| supply current at the code picked at 27 C, tt (uA) | at most 30 | 29.94 | | |
| least tail headroom at that code, 27, -40 and 85 C (mV) | at least 50 | 153 | 73 | 228 |
| edge's drift at that code, -40 and 85 C (%) | at most 6 | 4.66 | 3.60 | 4.66 |
| model's THD over the transistors', 80 mVpp at 50 kHz | 0.667 to 1.5 | 1.22 | 0.98 | 1.37 |
| edge at the code that the tuning loop picks against an 8 MHz clock, against 250 kHz (%) | at most 3 | 1.12 | 1.66 | 1.79 |
| the same in each of 10 mismatch samples (%) | at most 3 | 0.40 to 1.83 | | |
| the same at ss, passives high, 1.62 V, 85 C and at ff, passives low, 1.98 V, -40 C (%) | at most 3 | | 0.79 | 1.68 |
| tuning oscillator's highest mean current over a count of the search (uA) | at most 9 | 6.91 | 5.39 | 7.05 |
| the same at the two crossings above (uA) | at most 9 | | 8.61 | 4.57 |
| tuning oscillator's current with run low, schematic oscillator (nA) | at most 10 | 0.066 | 0.052 | 0.160 |
| failed cases of the tuning logic's bench | 0 | 0 | | |
| setup and hold slack of the routed aaf_control at 50 MHz, 5% derate (ns) | at least 0 | 2.951, 0.112 | | |
| violations of the routed aaf_control | 0 | 0 | | |

The edge's sigma over the 30 mismatch samples of the run is 1.41% at slow and 0.83% at fast. The supply current at the code picked at 27 C is 29.94 uA at tt, 0.06 uA inside the specification's 30 uA: the trim search picks code 36 there, and each code above 32 adds about 0.7 uA, so a part that trims higher at tt would miss it. The two crossings of the tuning rows sit in the slow and fast columns. The tuned codes, the tuning time (1.10 to 1.28 ms at 8 MHz) and the supply current while tuning are in the datasheet's Tuning section; the routed aaf_control is 7,375 um2. The datasheet lists the codes that the trim bench picked and the edge and supply current at each.

Drawing the cells moved these rows. The schematic figures come from `make schematic-figures` (`signoff sim signoff/aaf.toml BENCH --corner tt,slow,fast --samples 0 --schematic`) on the netlists of commit 85bec8c, and the extracted ones from the run above. Rows that moved by at most one in their last printed digit are left out, and the DC gain, the offset and the mismatch rows were not run on the schematic.

| row | tt schematic | tt extracted | slow schematic | slow extracted | fast schematic | fast extracted |
|---|---|---|---|---|---|---|
| ripple-band edge (kHz) | 250.9 | 239.0 | 204.8 | 196.2 | 316.1 | 298.7 |
| passband ripple (dB) | 0.71 | 0.76 | 0.64 | 0.69 | 0.87 | 0.93 |
| attenuation at 1 MHz (dB) | 37.3 | 37.5 | 43.0 | 42.4 | 30.4 | 31.3 |
| 1 MHz tone below 20 kHz tone, transient (dB) | 37.2 | 37.4 | 42.9 | 42.3 | 30.3 | 31.1 |
| excess phase of integrator 1 (degrees, magnitude) | 0.58 | 0.65 | 0.28 | 0.35 | 1.20 | 1.26 |
| Miller loop phase margins (degrees) | 153, 146, 116 | 156, 145, 118 | 151, 150, 116 | 154, 149, 117 | 159, 142, 118 | 163, 142, 119 |
| THD, 80 mVpp at 50 kHz (%) | 0.109 | 0.116 | 0.134 | 0.144 | 0.145 | 0.153 |
| THD, 134 mVpp at 50 kHz (%) | 0.19 | 0.20 | 0.23 | 0.25 | 0.26 | 0.27 |
| output noise, 10 Hz to 250 kHz (uV) | 71.2 | 71.8 | 65.7 | 65.8 | 74.2 | 74.6 |
| held value from 0 V (mV) | 0.012 | 0.012 | 0.054 | 0.025 | 0.029 | 0.014 |
| held value from vdd / 2 (mV) | 0.147 | 0.155 | 0.170 | 0.458 | 0.106 | 0.076 |
| held value from vdd (mV) | 1.563 | 2.142 | 0.162 | 3.724 | 0.146 | 0.128 |
| trim code picked at 27 C | 32 | 36 | 49 | 52 | 5 | 11 |
| supply current at that code, 27 C (uA) | 27.17 | 29.94 | 35.29 | 38.91 | 20.31 | 22.51 |
| edge's drift at that code (%) | 4.64 | 4.66 | 4.00 | 3.60 | 4.75 | 4.66 |
| model's edge against the transistors (%) | 0.53 | 0.80 | 0.45 | 0.69 | 0.63 | 1.14 |
| oscillator's period over the filter's 1 / edge, code 32 | 5.177 | 4.933 | 5.299 | 5.077 | 5.206 | 4.921 |
| edge at the tuning loop's code against 250 kHz (%) | 3.76 | 1.12 | 6.14 | 1.66 | 4.71 | 1.79 |

The edge falls by 4.7% at tt with the cells drawn. Magic extracts 331 fF between v1 and cx around integrator 1's five MIM units, 4.5% of C1 (`signoff extract signoff/aaf_int1.toml aaf_int1`), and integrators 2 and 3 carry the same share in their own layouts; before they were drawn, ip/aaf_wires.spice gave them estimated loads scaled from integrator 1, and the edge with all five cells extracted came within 0.1% of the edge with those estimates at the three corners (237.6 against 237.8 kHz at tt; `signoff sim signoff/aaf.toml ac` on commit 4e4706f and on the same design with all five cells extracted, before the resistor was re-centred). The resistor was set once on the netlist with all five cells extracted, so that the slow edge lies 4.64% above the window's 187.5 kHz and the fast edge 4.62% below its 312.5 kHz. The trim search then picks a higher code at every corner, which is why the supply current at the trimmed code rises. The tuning rows miss on the schematic filter because the oscillator's factor 4.995 was set against the drawn filter (above). The held value from vdd at slow rises on the drawn follower's wiring (doc/failures.rst, "Helper slowed by its wiring"), which is what aaf_sf's own row shows too.

Against the last clean-clone run before this change, of commit b4748dd (integrator 1 alone extracted, the other cells with estimated loads, R 66.92 kOhm at code 32), the edge moved from 237.8, 195.4 and 297.3 kHz to 239.0, 196.2 and 298.7 kHz. Of the figures that a converter relies on, the held value from vdd went from 1.643, 0.190 and 0.146 mV to 2.142, 3.724 and 0.128 mV, from vdd / 2 from 0.152, 0.183 and 0.102 mV to 0.155, 0.458 and 0.076 mV, and from 0 V from 0.003, 0.042 and 0.024 mV to 0.012, 0.025 and 0.014 mV. The supply current at the code picked at 27 C went from 29.6 to 29.94 uA at tt, its least tail headroom from 155, 75 and 227 mV to 153, 73 and 228 mV, and the edge's drift from 4.12, 3.97 and 5.38% to 4.66, 3.60 and 4.66%. The current with en low stayed at 0.22, 0.15 and 14.7 nA, and the tuned edge's error went from 1.55, 1.24 and 1.35% to 1.12, 1.66 and 1.79%. The gain from vdd to out peaks at 4.90, 4.85 and 4.93 dB (`make supply-plots` on commit 85bec8c), against 5.01, 4.97 and 5.03 dB in the datasheet's earlier run, on commit ab4a0c8 or earlier.

At the crossings of the specification's ranges the edge at code 32 leaves the window where the passives' process spread and the resistor's temperature coefficient add: 182.1 and 184.1 kHz with high passives at 85 C, and 319.1 and 325.3 kHz with low passives at -40 C (ac bench of benches/crossings.toml, all five cells extracted, `make crossings` on commit 85bec8c). The passives' process spread alone is 1.138 x 1.115 / (0.852 x 0.89) = 1.673, wider than the window's 312.5 / 187.5 = 1.667, so no centre reaches both ends before trim. The trim brings each part's edge back to 250 kHz at the temperature where it is trimmed, and the tuning loop at the temperature of use. They restore the edge alone: at the high codes picked with the slow process at 85 C, the passband ripple and the THD then exceed the specification's limits. No run here recorded the ripple or THD at those codes. doc/crossings.rst holds the crossings record of this design, from `make crossings`, the settle benches and the tuning benches at the same crossings: from a capacitor left at vdd the held value misses 1 mV at two of the five, and the tuned edge lies within 1.68% of 250 kHz at all five.

![response at the trimmed code and at mid-code](doc/response.png)

## Ports

The delivered top level, ip/aaf_top.spice, has these pins:

| pin | direction | function |
|---|---|---|
| in | input | signal around VCM (1.0 V), driven through 10 kOhm |
| out | output | into the converter's sampling capacitor, one follower Vgs below VCM (516.3 mV at tt, the mean of the offset bench's 30 samples) |
| en | static input | high turns the filter on; low turns every current off and parks out, v1 to v3 at vss |
| trim5..trim0 | static input | bias trim, code 32 (100000) nominal; a set bit shorts its resistor segment and raises the edge |
| vdd, vss | supply | 1.62 to 1.98 V |

The tuning loop's pins are not on aaf_top. They are pins of the logic block aaf_control, which drives the bias's trim bits from the loop's code or from the trim pins:

| pin | direction | function |
|---|---|---|
| clk | input | the microcontroller's clock, 8 to 50 MHz |
| tune | static input | high: the tuning loop's code drives the bias; low: trim5..trim0 do |
| start | input | a rising edge, synchronous to clk, begins a tuning search |
| target13..target0 | static input | round(f_clk x 8 x 4.995 / 250 kHz): 1279 at 8 MHz, 7992 at 50 MHz |
| done, fail | output | done rises when a search ends; fail with it when the oscillator never toggled |

aaf_control's other ports (trim_in, osc, run and trim) join it to the trim pins, the oscillator and the bias (logic/README.rst).

## Use

The project needs ngspice 45, OpenVAF (for the model), Icarus Verilog 13 built with libvvp and ngspice's ivlng shim (for the tuning logic and its d_cosim run), the OpenROAD flow scripts with OpenROAD and Yosys (for the logic's flow), Magic and Netgen, KLayout with its Python module (`$PYTHON_EXE`) for the layout picture, the SKY130 kit (sky130A) under `PDK_ROOT`, GNU make, bash, Python 3.11 with pip, and `signoff`, the sign-off command installed on these machines, which judges every row against the locked limits. Only a SIGNOFF PASS is signed off. A fresh machine needs two commands from the repository root:

    make          # the main job: the five cells' layouts and the model, then the whole filter at tt, ac and transient benches
    make check    # the tests: pytest on the measurement package, then signoff run on every configuration

Both first install the Python packages in requirements.txt. CI runs `.ci/run`, which prints signoff/pending and then runs `make check`. `make layout` builds the five cells' GDS files in build/layout/, `make bias` prints the bias figures (Iu, tail and sink currents, pair gm and gm/Id, tail headroom) at tt and `make spread` the edge's shift from each shared bias device, both on the schematic, since an extracted cell's devices are renumbered, `make schematic-figures` runs every row's bench on the schematic at the three corners into build/schematic/, `make crossings` runs each block's shortest bench at the crossings into build/crossings.log and ends with a failure, since the untrimmed edge misses the window at four crossings, `make plots` runs the ac bench at the three corners and the trim bench, and redraws doc/response.png and the five layout pictures, `make supply-plots` runs the psrr bench and the three settle benches at the three corners and redraws doc/psrr.png and doc/settle.png, `make records` runs the model's long records and rewrites doc/records.rst, doc/linearity.png, doc/spectrum.png and doc/trim.png, `make logic` compiles the tuning logic's bench with Icarus Verilog and `make logic-bench` runs it, `make cosim` compiles the logic for the mixed-signal bench at 8 and 50 MHz with the target from aaf/tune.py, `make osc-periods` sweeps the oscillator over the 64 codes at tt and rewrites logic/osc_periods.txt, `make tune-50mhz` runs the mixed-signal bench once at 50 MHz at tt into doc/tune_50mhz.txt, and `make flow` runs the OpenROAD flow scripts in `$FLOW_HOME` on aaf_control in build/flow and prints its slack, violations and area. Piped recipes run under bash with pipefail, so a failed simulation or a missed row stops the target; `make supply-plots` draws its curves first, and `make plots` lets supply_trimmed miss at slow alone, since `signoff sim` judges that row at every corner that it runs while `signoff run` takes tt alone; every other trim row must be met, and the plot script fails on any trim run that left no data.

## Files

| folder | contents |
|---|---|
| ip/ | one SPICE cell a file: aaf_bias (typed out by aaf_bias.py, which holds its sizes), aaf_int1, aaf_int2, aaf_int3, aaf_sf and the tuning oscillator aaf_tune_osc, and the compositions aaf_top and aaf_wires (the estimated loads of the wires between the cells) |
| layout/ | the Magic scripts that draw the leaf cells: aaf_int.tcl (the three integrators), aaf_bias.tcl and aaf_sf.tcl, and draw.tcl, the procedures they share |
| model/ | aaf_integrator.va, the Verilog-A integrator model |
| benches/ | plain ngspice decks, one a bench, named as the rows name them; the model filter and its decks; crossings.toml and records.toml, the configurations that `make crossings` and `make records` run |
| aaf/ | the measurement package that the benches' post scripts run, the trim search, the model bench and the long records |
| logic/ | the tuning logic in SystemVerilog, its d_cosim wrapper, its Icarus bench, the oscillator's period table (written by aaf/osc_periods.py) and the flow's configuration, constraints and report script |
| tests/ | pytest tests of the package with known answers, their decks in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | aaf.toml, aaf_tune.toml and one configuration a drawn cell (aaf_int1, aaf_int2, aaf_int3, aaf_bias, aaf_sf), the limits they include (locked for aaf and aaf_int1, the project's own for the others), and pending, the open items |
| doc/ | the datasheet, the design review table, the design failures, the crossings record, the long records (written by records.py) and the plot scripts |

The measurement package reads ngspice's raw files with its own short numpy reader, which checks the header's point and variable counts against the data and refuses a file cut short or garbled. spicelib was not used because it is GPL-3.0, and the short reader names the fault it finds.

Four faults are planted. One moves the antiphase drain of integrator 1's first (in, fb) pair from the output to x, in the schematic and the layout alike. LVS still matches, and the excess-phase row of signoff/aaf.toml fails with no value at every corner, because the bench's servo can no longer hold v1 and the gain never falls through unity. The second wires the drain shared by two feedback fingers of integrator 1's mirror row to x in the layout script; after parallel devices merge, LVS in signoff/aaf_int1.toml fails on the sizes (diodes W 120 and feedback W 60 against W 90 each). The third puts integrator 2's capacitor plate on ground instead of on its x node in the filter's top level, a slip from plain gm-C habit that integrator 2's own opened bench does not see, and the fault check expects model_agreement to fail. In the run above the transistors' edge moved to 351.1 kHz at tt while the model, fitted from the integrators' own benches, did not follow it, an error of 31.0 to 31.9% over the corners. The fourth draws the bias's resistor strips 2.45 um long instead of 2.55 um; LVS does not compare resistor bodies, and the bias's gm row in signoff/aaf_bias.toml fails on it (2.55 to 2.62% over the corners in the run above). Swapping integrator 2's capacitor plates in the layout was tried as a fault and LVS caught it, so it is not planted.
