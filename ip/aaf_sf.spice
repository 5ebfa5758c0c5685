.subckt aaf_sf in out nsf park vdd vss

* follower in its own p-well over deep n-well
* The p-well's junction to the deep n-well is no element here. Magic has no device for it and
* extracts it as a capacitor from out to vdd, 8.5 fF for this well at 120 aF/um2 of its area, which
* every extracted netlist holds, and LVS refuses an ideal capacitor in a schematic. The kit's
* diode card would give 26 fF at out's level at tt.
xfollower drain in out out sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 um2 of gate, a tenth of the old W=72 L=6, so a sample's kick barely reaches in; W/L = 6 holds weak inversion at slow, where W=6 L=2 settled 0.28 mV short

* sink
xms1 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the unit of the nsf diode, three and a half make the 3.9 uA sink at tt; L=8 halves its gds for the follower's gain
xms2 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xms1
xms3 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xms1
xms4 out nsf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half a unit: a part trimmed at tt then draws 29.6 uA, under the 30 uA limit; a whole unit drew 30.2 uA
xdummy_sink out vss out vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the layout's dummy finger at the drain end of the units' diffusion: gate on vss, both contacts on out, so it carries no current
xdummy_half out vss out vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xdummy_sink, on the half unit's diffusion

* follower current against a threshold
xsense drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the follower's current, 115 uA at the peak of a reset sample; L=0.5 so that the copy follows within nanoseconds (L=1 left 0.36 mV at slow)
xcopy compare drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the follower's current, 2.2 to 2.7 times the threshold at rest, so compare sits near vdd until the follower carries under about 40% of its share
xthreshold compare nsf vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 0.32 to 0.40 of a sink unit over the corners; a small gate, because compare swings rail to rail and a W=5 L=8 unit here kicked nsf by 5 mV

* helper sink, on only while out is above its level
xenable supply park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ compare floats while parked, so this cuts the helper's supply
xturn help compare supply vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off at rest, where compare sits within 70 mV of vdd
xhelp_diode help help vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with xhelp, a one-to-one mirror
xhelp_drain help nsf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties help once xturn lets go, and carries nothing while help rests at vss
xhelp out help vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 17 uA at the peak at tt, 10 uA at slow; twice this overshot the level and settled 0.21 mV short at slow

* parked while disabled
xpark out park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the follower is off with its gate parked, so leakage alone holds out

.ends aaf_sf
