.subckt aaf_int3 v2 fb v3 x cx nbias park en vdd vss

* pair (v2, fb)
xmp1a x v2 tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ the bias reference's finger, two a device: L=9.5 puts the pair in strong inversion, gm/Id 7.5 at tt (bias bench)
xmp1b x v2 tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xmn1a v3 fb tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xmn1b v3 fb tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmp1a
xdummy1a x vss x vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ the layout's dummy finger at each end of the pair's diffusion: gate on vss, both contacts on x, so it carries no current
xdummy1b x vss x vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy1a
xmt1a tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ the unit of the nbias diode, four make the tail: W/L 3.75 keeps the tail saturated at the trimmed slow corner at 85 C
xmt1b tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a
xmt1c tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a
xmt1d tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmt1a

* mirror
xmd1a x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ two fingers of W=15 L=6: L=6 halves gds against L=4 for DC gain, the width holds the diode's gm against the lag of Cy
xmd1b x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmd1a
xmf1a v3 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ equal to the diode, so k = 1
xmf1b v3 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmf1a
xdummy2a x vdd x vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ the layout's dummy finger at each end of the mirror row: gate on vdd, both contacts on x
xdummy2b x vdd x vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdummy2a

* c3 with its bottom plate on cx
xc1 v3 cx sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ a fifth of C3 = 7.3 pF at 2 fF/um2, sides at most 30 um
xc2 v3 cx sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xc1
xc3 v3 cx sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xc1
xc4 v3 cx sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xc1
xc5 v3 cx sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xc1

* parked while disabled
xpark_x x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds x at vdd while en is low, so the mirror is off and x does not creep up through the diode
xpark v3 park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds v3 at vss while en is low, for leakage alone

.ends aaf_int3
