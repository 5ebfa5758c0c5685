* written by ip/aaf_bias.py, which holds the sizes: edit the script, not this file
.subckt aaf_bias en trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd vss

* enable inverter, whose output parks the signal nodes
xinvert_up park en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage
xinvert_down park en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage

* reference
xreference1 ngate ngate reference1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ the pair's finger at 16 times its area: 0.50% of edge sigma (spread bench at tt, schematic)
xreference2 reference1_1 ngate reference1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference3 reference1_2 ngate reference1_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference4 reference1_3 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference5 ngate ngate reference2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference6 reference2_1 ngate reference2_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference7 reference2_2 ngate reference2_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference8 reference2_3 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference9 ngate ngate reference3_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference10 reference3_1 ngate reference3_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference11 reference3_2 ngate reference3_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference12 reference3_3 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference13 ngate ngate reference4_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference14 reference4_1 ngate reference4_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference15 reference4_2 ngate reference4_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1
xreference16 reference4_3 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xreference1

* k device, two references
xscaled1 pgate ngate scaled1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ K = 2: gm R moves half as far as with K = 4 when the mobility shifts the inversion level
xscaled2 scaled1_1 ngate scaled1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled3 scaled1_2 ngate scaled1_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled4 scaled1_3 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled5 pgate ngate scaled2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled6 scaled2_1 ngate scaled2_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled7 scaled2_2 ngate scaled2_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled8 scaled2_3 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled9 pgate ngate scaled3_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled10 scaled3_1 ngate scaled3_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled11 scaled3_2 ngate scaled3_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled12 scaled3_3 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled13 pgate ngate scaled4_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled14 scaled4_1 ngate scaled4_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled15 scaled4_2 ngate scaled4_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled16 scaled4_3 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled17 pgate ngate scaled5_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled18 scaled5_1 ngate scaled5_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled19 scaled5_2 ngate scaled5_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled20 scaled5_3 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled21 pgate ngate scaled6_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled22 scaled6_1 ngate scaled6_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled23 scaled6_2 ngate scaled6_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled24 scaled6_3 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled25 pgate ngate scaled7_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled26 scaled7_1 ngate scaled7_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled27 scaled7_2 ngate scaled7_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled28 scaled7_3 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled29 pgate ngate scaled8_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled30 scaled8_1 ngate scaled8_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled31 scaled8_2 ngate scaled8_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xscaled32 scaled8_3 ngate top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xscaled1
xdummy_scaled1 top vss top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ the layout's dummy finger at each end of a diffusion of two k columns, whose outer contacts are on top
xdummy_scaled2 top vss top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy_scaled1
xdummy_scaled3 top vss top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy_scaled1
xdummy_scaled4 top vss top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy_scaled1
xdummy_scaled5 top vss top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy_scaled1
xdummy_scaled6 top vss top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy_scaled1
xdummy_scaled7 top vss top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy_scaled1
xdummy_scaled8 top vss top vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy_scaled1

* pmos mirror
xmirror1 pgate pgate mirror1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W=4 L=20, 2 by 2: low gm/Id at 320 um2, 0.43% of edge sigma for this one (spread bench at tt, schematic)
xmirror2 mirror1_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1
xmirror3 pgate pgate mirror2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1
xmirror4 mirror2_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1
xcopy_reference1 ngate pgate copy_reference1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1
xcopy_reference2 copy_reference1_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_reference1
xcopy_reference3 ngate pgate copy_reference2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_reference1
xcopy_reference4 copy_reference2_1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_reference1
xdummy_pgate1 pgate vdd pgate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the layout's dummy finger beside a mirror column, gate on vdd
xdummy_pgate2 pgate vdd pgate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdummy_pgate1
xdummy_ngate1 ngate vdd ngate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdummy_pgate1
xdummy_ngate2 ngate vdd ngate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdummy_ngate1

