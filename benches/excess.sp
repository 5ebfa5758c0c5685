excess: integrator 1 opened, fb and v2 held at VCM
.include trims.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcommon common 0 {vcm}
xbias en trim0 trim1 trim2 trim3 nbias nsf vdd 0 aaf_bias

* integrator 1 with the wire loads of aaf_top
xint1 in common common v1 x1 x1 nbias vdd 0 aaf_int1
cwv1 v1 0 30f
cwx1 x1 0 120f
cwnbias nbias 0 50f

* load: integrator 2, damped by its own output
xint2 v1 v2 v2 x2 x2 nbias vdd 0 aaf_int2
cwv2 v2 0 20f
cwx2 x2 0 85f

* load: the three feedback gates of integrator 1
xgate1 vdd v1 tail1 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpartner1 vdd common tail1 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
itail1 tail1 0 3.4u
xgate2 vdd v1 tail2 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpartner2 vdd common tail2 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
itail2 tail2 0 3.4u
xgate3 vdd v1 tail3 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpartner3 vdd v2 tail3 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
itail3 tail3 0 3.4u

* servo on the DC of in, its pole at 0.16 mHz
eservo error 0 common v1 100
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
