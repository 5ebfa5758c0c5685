.subckt aaf_sf in out nsf vdd vss

* follower in its own p-well over deep n-well
xmf vdd in out out sky130_fd_pr__nfet_01v8_lvt w=72 l=6 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ weak inversion, gm near 98 uS puts the pole near 7 MHz on 2.2 pF; L=4 for a gain of 0.992

* sink
xms1 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a unit of the bias diode, four make the 3.6 uA sink
xms2 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xms1
xms3 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xms1
xms4 out nsf vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xms1

.ends aaf_sf
