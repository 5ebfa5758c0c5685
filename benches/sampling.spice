* the filter into the SAR's switched 2 pF at the rate that the deck sets, the capacitor preset before each acquisition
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
xreset_n sampled reset preset 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_p sampled reset_b preset vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsample_n out sample_n sampled 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_p out sample_p sampled vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the level that the capacitor starts each acquisition from, which the deck sets
vpreset preset 0 dc {preset}

* output impedance probe, dc 0 so that the transients do not see it
iprobe 0 out dc 0 ac 1

* acquisition k from {first + k*period} for 250 ns, reset from 300 ns after it to 10 ns
* before the next one. The tenth acquisition stays closed for 1 us to give the settling curve, and
* its value at 250 ns is the sample that a switch opening there would hold, less the switch's own
* charge injection, which is the converter's error and not the filter's.
.param first = 1.1u
.param edge = 2n
.param acquire = 250n
.param period = {1/rate}
.func close(k) {first + k*period}
.func open(k) {first + k*period + acquire}
.func rearm(k) {first + k*period + acquire + 50n}
.func release(k) {first + (k + 1)*period - 10n}

vsample_n sample_n 0 pwl(0 0
+ {close(0)} 0 {close(0)+edge} {vdd} {open(0)} {vdd} {open(0)+edge} 0
+ {close(1)} 0 {close(1)+edge} {vdd} {open(1)} {vdd} {open(1)+edge} 0
+ {close(2)} 0 {close(2)+edge} {vdd} {open(2)} {vdd} {open(2)+edge} 0
+ {close(3)} 0 {close(3)+edge} {vdd} {open(3)} {vdd} {open(3)+edge} 0
+ {close(4)} 0 {close(4)+edge} {vdd} {open(4)} {vdd} {open(4)+edge} 0
+ {close(5)} 0 {close(5)+edge} {vdd} {open(5)} {vdd} {open(5)+edge} 0
+ {close(6)} 0 {close(6)+edge} {vdd} {open(6)} {vdd} {open(6)+edge} 0
+ {close(7)} 0 {close(7)+edge} {vdd} {open(7)} {vdd} {open(7)+edge} 0
+ {close(8)} 0 {close(8)+edge} {vdd} {open(8)} {vdd} {open(8)+edge} 0
+ {close(9)} 0 {close(9)+edge} {vdd})
vsample_p sample_p 0 pwl(0 {vdd}
+ {close(0)} {vdd} {close(0)+edge} 0 {open(0)} 0 {open(0)+edge} {vdd}
+ {close(1)} {vdd} {close(1)+edge} 0 {open(1)} 0 {open(1)+edge} {vdd}
+ {close(2)} {vdd} {close(2)+edge} 0 {open(2)} 0 {open(2)+edge} {vdd}
+ {close(3)} {vdd} {close(3)+edge} 0 {open(3)} 0 {open(3)+edge} {vdd}
+ {close(4)} {vdd} {close(4)+edge} 0 {open(4)} 0 {open(4)+edge} {vdd}
+ {close(5)} {vdd} {close(5)+edge} 0 {open(5)} 0 {open(5)+edge} {vdd}
+ {close(6)} {vdd} {close(6)+edge} 0 {open(6)} 0 {open(6)+edge} {vdd}
+ {close(7)} {vdd} {close(7)+edge} 0 {open(7)} 0 {open(7)+edge} {vdd}
+ {close(8)} {vdd} {close(8)+edge} 0 {open(8)} 0 {open(8)+edge} {vdd}
+ {close(9)} {vdd} {close(9)+edge} 0)
vreset reset 0 pwl(0 {vdd}
+ {release(-1)} {vdd} {release(-1)+edge} 0 {rearm(0)} 0 {rearm(0)+edge} {vdd}
+ {release(0)} {vdd} {release(0)+edge} 0 {rearm(1)} 0 {rearm(1)+edge} {vdd}
+ {release(1)} {vdd} {release(1)+edge} 0 {rearm(2)} 0 {rearm(2)+edge} {vdd}
+ {release(2)} {vdd} {release(2)+edge} 0 {rearm(3)} 0 {rearm(3)+edge} {vdd}
+ {release(3)} {vdd} {release(3)+edge} 0 {rearm(4)} 0 {rearm(4)+edge} {vdd}
+ {release(4)} {vdd} {release(4)+edge} 0 {rearm(5)} 0 {rearm(5)+edge} {vdd}
+ {release(5)} {vdd} {release(5)+edge} 0 {rearm(6)} 0 {rearm(6)+edge} {vdd}
+ {release(6)} {vdd} {release(6)+edge} 0 {rearm(7)} 0 {rearm(7)+edge} {vdd}
+ {release(7)} {vdd} {release(7)+edge} 0 {rearm(8)} 0 {rearm(8)+edge} {vdd}
+ {release(8)} {vdd} {release(8)+edge} 0)
breset_b reset_b 0 v={vdd} - v(reset)
