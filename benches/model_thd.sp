model_thd: a tone through the model filter, 50 kHz unless a bench alters it
.include model_filter.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
.param amplitude = 40m
.param frequency = 50k
vsource src 0 sin({vcm} {amplitude} {frequency})

.control
tran 20n 150u 0 20n
write thd.raw v(out) v(src)
.endc
.end
