rc lowpass, 10 kHz corner
vsrc src 0 dc 0 ac 1 pulse(0 1 10u 1n 1n 1 2)
r1 src out 1k
c1 out 0 15.9155n
.control
set num_threads=1

* two plots a file, binary and ascii
ac dec 50 10 10meg
write rc.raw v(out) v(src)
set filetype=ascii
write rc_ascii.raw v(out) v(src)
tran 0.1u 100u
set appendwrite
write rc_ascii.raw v(out) v(src) i(vsrc)
set filetype=binary
write rc.raw v(out) v(src) i(vsrc)

* small files for cutting
unset appendwrite
ac dec 2 10 10meg
write short.raw v(out) v(src)
set filetype=ascii
write short_ascii.raw v(out) v(src)
op
set appendwrite
write short_ascii.raw
set filetype=binary
write short.raw
.endc
.end
