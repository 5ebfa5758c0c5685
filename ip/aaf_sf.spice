.subckt aaf_sf in out nsf vdd vss

* follower in its own p-well over deep n-well
xmf vdd in out out sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ weak inversion, gm 77 uS at 3.6 uA puts the pole near 5.5 MHz on 2.2 pF; L=2 halves gds

* sink
xms1 out nsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a unit of the bias diode, four make the 3.6 uA sink
xms2 out nsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1
xms3 out nsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1
xms4 out nsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1

.ends aaf_sf
