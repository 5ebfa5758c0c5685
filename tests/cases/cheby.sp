third-order 0.5 dB chebyshev lc ladder, 250 kHz ripple-band edge
* the doubled drive makes v(out)/v(src) read 0 dB at dc
vlow mid 0 dc 0 ac 1 sin(0 0.1 20k)
vhigh src mid dc 0 sin(0 0.1 1meg)
edrive drive 0 src 0 2
rsource drive n1 1k
c1 n1 0 1.016223n
l2 n1 out 698.1756u
c3 out 0 1.016223n
rload out 0 1k
.control
set num_threads=1
ac dec 100 1k 100meg
write ac.raw v(out) v(src)
tran 10n 300u 0 10n
write tran.raw v(out) v(src)
.endc
.end
