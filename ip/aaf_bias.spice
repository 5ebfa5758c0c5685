* written by ip/aaf_bias.py, which holds the sizes: edit the script, not this file
.subckt aaf_bias en trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd vss

* enable inverter, whose output parks the signal nodes
xinvert_up park en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage
xinvert_down park en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage

* reference
xreference1 ngate ngate reference1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ the pair's finger at 9 times its area: 0.45% of edge sigma (spread bench), the largest share left
xreference2 reference1_1 ngate reference1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference3 reference1_2 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference4 ngate ngate reference2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference5 reference2_1 ngate reference2_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference6 reference2_2 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference7 ngate ngate reference3_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference8 reference3_1 ngate reference3_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference9 reference3_2 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1

* k device, four references
xscaled1 pgate ngate scaled1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ K = 4
xscaled2 scaled1_1 ngate scaled1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled3 scaled1_2 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled4 pgate ngate scaled2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled5 scaled2_1 ngate scaled2_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled6 scaled2_2 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled7 pgate ngate scaled3_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled8 scaled3_1 ngate scaled3_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled9 scaled3_2 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled10 pgate ngate scaled4_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled11 scaled4_1 ngate scaled4_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled12 scaled4_2 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled13 pgate ngate scaled5_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled14 scaled5_1 ngate scaled5_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled15 scaled5_2 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled16 pgate ngate scaled6_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled17 scaled6_1 ngate scaled6_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled18 scaled6_2 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled19 pgate ngate scaled7_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled20 scaled7_1 ngate scaled7_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled21 scaled7_2 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled22 pgate ngate scaled8_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled23 scaled8_1 ngate scaled8_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled24 scaled8_2 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled25 pgate ngate scaled9_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled26 scaled9_1 ngate scaled9_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled27 scaled9_2 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled28 pgate ngate scaled10_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled29 scaled10_1 ngate scaled10_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled30 scaled10_2 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled31 pgate ngate scaled11_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled32 scaled11_1 ngate scaled11_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled33 scaled11_2 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled34 pgate ngate scaled12_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled35 scaled12_1 ngate scaled12_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled36 scaled12_2 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1

* pmos mirror
xmirror1 pgate pgate mirror1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W=4 L=20, 2 by 2: low gm/Id at 320 um2, 0.30% of edge sigma (spread bench) against 0.57% for one W=4 L=20
xmirror2 mirror1_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1
xmirror3 pgate pgate mirror2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1
xmirror4 mirror2_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1
xcopy_reference1 ngate pgate copy_reference1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1
xcopy_reference2 copy_reference1_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_reference1
xcopy_reference3 ngate pgate copy_reference2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_reference1
xcopy_reference4 copy_reference2_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_reference1

* degeneration resistor, 116.5 kOhm at code 32 from the ac edge at tt
xfixed1 top fixed1 vss sky130_fd_pr__res_high_po w=0.69 l=35.75 $ 0.597 R in four pieces
xfixed2 fixed1 fixed2 vss sky130_fd_pr__res_high_po w=0.69 l=35.75 $ as xfixed1
xfixed3 fixed2 fixed3 vss sky130_fd_pr__res_high_po w=0.69 l=35.75 $ as xfixed1
xfixed4 fixed3 tap32 vss sky130_fd_pr__res_high_po w=0.69 l=35.75 $ as xfixed1
xsegment32 tap32 tap16 vss sky130_fd_pr__res_high_po w=0.69 l=101.63 $ 32 x 0.013 R
xsegment16 tap16 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=50.26 $ 16 x 0.013 R
xsegment8 tap8 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=24.57 $ 8 x 0.013 R
xsegment4 tap4 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=11.73 $ 4 x 0.013 R
xsegment2 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.69 l=5.31 $ 2 x 0.013 R
xsegment1 tap1 vss vss sky130_fd_pr__res_high_po w=0.69 l=2.10 $ 1 x 0.013 R

* trim switches
xshort32 tap32 trim5 tap16 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 50 ohm at ss: 3% of the 1x segment
xshort16 tap16 trim4 tap8 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xshort32
xshort8 tap8 trim3 tap4 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xshort32
xshort4 tap4 trim2 tap2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xshort32
xshort2 tap2 trim1 tap1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xshort32
xshort1 tap1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xshort32

* output lines
xcopy_bias1 nbias pgate copy_bias1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1
xcopy_bias2 copy_bias1_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_bias1
xcopy_bias3 nbias pgate copy_bias2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_bias1
xcopy_bias4 copy_bias2_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_bias1
xdiode_bias1 nbias nbias diode_bias1_1 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ the tail unit at 9 times its area: 0.20% of edge sigma (spread bench)
xdiode_bias2 diode_bias1_1 nbias diode_bias1_2 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias3 diode_bias1_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias4 nbias nbias diode_bias2_1 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias5 diode_bias2_1 nbias diode_bias2_2 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias6 diode_bias2_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias7 nbias nbias diode_bias3_1 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias8 diode_bias3_1 nbias diode_bias3_2 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias9 diode_bias3_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xcopy_follower1 nsf pgate copy_follower1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1
xcopy_follower2 copy_follower1_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_follower1
xcopy_follower3 nsf pgate copy_follower2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_follower1
xcopy_follower4 copy_follower2_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_follower1
xdiode_follower1 nsf nsf diode_follower1_1 vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the follower's sink unit, arrayed as xdiode_bias1
xdiode_follower2 diode_follower1_1 nsf diode_follower1_2 vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdiode_follower1
xdiode_follower3 diode_follower1_2 nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdiode_follower1
xdiode_follower4 nsf nsf diode_follower2_1 vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdiode_follower1
xdiode_follower5 diode_follower2_1 nsf diode_follower2_2 vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdiode_follower1
xdiode_follower6 diode_follower2_2 nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdiode_follower1
xdiode_follower7 nsf nsf diode_follower3_1 vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdiode_follower1
xdiode_follower8 diode_follower3_1 nsf diode_follower3_2 vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdiode_follower1
xdiode_follower9 diode_follower3_2 nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdiode_follower1

* start-up
xpull_enable weak0 park vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the pull-up while disabled
xpull1 weak1 ngate weak0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three at L = 20 in series: under 50 nA running
xpull2 weak2 ngate weak1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in series
xpull3 kick ngate weak2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in series
xsense kick ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 times the reference's W/L: outpulls the pull-up
xkick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small: only has to start the mirror

* hold off while disabled
xhold_pgate pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage
xhold_ngate ngate park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage
xhold_nbias nbias park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage
xhold_nsf nsf park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage
xhold_kick kick park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage

.ends aaf_bias
