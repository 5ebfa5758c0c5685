.subckt aaf_int3 v2 fb v3 x cx nbias vdd vss

* pair (v2, fb)
xmp1 x v2 tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gm 14 uS at 1.75 uA (gm/Id 8), 25 um2 for offset
xmn1 v3 fb tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xmp1
xmt1a tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a unit of the bias diode, four make the 3.5 uA tail
xmt1b tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a
xmt1c tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a
xmt1d tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1a

* mirror
xmd1 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt in moderate inversion: gm 21 uS keeps the lag of Cy against it small, 80 um2 for offset
xmf1 v3 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ equal to the diode, so k = 1

* c3 with its bottom plate on cx
xc1 v3 cx sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2 $ a quarter of C3 = 7.3 pF at 2 fF/um2
xc2 v3 cx sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2 $ as xc1
xc3 v3 cx sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2 $ as xc1
xc4 v3 cx sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2 $ as xc1

.ends aaf_int3
