settle: the output settling into the SAR's 2 pF sampling capacitor, reset to 0 V
.include ../ip/aaf_top.spice
.include trims.spice

* filter.spice with its fixed 2 pF load made the switched sampling capacitor
xtop in out en trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 aaf_top
rsource src in 10k
csample sampled 0 2p

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource src 0 {vcm}

* the SAR's switches
* an nfet alone passes 0 V with the whole supply on its gate, so the reset switch needs no pfet
xreset sampled reset 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_n out sample_n sampled 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_p out sample_p sampled vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The transient starts from the operating point, and 20 us is eight times the 2.6 us decay of
* the complex pole pair at slow; post checks that the output holds still before the switch closes.
* reset opens 10 ns before the sampling switch closes
vreset reset 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
vsample_n sample_n 0 pwl(0 0 20.01u 0 20.012u {vdd})
vsample_p sample_p 0 pwl(0 {vdd} 20.01u {vdd} 20.012u 0)

.control
set num_threads=1
* Steps of 0.25 ns move the 250 ns figure by at most 0.005 mV (slow) against these 0.5 ns steps.
tran 0.5n 21.11u 18u 0.5n
write settle.raw v(out) v(sampled) v(sample_n)
.endc
.end
