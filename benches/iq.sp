iq: supply current of the whole filter after a supply ramp
.include filter.spice
vdd vdd 0 pwl(0 0 10u {vdd})
ven en vdd 0
vsource src 0 {vcm}

.control
tran 50n 60u
meas tran idd_avg avg i(vdd) from=40u to=60u
let idd_ua = -1e6*idd_avg
print idd_ua
.endc
.end
