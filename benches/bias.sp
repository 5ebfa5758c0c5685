aaf_bias with a replica pair on its tail and a sink on its follower line

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
.include trims.spice
xbias vdd trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd 0 aaf_bias

* tail and replica pair
xtail1 common nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail2 common nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail3 common nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail4 common nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpair1a drain1 input common 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpair1b drain1 input common 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpair2a drain2 input common 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpair2b drain2 input common 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
vinput input 0 {vcm}
vdrain1 drain1 0 0.75
vdrain2 drain2 0 0.75

* follower sink
xsink1 sink nsf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink2 sink nsf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink3 sink nsf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink4 sink nsf 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
vsink sink 0 0.5

.control
op
let tail_ua = -(i(vdrain1) + i(vdrain2))*1e6
* the reference is four columns of four fingers in series, inside the bias: run with --schematic
let iu_ua = 4e6*@m.xbias.xreference1.msky130_fd_pr__nfet_01v8_lvt[id]
let sink_ua = -i(vsink)*1e6
let gm_pair_us = 2e6*@m.xpair1a.msky130_fd_pr__nfet_01v8_lvt[gm]
let g_us = gm_pair_us/2
let gm_id_pair = @m.xpair1a.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xpair1a.msky130_fd_pr__nfet_01v8_lvt[id]
let idd_ua = -i(vdd)*1e6
let tail_vds_margin_mv = (v(common) - @m.xtail1.msky130_fd_pr__nfet_01v8[vdsat])*1000
print iu_ua tail_ua sink_ua gm_pair_us g_us gm_id_pair idd_ua tail_vds_margin_mv

* the supply ramp
tran 0.1u 50u
let tail = -(i(vdrain1) + i(vdrain2))*1e6
meas tran startup_tail_ua avg tail from=40u to=50u
.endc
