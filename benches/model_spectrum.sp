model_spectrum: a coherent tone near 50 kHz through the model filter, for a 16384-point spectrum
.include model_filter.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
.param amplitude = 40m

* 41 periods in the 819.2 us record, a count prime to its 16384 samples at 20 MHz
vsource src 0 sin({vcm} {amplitude} {41/819.2u})

.control
* Steps of 10 ns under the 50 ns samples keep their interpolation error near -120 dBc.
tran 10n 870u 50u 10n
write spectrum.raw v(out)
.endc
.end
