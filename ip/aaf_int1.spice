.subckt aaf_int1 in fb v2 v1 x cx nbias vdd vss

* pair (in, fb)
xmp1 x in tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gm 14 uS at 1.75 uA (gm/Id 8), 25 um2 for offset
xmn1 v1 fb tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmp1
xmt1a tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a unit of the bias diode, four make the 3.5 uA tail
xmt1b tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a
xmt1c tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a
xmt1d tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a

* second pair (in, fb)
xmp2 x in tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmp1
xmn2 v1 fb tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmp1
xmt2a tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a
xmt2b tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a
xmt2c tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a
xmt2d tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a

* pair (fb, v2)
xmp3 x fb tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmp1
xmn3 v1 v2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmp1
xmt3a tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a
xmt3b tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a
xmt3c tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a
xmt3d tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a

* mirror, one unit a pair
xmd1 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt in moderate inversion: gm 21 uS keeps the lag of Cy against it small, 80 um2 for offset
xmf1 v1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ equal to the diode, so k = 1
xmd2 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmd1
xmf2 v1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmf1
xmd3 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmd1
xmf3 v1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xmf1

* c1 with its bottom plate on cx
xc1 v1 cx sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2 $ a quarter of C1 = 7.3 pF at 2 fF/um2
xc2 v1 cx sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2 $ as xc1
xc3 v1 cx sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2 $ as xc1
xc4 v1 cx sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2 $ as xc1

.ends aaf_int1
