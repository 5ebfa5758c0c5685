excess: integrator 1 opened, fb and v2 held at VCM
.include ../ip/aaf_wires.spice
.include trims.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcommon common 0 {vcm}
xbias en trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd 0 aaf_bias

* integrator 1 with the wire loads between the cells
xint1 in common common v1 x1 x1 nbias park en vdd 0 aaf_int1
xwires in v1 v2 0 nbias 0 0 0 aaf_wires

* load: integrator 2, damped by its own output
xint2 v1 v2 v2 x2 x2 nbias park en vdd 0 aaf_int2

* load: the three feedback gates of integrator 1, each a pair device on its own tail
xgate1a vdd v1 tail1 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xgate1b vdd v1 tail1 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpartner1a vdd common tail1 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpartner1b vdd common tail1 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xtail1a tail1 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail1b tail1 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail1c tail1 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail1d tail1 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgate2a vdd v1 tail2 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xgate2b vdd v1 tail2 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpartner2a vdd common tail2 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpartner2b vdd common tail2 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xtail2a tail2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail2b tail2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail2c tail2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail2d tail2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgate3a vdd v1 tail3 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xgate3b vdd v1 tail3 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpartner3a vdd v2 tail3 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpartner3b vdd v2 tail3 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xtail3a tail3 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail3b tail3 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail3c tail3 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail3d tail3 nbias 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* servo on the DC of in, its pole at 0.16 mHz, holding v1 at target
.param target = {vcm}
vtarget target 0 {target}
eservo error 0 target v1 100
rservo error slow 1g
cservo slow 0 1
eshift shifted common slow 0 1
vsignal drive shifted dc 0 ac 1
rsource drive in 10k

.control
ac dec 100 10k 3meg
write excess.raw v(v1) v(in)
.endc
.end
