.subckt aaf_int1 in fb v2 v1 x cx nbias park en vdd vss

* pair (in, fb)
xmp1a x in tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ the bias reference's finger, two a device: L=9.5 puts the pair in strong inversion, gm/Id 7.5 at tt (bias bench)
xmp1b x in tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xmn1a v1 fb tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xmn1b v1 fb tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xdummy1a x vss x vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ the layout's dummy finger at each end of the pair's diffusion: gate on vss, both contacts on x, so it carries no current
xdummy1b x vss x vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy1a
xmt1a tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ the unit of the nbias diode, four make the tail: W/L 3.75 keeps the tail saturated at the trimmed slow corner at 85 C
xmt1b tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a
xmt1c tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a
xmt1d tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a

* second pair (in, fb)
xmp2a x in tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xmp2b x in tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xmn2a v1 fb tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xmn2b v1 fb tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xdummy2a x vss x vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy1a
xdummy2b x vss x vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy1a
xmt2a tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a
xmt2b tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a
xmt2c tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a
xmt2d tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a

* pair (fb, v2)
xmp3a x fb tail3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xmp3b x fb tail3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xmn3a v1 v2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xmn3b v1 v2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xdummy3a x vss x vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy1a
xdummy3b x vss x vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy1a
xmt3a tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a
xmt3b tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a
xmt3c tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a
xmt3d tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a

* mirror, one unit a pair
xmd1a x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ two fingers of W=15 L=6: L=6 halves gds against L=4 for DC gain, the width holds the diode's gm against the lag of Cy
xmd1b x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmd1a
xmf1a v1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ equal to the diode, so k = 1
xmf1b v1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmf1a
xmd2a x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmd1a
xmd2b x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmd1a
xmf2a v1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmf1a
xmf2b v1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmf1a
xmd3a x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmd1a
xmd3b x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmd1a
xmf3a v1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmf1a
xmf3b v1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmf1a
xdummy4a x vdd x vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ the layout's dummy finger at each end of the mirror row: gate on vdd, both contacts on x
xdummy4b x vdd x vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdummy4a

* c1 with its bottom plate on cx
xc1 v1 cx sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ a fifth of C1 = 7.3 pF at 2 fF/um2, sides at most 30 um
xc2 v1 cx sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xc1
xc3 v1 cx sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xc1
xc4 v1 cx sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xc1
xc5 v1 cx sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xc1

* parked while disabled
xpark_x x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds x at vdd while en is low, so the mirror is off and x does not creep up through the diode
xpark v1 park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds v1 at vss while en is low, for leakage alone

.ends aaf_int1
