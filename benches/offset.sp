offset: output level of the whole filter with the input at VCM
.include filter.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource src 0 {vcm}

.control
op
let vout_mv = 1000*v(out)
let filter_mv = 1000*(v(xtop.v3) - v(in))
let follower_mv = 1000*(v(xtop.v3) - v(out))
let idd_ua = -1e6*i(vdd)
print vout_mv filter_mv follower_mv idd_ua
.endc
.end
