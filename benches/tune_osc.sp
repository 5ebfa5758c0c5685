tune_osc: the tuning oscillator on the filter's bias, its period against the filter's edge at codes 32 and 63
.include filter.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource src 0 dc {vcm} ac 1

* the oscillator on its own supply, so its current reads alone
vosc vdd_osc 0 {vdd}
vrun run 0 pwl(0 0 20u 0 20.01u {vdd})
xosc run xtop.nbias vdd_osc 0 osc aaf_tune_osc

.control
save v(out) v(src)
ac dec 50 100 20meg
write tune_osc_ac.raw v(out) v(src)

* run low to 20 us, then ten periods or more
save v(osc) v(xosc.out) v(xosc.high) v(xosc.low) i(vosc) v(run)
tran 20n 280u 0 5n
write tune_osc.raw v(osc) v(xosc.out) v(xosc.high) v(xosc.low) i(vosc) v(run)

* code 63, the highest the loop can set
alterparam code = 63
reset
save v(out) v(src)
ac dec 50 100 20meg
write tune_osc_63_ac.raw v(out) v(src)
save v(osc) v(xosc.out) v(xosc.high) v(xosc.low) i(vosc) v(run)
tran 20n 160u 0 5n
write tune_osc_63.raw v(osc) v(xosc.out) v(xosc.high) v(xosc.low) i(vosc) v(run)
.endc
.end
