model_thd: a 50 kHz tone through the model filter
.include model_filter.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
.param amplitude = 40m
vsource src 0 sin({vcm} {amplitude} 50k)

.control
tran 20n 150u 0 20n
write thd.raw v(out) v(src)
.endc
.end
