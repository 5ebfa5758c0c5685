.subckt aaf_tune_osc run nbias vdd vss osc

* run inverter
xinvert_up runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 for low leakage, as in the bias
xinvert_down runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvert_up

* tail gate, cut from nbias while run is low
xpass tgate run nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current: only has to follow nbias after a code step, with over 0.8 V of gate drive at 1.62 V
xhold_tgate tgate runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds every tail and sink off while run is low

* pair, integrator 1's unit
xmpa x gplus tail vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ the filter's pair finger, two a device, so g is the filter's unit g
xmpb x gplus tail vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmpa
xmna out gminus tail vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmpa
xmnb out gminus tail vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xmpa
xdummy1a x vss x vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ the pair's dummy fingers, as in integrator 1: gate on vss, both contacts on x
xdummy1b x vss x vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xdummy1a
xmta tail tgate vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ the filter's full tail: four units of the nbias diode
xmtb tail tgate vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmta
xmtc tail tgate vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmta
xmtd tail tgate vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmta

* mirror, integrator 1's fingers
xmda x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ the integrators' diode fingers, so x sits where the filter's x does
xmdb x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmda
xmfa out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ equal to the diode, k = 1 as in the integrators
xmfb out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xmfa
xdummy2a x vdd x vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ the mirror row's dummy fingers: gate on vdd, both contacts on x
xdummy2b x vdd x vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdummy2a

* replica capacitor, bottom plate on x as the integrators' cx
xcr1 out x sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ C1's unit, five of them: C_r = C1 with the same k = 1 split, so the ramp follows C1 / g
xcr2 out x sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xcr1
xcr3 out x sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xcr1
xcr4 out x sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xcr1
xcr5 out x sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xcr1

* park: x and out shorted while run is low, so the first ramp starts mid-swing
xpark out run x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small: off, it leaks picoamperes against the ramp's 0.4 uA

* string, all taps ratios of vdd
xstring_top s72 runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the string while run is low; its drop scales every tap alike
xr1 s1 vss vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 72 units of 80 kOhm, 0.31 uA at tt: dV_in 2 units, the swing 20
xr2 s2 s1 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr3 s3 s2 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr4 s4 s3 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr5 s5 s4 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr6 s6 s5 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr7 s7 s6 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr8 s8 s7 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr9 s9 s8 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr10 s10 s9 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr11 s11 s10 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr12 s12 s11 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr13 s13 s12 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr14 s14 s13 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr15 s15 s14 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr16 s16 s15 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr17 s17 s16 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr18 s18 s17 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr19 s19 s18 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr20 s20 s19 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr21 s21 s20 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr22 s22 s21 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr23 s23 s22 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr24 s24 s23 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr25 s25 s24 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr26 s26 s25 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr27 s27 s26 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr28 s28 s27 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr29 s29 s28 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr30 s30 s29 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr31 s31 s30 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr32 s32 s31 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr33 s33 s32 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr34 low s33 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr35 s35 low vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr36 s36 s35 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr37 s37 s36 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr38 s38 s37 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr39 s39 s38 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr40 s40 s39 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr41 s41 s40 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr42 minus s41 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr43 s43 minus vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr44 plus s43 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr45 s45 plus vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr46 s46 s45 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr47 s47 s46 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr48 s48 s47 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr49 s49 s48 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr50 s50 s49 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr51 s51 s50 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr52 s52 s51 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr53 s53 s52 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr54 high s53 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr55 s55 high vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr56 s56 s55 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr57 s57 s56 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr58 s58 s57 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr59 s59 s58 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr60 s60 s59 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr61 s61 s60 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr62 s62 s61 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr63 s63 s62 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr64 s64 s63 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr65 s65 s64 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr66 s66 s65 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr67 s67 s66 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr68 s68 s67 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr69 s69 s68 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr70 s70 s69 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr71 s71 s70 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1
xr72 s72 s71 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ as xr1

* input reversal
xup_plus_n gplus down_b plus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rising: in-phase gate on plus; minimum size, the gates draw no current
xup_plus_p gplus down plus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xup_plus_n
xup_minus_n gminus down_b minus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xup_plus_n
xup_minus_p gminus down minus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xup_plus_n
xdown_plus_n gplus down minus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ falling: inputs swapped
xdown_plus_p gplus down_b minus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdown_plus_n
xdown_minus_n gminus down plus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdown_plus_n
xdown_minus_p gminus down_b plus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xdown_plus_n

* threshold tap, high while rising
xthreshold_high_n threshold down_b high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xup_plus_n
xthreshold_high_p threshold down high vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xup_plus_n
xthreshold_low_n threshold down low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xup_plus_n
xthreshold_low_p threshold down_b low vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xup_plus_n

* comparator: out against the threshold
xcompare_a load out common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short: its gate adds about 10 fF to out
xcompare_b first threshold common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xcompare_a
xload_a load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, so first swings fast
xload_b first load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xload_a
xcompare_tail1 common tgate ctail1 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ four tail units in series: a quarter of the bias unit's current
xcompare_tail2 ctail1 tgate ctail2 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xcompare_tail1
xcompare_tail3 ctail2 tgate ctail3 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xcompare_tail1
xcompare_tail4 ctail3 tgate vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xcompare_tail1
xgain second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the load's size: trips where the first stage balances, at twice its share
xgain_b second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xgain
xgain_tail1 second tgate gtail1 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xcompare_tail1
xgain_tail2 gtail1 tgate gtail2 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xcompare_tail1
xgain_tail3 gtail2 tgate gtail3 vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xcompare_tail1
xgain_tail4 gtail3 tgate vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xcompare_tail1
xhold_second second run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second high while run is low, so the first ramp rises

* latch: the comparator's output through the threshold switch holds the direction
xnor_p1 nor1 second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ down = not (second or runb): low while run is low
xnor_p2 down runb nor1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnor_p1
xnor_n1 down second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnor_p1
xnor_n2 down runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnor_p1
xinvert_down_p down_b down vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the switches' other phase
xinvert_down_n down_b down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinvert_down_p
xbuffer_p osc down_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ osc at full swing, high while falling
xbuffer_n osc down_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xbuffer_p

.ends aaf_tune_osc
