open2: integrator 2 opened, v3 held at VCM
.include ../ip/aaf_wires.spice
.include trims.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcommon common 0 {vcm}
xbias en trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd 0 aaf_bias

* integrator 2 with the wire loads between the cells
xint2 v1 common v2 x2 x2 nbias park en vdd 0 aaf_int2
xwires 0 v1 v2 0 nbias 0 0 0 aaf_wires

* load: integrator 3, damped by its own output
xint3 v2 v3 v3 x3 x3 nbias park en vdd 0 aaf_int3

* load: integrator 1's v2 gates, a pair device on its own tail
xgatea vdd v2 tail 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xgateb vdd v2 tail 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpartnera vdd common tail 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpartnerb vdd common tail 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xtaila tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtailb tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtailc tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtaild tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* servo on the DC of v1, its pole at 0.16 mHz, holding v2 at target
.param target = {vcm}
vtarget target 0 {target}
eservo error 0 target v2 100
rservo error slow 1g
cservo slow 0 1
eshift shifted common slow 0 1
vsignal v1 shifted dc 0 ac 1

.control
ac dec 100 10k 3meg
write open2.raw v(v2) v(v1)
.endc
.end
