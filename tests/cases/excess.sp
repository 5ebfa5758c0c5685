integrator with a feedback conductance, 30 degrees of excess phase
* v1 = 2g/(jwC + g) v(in), g = 10 uS, C = 1 pF
vin in 0 dc 0 ac 1
gint 0 v1 in 0 20u
cint v1 0 1p
rfeedback v1 0 100k
.control
set num_threads=1
ac dec 100 10k 1g
write excess.raw v(v1) v(in)
.endc
.end
