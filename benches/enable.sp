enable: supply up with en low, en raised at 60 us
.include filter.spice
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven en 0 dc {vdd} pwl(0 0 60u 0 60.01u {vdd})
vsource src 0 sin({vcm} 40m 20k)

.control
op
write op.raw i(vdd)
tran 20n 260u 0 20n
write enable.raw v(out) v(src) i(vdd) v(en)
.endc
.end
