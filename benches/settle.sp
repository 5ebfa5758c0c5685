settle: the output sampled at 1 MS/s by the SAR's switched 2 pF, reset to 0 V before each acquisition
.param preset = 0
.param rate = 1meg
.include sampling.spice

.control
set num_threads=1

* out's impedance with the switch open
op
ac dec 20 10k 1g
write settle_ac.raw v(out)

* The transient starts from the operating point, and post checks that out holds still over
* the microsecond before the first acquisition.
* Steps of 0.25 ns move the 250 ns figures by at most 0.0003 mV (reset at fast) against 0.5 ns.
tran 0.5n 11.11u 0 0.5n
write settle.raw v(out) v(sampled) v(sample_n) v(preset)
.endc
.end
