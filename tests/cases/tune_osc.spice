* made-up oscillator: 1e5 Hz a volt of nbias, so a period of 640 us / (code + 1), and 5 uA while run is high
.subckt aaf_tune_osc run nbias vdd vss osc
* the phase in cycles on 1 F, so that no edge's timing error adds up
bphase vss phase i = 1e5 * v(nbias) * u(v(run) - v(vdd)/2)
cphase phase vss 1
rphase phase vss 1g
bosc osc vss v = v(vdd) * u(sin(2*pi*v(phase))) * u(v(run) - v(vdd)/2)
bsupply vdd vss i = 5u * u(v(run) - v(vdd)/2)
.ends
