.subckt aaf_sf in out nsf park vdd vss

* follower in its own p-well over deep n-well
xmf vdd in out out sky130_fd_pr__nfet_01v8_lvt w=72 l=6 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ weak inversion, gm 85 uS at tt puts the pole near 4.3 MHz on 2.2 pF; L=6 for a gain of 0.993

* p-well junction to the deep n-well
djunction out vdd deep_well_junction area=604 pj=164 $ um2 and um: 72 by 6.58 um of active, a 0.41 um p-tap ring at 0.27 um, 0.13 um on to the n-well ring
* The kit's pw2dn subcircuit has rs = 9e-10/area ohm, whose 7e11 S hides the follower's
* conductance at out below double precision. This is the kit's card without rs.
.model deep_well_junction d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-16*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 ik=2.08e3 eg=1.17 xti=3 tref=30
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=1.06e-3

* sink
xms1 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the unit of the nsf diode, four make the 3.4 uA sink; L=8 halves its gds for the follower's gain
xms2 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xms1
xms3 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xms1
xms4 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xms1

* parked while disabled
xpark out park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the follower is off with its gate parked, so leakage alone holds out

.ends aaf_sf
