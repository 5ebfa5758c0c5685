ac: small-signal response of the whole filter
.include filter.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource src 0 dc {vcm} ac 1

.control
op

* headroom of integrator 1
let tail_margin_mv = 1000*(v(xtop.xint1.tail1) - @m.xtop.xint1.xmt1a.msky130_fd_pr__nfet_01v8[vdsat])
let x_margin_mv = 1000*(v(xtop.x1) - v(xtop.xint1.tail1) - @m.xtop.xint1.xmp1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print tail_margin_mv x_margin_mv

ac dec 50 100 20meg
write ac.raw v(out) v(src)
.endc
.end
