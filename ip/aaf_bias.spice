.subckt aaf_bias en trim0 trim1 trim2 trim3 nbias nsf vdd vss

* enable inverter
xinvert_up disable en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage
xinvert_down disable en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage

* beta multiplier
xreference ngate ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ unit W/L at 4x area: a pair's density at Iu
xscaled1 pgate ngate top vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ K = 4
xscaled2 pgate ngate top vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ K = 4
xscaled3 pgate ngate top vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ K = 4
xscaled4 pgate ngate top vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ K = 4
xmirror pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: headroom for the scaled side at 1.62 V, -40 C
xcopy_reference ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched copy

* degeneration resistor, 124.6 kOhm at code 8 from the ac edge at tt
xfixed1 top fixed1 vss sky130_fd_pr__res_high_po w=0.69 l=51.15 $ 0.79 R in four pieces
xfixed2 fixed1 fixed2 vss sky130_fd_pr__res_high_po w=0.69 l=51.15 $ 0.79 R in four pieces
xfixed3 fixed2 fixed3 vss sky130_fd_pr__res_high_po w=0.69 l=51.15 $ 0.79 R in four pieces
xfixed4 fixed3 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=51.15 $ 0.79 R in four pieces
xsegment8 tap8 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=62.37 $ 8 x 0.03 R
xsegment4 tap4 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=30.68 $ 4 x 0.03 R
xsegment2 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.69 l=14.83 $ 2 x 0.03 R
xsegment1 tap1 vss vss sky130_fd_pr__res_high_po w=0.69 l=6.91 $ 1 x 0.03 R

* trim switches
xshort8 tap8 trim3 tap4 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 50 ohm at ss: 1.3% of the 1x segment
xshort4 tap4 trim2 tap2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 50 ohm at ss: 1.3% of the 1x segment
xshort2 tap2 trim1 tap1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 50 ohm at ss: 1.3% of the 1x segment
xshort1 tap1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 50 ohm at ss: 1.3% of the 1x segment

* output lines
xcopy_bias nbias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched copy
xdiode_bias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the tail unit, four make a tail
xcopy_follower nsf pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched copy
xdiode_follower nsf nsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the sink unit, four make the sink

* start-up
xpull_enable weak0 disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the pull-up while disabled
xpull1 weak1 ngate weak0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four at L = 20 in series: under 50 nA running
xpull2 weak2 ngate weak1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in series
xpull3 kick ngate weak2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in series
xsense kick ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the reference's W/L: outpulls the pull-up
xkick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small: only has to start the mirror

* hold off while disabled
xhold_pgate pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage
xhold_ngate ngate disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage
xhold_nbias nbias disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage
xhold_nsf nsf disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage
xhold_kick kick disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage

.ends aaf_bias
