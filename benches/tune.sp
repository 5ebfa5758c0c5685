tune: start-up tuning of the filter's bias by the logic against its own clock, from start to done
.include ../ip/aaf_wires.spice
.include ../ip/aaf_tune_osc.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource src 0 {vcm}

* the filter as ip/aaf_top.spice composes it, with nbias brought out to the oscillator
xbias en trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd 0 aaf_bias
xint1 in v1 v2 v1 x1 x1 nbias park en vdd 0 aaf_int1
xint2 v1 v3 v2 x2 x2 nbias park en vdd 0 aaf_int2
xint3 v2 v3 v3 x3 x3 nbias park en vdd 0 aaf_int3
xsf v3 out nsf park vdd 0 aaf_sf
xwires in v1 v2 v3 nbias nsf out 0 aaf_wires
rsource src in 10k
cload out 0 2p

* the oscillator on its own supply source
xosc run nbias vdd_osc 0 osc aaf_tune_osc
vosc vdd vdd_osc 0

* the logic, its clock inside it; aaf.tune puts the compiled file in place of $LOGIC
acontrol [osc_logic] [start_logic done_logic fail_logic run_logic trim5_logic trim4_logic
+ trim3_logic trim2_logic trim1_logic trim0_logic] control
.model control d_cosim simulation="ivlng" sim_args=["$LOGIC"]

* a threshold with no band, so that Icarus sees one edge a rise, not two through the unknown state
aosc [osc] [osc_logic] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2}

adrive [run_logic trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic]
+ [run trim5 trim4 trim3 trim2 trim1 trim0] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n

* read back at 1 V, whatever the supply
aread [start_logic done_logic fail_logic] [start done fail] read
.model read dac_bridge out_low=0 out_high=1 t_rise=3n t_fall=3n

.control
save v(start) v(done) v(fail) v(osc) v(run) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd) i(vdd) i(vosc)
stop when v(done) > 0.5
stop when v(fail) > 0.5
* steps of at most 100 ns: the period at code 32 at tt is 21.094 us with them, 21.100 us with 5 ns and 20.903 us with 300 ns
tran 100n 4m 0 100n
rusage tranpoints accept rejected trantime

* the oscillator's current over each count, read by aaf.tune
write tune.raw v(osc) v(run) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd) i(vosc)

* code and flags where the run stopped
let last = length(time) - 1
let half = v(vdd)[last] / 2
let code = 32*(v(trim5)[last] gt half) + 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half)
let code = code + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let done = v(done)[last] gt 0.5
let fail = v(fail)[last] gt 0.5

* tuning time and supply current from start
meas tran start_s when v(start) = 0.5 rise = 1
let stop_s = time[last]
let tuning_time_us = 1e6*(stop_s - start_s)
meas tran idd_avg avg i(vdd) from = start_s to = stop_s
meas tran idd_osc_avg avg i(vosc) from = start_s to = stop_s
let tune_idd_ua = -1e6*idd_avg
let osc_idd_ua = 1e6*idd_osc_avg
print code done fail tuning_time_us tune_idd_ua osc_idd_ua
.endc
.end
