ac: small-signal response of the whole filter
.include filter.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource src 0 dc {vcm} ac 1

.include headroom.spice

.control
op
alter vtail_drain dc = v(xtop.xint1.tail1)
alter vtail_gate dc = v(xtop.nbias)
alter vpair_drain dc = v(xtop.x1)
alter vpair_gate dc = v(in)
alter vpair_source dc = v(xtop.xint1.tail1)

* headroom of integrator 1
op
let tail_margin_mv = 1000*(v(xtop.xint1.tail1) - @m.xtail_replica.msky130_fd_pr__nfet_01v8[vdsat])
let x_margin_mv = 1000*(v(xtop.x1) - v(xtop.xint1.tail1) - @m.xpair_replica.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print tail_margin_mv x_margin_mv

ac dec 50 100 20meg
write ac.raw v(out) v(src)
.endc
.end
