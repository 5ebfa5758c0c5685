trimmed: a level that follows the trim code
.param code = 0
vlevel level 0 {vdd*code/31}
rload level 0 1k

.control
op
let level = v(level)
print level
.endc
.end
