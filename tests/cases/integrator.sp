aaf_integrator held and opened, with made-up parameters
.model integrator aaf_integrator n=2 gm=12u itail=2.5u kcm=0.12 vcm_low=0.42 edge_cm=35m
+ c=10p kc=-0.04 kc2=0.15 pole=8meg level=0.95 i0=40n gout=250n gcurve=60n
+ vlow=0.38 edge_low=30m vhigh=1.6 edge_high=40m

* held, the difference split evenly about the common mode so that the tails stay at itail
vcommon common 0 0.95
vdifference difference 0 dc 0
eplus inp common difference 0 0.5
eminus common inn difference 0 0.5
nheld inp inn tied tied held integrator
vtied tied 0 0.95
vhold held 0 0.95

* held, driven on the second input, of weight 1, with the first tied
nsecond tied tied inp inn second integrator
vsecond second 0 0.95

* opened, loaded only by its own c
vinput input 0 dc 0.95 ac 1
vreference reference 0 0.95
nopened input reference tied tied opened integrator

.control
set num_threads=1

* input difference
dc vdifference -0.3 0.3 2m
write integrator_difference.raw i(vhold) i(vsecond)

* output level
dc vhold 0.2 1.8 5m
write integrator_level.raw i(vhold)

* common mode at a difference of 5 mV either way
alter vdifference dc = 5m
dc vcommon 0.3 1.5 10m
write integrator_common_high.raw i(vhold)
alter vdifference dc = -5m
dc vcommon 0.3 1.5 10m
write integrator_common_low.raw i(vhold)

* opened response
alter vdifference dc = 0
ac dec 100 1k 1g
write integrator_ac.raw v(opened) v(input)
.endc
.end
