held3: integrator 3 with its output held, fb at VCM
.include trims.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcommon common 0 {vcm}
xbias en trim0 trim1 trim2 trim3 trim4 nbias nsf vdd 0 aaf_bias
xint3 in common v3 x3 x3 nbias vdd 0 aaf_int3
vdifference in common dc 0
vhold v3 0 {vcm}

.control
* input difference, for the tanh limit
dc vdifference -0.3 0.3 2m
write held3_difference.raw i(vhold)

* output level, for the output conductance and range, up to the supply
op
let top = v(vdd)
dc vhold 0.2 $&top 5m
write held3_level.raw i(vhold)

* common mode of the inputs, for the tails
alter vdifference dc = 5m
dc vcommon 0.3 1.5 10m
write held3_common_high.raw i(vhold)
alter vdifference dc = -5m
dc vcommon 0.3 1.5 10m
write held3_common_low.raw i(vhold)
.endc
.end
