settle_vdd_2msps: the output sampled at 2 MS/s by the SAR's switched 2 pF, preset to vdd before each acquisition
.param preset = {vdd}
.param rate = 2meg
.include sampling.spice

.control
set num_threads=1
tran 0.5n 6.71u 0 0.5n
write settle_vdd_2msps.raw v(out) v(sampled) v(sample_n) v(preset)
.endc
.end
