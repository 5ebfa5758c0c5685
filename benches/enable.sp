enable: supply up with en low and the nodes parked, en raised at 200 us, a 2 us en-low pulse at 500 us
.include filter.spice
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven en 0 dc {vdd} pwl(0 0 200u 0 200.01u {vdd} 500u {vdd} 500.01u 0 502u 0 502.01u {vdd})
vsource src 0 sin({vcm} 40m 20k)

.control
op
write op.raw i(vdd)

* the parked state as an operating point, a check beside the transient's figure
alter ven dc = 0
op
let idd_off_op_na = -1e9*i(vdd)
let out_off_op_mv = 1000*v(out)
let v3_off_op_mv = 1000*v(xtop.v3)
print idd_off_op_na out_off_op_mv v3_off_op_mv

tran 20n 800u 0 20n
write enable.raw v(out) v(src) i(vdd) v(en)
.endc
.end
