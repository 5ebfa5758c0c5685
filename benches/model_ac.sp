model_ac: small-signal response of the model filter
.include model_filter.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource src 0 dc {vcm} ac 1

.control
ac dec 50 100 20meg
write ac.raw v(out) v(src)
.endc
.end
