three broken loops for double injection
* loop k: gk and rak, cak form the amplifier, rok is its series output
* resistance, rik and cik load node xk
vbreak1 x1 cx1 dc 0 ac 1
ibreak1 0 x1 dc 0 ac 0
g1 a1 0 x1 0 1m
ra1 a1 0 100k
ca1 a1 0 10p
ro1 a1 cx1 10k
ri1 x1 0 100k
ci1 x1 0 1p

* loop 2 stays below 0 dB
vbreak2 x2 cx2 dc 0 ac 1
ibreak2 0 x2 dc 0 ac 0
g2 a2 0 x2 0 1m
ra2 a2 0 500
ca2 a2 0 10p
ro2 a2 cx2 10k
ri2 x2 0 100k
ci2 x2 0 1p

* loop 3 has its sign reversed
vbreak3 x3 cx3 dc 0 ac 1
ibreak3 0 x3 dc 0 ac 0
g3 0 a3 x3 0 1m
ra3 a3 0 1.2k
ca3 a3 0 10p
ro3 a3 cx3 10
ri3 x3 0 1meg
ci3 x3 0 1p

.control
set num_threads=1
ac dec 50 1k 10g
write loop1_v.raw v(x1) v(cx1) i(vbreak1)
write loop2_v.raw v(x2) v(cx2) i(vbreak2)
write loop3_v.raw v(x3) v(cx3) i(vbreak3)
alter vbreak1 acmag = 0
alter vbreak2 acmag = 0
alter vbreak3 acmag = 0
alter ibreak1 acmag = 1
alter ibreak2 acmag = 1
alter ibreak3 acmag = 1
ac dec 50 1k 10g
write loop1_i.raw v(x1) v(cx1) i(vbreak1)
write loop2_i.raw v(x2) v(cx2) i(vbreak2)
write loop3_i.raw v(x3) v(cx3) i(vbreak3)
.endc
.end
