aaf_integrator held with both inputs at one common mode, driven where the tails fall
.model full aaf_integrator n=2 second=1 gm=12u itail=2.5u kcm=0.12 vcm_low=0.42 edge_cm=35m
+ c=10p pole=8meg level=0.95 i0=40n gout=250n vlow=0.38 edge_low=30m rdiode=20k cdiode=15p
.model first aaf_integrator n=2 second=0 gm=12u itail=2.5u kcm=0.12 vcm_low=0.42 edge_cm=35m
+ c=10p pole=8meg level=0.95 i0=40n gout=250n vlow=0.38 edge_low=30m rdiode=20k cdiode=15p
.model carried aaf_integrator n=2 second=1 gm=12u itail=2.5u kcm=0.12 vcm_low=0.42 edge_cm=35m
+ c=10p pole=8meg level=0.95 i0=40n gout=250n vlow=0.38 edge_low=30m rdiode=20k cdiode=15p kdiode=0.3

vcommon common 0 dc 0.45 ac 1
nfull common common common common held_full full
vfull held_full 0 0.95

* without a second pair, which is 100 mV apart
vapart apart common dc 0.1
nfirst common common apart common held_first first
vfirst held_first 0 0.95

* the diode carrying the tails faster than their gm
ncarried common common common common held_carried carried
vcarried held_carried 0 0.95

.control
set num_threads=1
op
write diode_op.raw i(vfull) i(vfirst)
ac lin 1 50k 50k
write diode_ac.raw i(vfull) i(vfirst) i(vcarried)
.endc
.end
