.subckt aaf_sf in out nsf park vdd vss

* follower in its own p-well over deep n-well
xfollower drain in out out sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 um2 of gate, a tenth of the old W=72 L=6, so a sample's kick barely reaches in; W/L = 6 holds weak inversion at slow, where W=6 L=2 settled 0.28 mV short

* p-well junction to the deep n-well
djunction out vdd deep_well_junction area=57 pj=35.6 $ um2 and um: 12 by 2.58 um of active, a 0.41 um p-tap ring at 0.27 um, 0.13 um on to the n-well ring
* The kit's pw2dn subcircuit has rs = 9e-10/area ohm, whose 7e11 S hides the follower's
* conductance at out below double precision. This is the kit's card without rs.
.model deep_well_junction d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-16*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 ik=2.08e3 eg=1.17 xti=3 tref=30
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=1.06e-3

* sink
xms1 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the unit of the nsf diode, three and a half make the 3.9 uA sink at tt; L=8 halves its gds for the follower's gain
xms2 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xms1
xms3 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xms1
xms4 out nsf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half a unit: a part trimmed at tt then draws 29.6 uA, under the 30 uA limit; a whole unit drew 30.2 uA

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
