tune_osc_step: the oscillator's period after a trim-code step from 32 to 48 and from 32 to 16
.include ../ip/aaf_top.spice
xtop in out en trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 aaf_top
rsource src in 10k
cload out 0 2p
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource src 0 {vcm}

* trim bits of code from, then of code to after the step
.param from = 32
.param to = 48
.param at = 180u
vtrim0 trim0 0 pwl(0 {vdd*(from - 2*floor(from/2))} {at} {vdd*(from - 2*floor(from/2))} {at + 10n} {vdd*(to - 2*floor(to/2))})
vtrim1 trim1 0 pwl(0 {vdd*(floor(from/2) - 2*floor(from/4))} {at} {vdd*(floor(from/2) - 2*floor(from/4))} {at + 10n} {vdd*(floor(to/2) - 2*floor(to/4))})
vtrim2 trim2 0 pwl(0 {vdd*(floor(from/4) - 2*floor(from/8))} {at} {vdd*(floor(from/4) - 2*floor(from/8))} {at + 10n} {vdd*(floor(to/4) - 2*floor(to/8))})
vtrim3 trim3 0 pwl(0 {vdd*(floor(from/8) - 2*floor(from/16))} {at} {vdd*(floor(from/8) - 2*floor(from/16))} {at + 10n} {vdd*(floor(to/8) - 2*floor(to/16))})
vtrim4 trim4 0 pwl(0 {vdd*(floor(from/16) - 2*floor(from/32))} {at} {vdd*(floor(from/16) - 2*floor(from/32))} {at + 10n} {vdd*(floor(to/16) - 2*floor(to/32))})
vtrim5 trim5 0 pwl(0 {vdd*floor(from/32)} {at} {vdd*floor(from/32)} {at + 10n} {vdd*floor(to/32)})

* the oscillator on its own supply
vosc vdd_osc 0 {vdd}
vrun run 0 pwl(0 0 20u 0 20.01u {vdd})
xosc run xtop.nbias vdd_osc 0 osc aaf_tune_osc

.control
save v(osc) v(run) v(trim4)
tran 20n 520u 0 5n
write tune_osc_step_up.raw v(osc) v(run) v(trim4)

alterparam to = 16
reset
save v(osc) v(run) v(trim4)
tran 20n 520u 0 5n
write tune_osc_step_down.raw v(osc) v(run) v(trim4)
.endc
.end
