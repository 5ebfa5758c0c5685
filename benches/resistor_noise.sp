resistor_noise: thermal noise of the bias's res_high_po strip in .noise
* the strip hangs from vdd, with its body on vss, and 1 uA through it reads its resistance
vdd vdd 0 dc {vdd}
xstrip vdd top 0 sky130_fd_pr__res_high_po w=0.69 l=2.55
iprobe top 0 dc 1u

* this source only gives .noise its input
vsweep drive 0 dc 0 ac 1

* KLU breaks .noise
.options sparse

.control
set num_threads=1
op
let resistance_ohm = (v(vdd) - v(top))/1u
noise v(top) vsweep dec 1 1k 10k
setplot noise1
let density_nv = 1e9*onoise_spectrum[0]
let strip_ohm = op1.resistance_ohm
let noise_temperature_k = (1e-9*density_nv)^2/(4*1.380649e-23*strip_ohm)
print strip_ohm density_nv noise_temperature_k
.endc
.end
