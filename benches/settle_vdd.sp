settle_vdd: the output sampled at 1 MS/s by the SAR's switched 2 pF, preset to vdd before each acquisition
.param preset = {vdd}
.param rate = 1meg
.include sampling.spice

.control
set num_threads=1
tran 0.5n 11.11u 0 0.5n
write settle_vdd.raw v(out) v(sampled) v(sample_n) v(preset)
.endc
.end
