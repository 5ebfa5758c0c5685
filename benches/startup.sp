startup: a 10 us supply ramp with en on vdd and a 20 kHz tone from the start
.include filter.spice
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven en vdd 0
vsource src 0 sin({vcm} 40m 20k)

.control
op
write op.raw i(vdd)
tran 20n 150u 0 20n
write startup.raw v(out) v(src) i(vdd)
.endc
.end
