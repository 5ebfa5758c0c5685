tran: a 20 kHz and a 1 MHz tone through the whole filter
.include filter.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vlow src high sin({vcm} 40m 20k)
vhigh high 0 sin(0 40m 1meg)

.control
tran 10n 150u 0 10n
write tran.raw v(out) v(src)
.endc
.end
