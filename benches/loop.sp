loop: the three Miller loops, broken one at a time between cx and x
.include ../ip/aaf_wires.spice
.include trims.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource src 0 {vcm}
rsource src in 10k
cload out 0 2p

* the filter of aaf_top with its loads
xbias en trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd 0 aaf_bias
xint1 in v1 v2 v1 x1 cx1 nbias park en vdd 0 aaf_int1
xint2 v1 v3 v2 x2 cx2 nbias park en vdd 0 aaf_int2
xint3 v2 v3 v3 x3 cx3 nbias park en vdd 0 aaf_int3
xsf v3 out nsf park vdd 0 aaf_sf
xwires in v1 v2 v3 nbias nsf out 0 aaf_wires

* breaks: v(x) - v(cx) = vbreak, ibreak pushes into x
vbreak1 x1 cx1 dc 0 ac 0
ibreak1 0 x1 dc 0 ac 0
vbreak2 x2 cx2 dc 0 ac 0
ibreak2 0 x2 dc 0 ac 0
vbreak3 x3 cx3 dc 0 ac 0
ibreak3 0 x3 dc 0 ac 0

.control
* integrator 1
alter @vbreak1[acmag] = 1
ac dec 40 10 1g
write loop1_v.raw v(x1) v(cx1) i(vbreak1)
alter @vbreak1[acmag] = 0
alter @ibreak1[acmag] = 1
ac dec 40 10 1g
write loop1_i.raw v(x1) v(cx1) i(vbreak1)
alter @ibreak1[acmag] = 0

* integrator 2
alter @vbreak2[acmag] = 1
ac dec 40 10 1g
write loop2_v.raw v(x2) v(cx2) i(vbreak2)
alter @vbreak2[acmag] = 0
alter @ibreak2[acmag] = 1
ac dec 40 10 1g
write loop2_i.raw v(x2) v(cx2) i(vbreak2)
alter @ibreak2[acmag] = 0

* integrator 3
alter @vbreak3[acmag] = 1
ac dec 40 10 1g
write loop3_v.raw v(x3) v(cx3) i(vbreak3)
alter @vbreak3[acmag] = 0
alter @ibreak3[acmag] = 1
ac dec 40 10 1g
write loop3_i.raw v(x3) v(cx3) i(vbreak3)
alter @ibreak3[acmag] = 0
.endc
.end
