noise: output noise of the whole filter from 10 Hz to 250 kHz
.include filter.spice
.options sparse
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource src 0 dc {vcm} ac 1

.control
noise v(out) vsource dec 20 10 250k
setplot noise2
let vn_uv = 1e6*onoise_total
print vn_uv
.endc
.end
