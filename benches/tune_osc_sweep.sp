tune_osc_sweep: the oscillator's period and the filter's edge at one trim code, for the code sweep
.include filter.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource src 0 dc {vcm} ac 1
vosc vdd_osc 0 {vdd}
vrun run 0 pwl(0 0 5u 0 5.01u {vdd})
xosc run xtop.nbias vdd_osc 0 osc aaf_tune_osc

.control
save v(out) v(src)
ac dec 50 100 20meg
write tune_osc_sweep_ac.raw v(out) v(src)
save v(osc) v(run)
tran 20n 220u 0 5n
write tune_osc_sweep.raw v(osc) v(run)
.endc
.end