* degeneration resistor, 66.55 kOhm at code 32, leaving the slow and fast edges equal margins to the window (ac bench, five cells extracted)
xfixed1 top fixed1 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ 1729 ohm, two trim steps: 23 make the fixed part
xfixed2 fixed1 fixed2 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed3 fixed2 fixed3 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed4 fixed3 fixed4 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed5 fixed4 fixed5 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed6 fixed5 fixed6 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed7 fixed6 fixed7 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed8 fixed7 fixed8 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed9 fixed8 fixed9 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed10 fixed9 fixed10 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed11 fixed10 fixed11 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed12 fixed11 fixed12 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed13 fixed12 fixed13 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed14 fixed13 fixed14 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed15 fixed14 fixed15 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed16 fixed15 fixed16 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed17 fixed16 fixed17 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed18 fixed17 fixed18 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed19 fixed18 fixed19 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed20 fixed19 fixed20 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed21 fixed20 fixed21 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed22 fixed21 fixed22 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xfixed23 fixed22 tap32 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xfixed1
xsegment32_1 tap32 segment32_1 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ 32 steps in 16 strips
xsegment32_2 segment32_1 segment32_2 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_3 segment32_2 segment32_3 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_4 segment32_3 segment32_4 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_5 segment32_4 segment32_5 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_6 segment32_5 segment32_6 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_7 segment32_6 segment32_7 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_8 segment32_7 segment32_8 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_9 segment32_8 segment32_9 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_10 segment32_9 segment32_10 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_11 segment32_10 segment32_11 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_12 segment32_11 segment32_12 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_13 segment32_12 segment32_13 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_14 segment32_13 segment32_14 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_15 segment32_14 segment32_15 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment32_16 segment32_15 tap16 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment32_1
xsegment16_1 tap16 segment16_1 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ 16 steps in 8 strips
xsegment16_2 segment16_1 segment16_2 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment16_1
xsegment16_3 segment16_2 segment16_3 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment16_1
xsegment16_4 segment16_3 segment16_4 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment16_1
xsegment16_5 segment16_4 segment16_5 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment16_1
xsegment16_6 segment16_5 segment16_6 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment16_1
xsegment16_7 segment16_6 segment16_7 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment16_1
xsegment16_8 segment16_7 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment16_1
xsegment8_1 tap8 segment8_1 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ 8 steps in 4 strips
xsegment8_2 segment8_1 segment8_2 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment8_1
xsegment8_3 segment8_2 segment8_3 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment8_1
xsegment8_4 segment8_3 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment8_1
xsegment4_1 tap4 segment4_1 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ 4 steps in 2 strips
xsegment4_2 segment4_1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment4_1
xsegment2_1 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ 2 steps in one strip
xsegment1_1 tap1 vss vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ two strips in parallel make one step
xsegment1_2 tap1 vss vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xsegment1_1
xdummy_strip1 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ the layout's dummy strip at each end of the row
xdummy_strip2 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=2.55 $ as xdummy_strip1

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
xdummy_nbias1 nbias vdd nbias vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdummy_pgate1
xdummy_nbias2 nbias vdd nbias vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdummy_nbias1
xdiode_bias1 nbias nbias diode_bias1_1 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ the tail unit at 9 times its area: 0.17% of edge sigma (spread bench at tt, schematic)
xdiode_bias2 diode_bias1_1 nbias diode_bias1_2 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias3 diode_bias1_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias4 nbias nbias diode_bias2_1 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias5 diode_bias2_1 nbias diode_bias2_2 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias6 diode_bias2_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias7 nbias nbias diode_bias3_1 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias8 diode_bias3_1 nbias diode_bias3_2 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xdiode_bias9 diode_bias3_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdiode_bias1
xcopy_follower1 nsf pgate copy_follower1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the mirror's area in one column of 4: a quarter of its current with the same mismatch
xcopy_follower2 copy_follower1_1 pgate copy_follower1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_follower1
xcopy_follower3 copy_follower1_2 pgate copy_follower1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_follower1
xcopy_follower4 copy_follower1_3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcopy_follower1
xdummy_nsf1 nsf vdd nsf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdummy_pgate1
xdiode_follower1 nsf nsf diode_follower1_1 vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of the sink unit's W/L, so nsf sits where it would at the full current
xdiode_follower2 diode_follower1_1 nsf diode_follower1_2 vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdiode_follower1
xdiode_follower3 diode_follower1_2 nsf diode_follower1_3 vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdiode_follower1
xdiode_follower4 diode_follower1_3 nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xdiode_follower1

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
