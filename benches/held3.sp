held3: integrator 3 with its output held, fb at VCM
.include trims.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcommon common 0 {vcm}
xbias en trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd 0 aaf_bias
xint3 in common v3 x3 x3 nbias park en vdd 0 aaf_int3
vdifference in common dc 0
vhold v3 0 {vcm}

.control
* input difference, for the tanh limit and the mirror's diode
dc vdifference -0.3 0.3 2m
write held3_difference.raw i(vhold) v(x3)

* output level, for the output conductance and range, up to the supply
op
let top = v(vdd)
let lowered = v(common) - 0.3
set lowered = "$&lowered"
dc vhold 0.2 $&top 5m
write held3_level.raw i(vhold)

* common mode of the inputs, for the tails and the current that the diode carries
alter vdifference dc = 5m
dc vcommon 0.3 1.5 10m
write held3_common_high.raw i(vhold) v(x3)
alter vdifference dc = -5m
dc vcommon 0.3 1.5 10m
write held3_common_low.raw i(vhold) v(x3)

* common mode 0.3 V below the level, where the tails fall, for the current that follows the diode
alter vdifference dc = 0
alter vcommon dc = $lowered
alter @vcommon[acmag] = 1
ac lin 1 50k 50k
write held3_diode.raw i(vhold) v(x3)
.endc
.end
