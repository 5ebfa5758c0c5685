open3: integrator 3 opened, fb held at VCM
.include ../ip/aaf_wires.spice
.include trims.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcommon common 0 {vcm}
xbias en trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd 0 aaf_bias

* integrator 3 with the wire loads between the cells
* The follower is left off, because the model filter keeps it as transistors.
xint3 v2 common v3 x3 x3 nbias park en vdd 0 aaf_int3
xwires 0 0 0 v3 nbias 0 0 0 aaf_wires

* load: integrator 2's v3 gates, a pair device on its own tail
xgate2a vdd v3 tail2 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xgate2b vdd v3 tail2 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpartner2a vdd common tail2 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpartner2b vdd common tail2 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xtail2a tail2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail2b tail2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail2c tail2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail2d tail2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* load: integrator 3's own fb gates, a pair device on its own tail
xgate3a vdd v3 tail3 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xgate3b vdd v3 tail3 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpartner3a vdd common tail3 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpartner3b vdd common tail3 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xtail3a tail3 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail3b tail3 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail3c tail3 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail3d tail3 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* servo on the DC of v2, its pole at 0.16 mHz, holding v3 at target
.param target = {vcm}
vtarget target 0 {target}
eservo error 0 target v3 100
rservo error slow 1g
cservo slow 0 1
eshift shifted common slow 0 1
vsignal v2 shifted dc 0 ac 1

.control
ac dec 100 10k 3meg
write open3.raw v(v3) v(v2)
.endc
.end
