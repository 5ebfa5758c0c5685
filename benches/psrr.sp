psrr: gain from the supply to the output with the input held at VCM
.include filter.spice
vdd vdd 0 dc {vdd} ac 1
* en comes from the microcontroller's logic on the same supply
ven en vdd 0
vsource src 0 {vcm}

.control
set num_threads=1
ac dec 50 10 20meg
write psrr.raw v(out) v(vdd)
.endc
.end
