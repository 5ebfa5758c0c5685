trimmed: a level that follows the trim code, and the temperature
.param code = 0
vlevel level 0 {vdd*code/63}
rload level 0 1k
bheat heat 0 v=temper
rheat heat 0 1k

.control
op
let level = v(level)
let temperature = v(heat)
print level temperature
.endc
.end
