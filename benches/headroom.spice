* replicas of a tail unit and a pair finger of integrator 1, set to its node voltages after an op
xtail_replica tail_drain tail_gate 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
vtail_drain tail_drain 0 0
vtail_gate tail_gate 0 0
xpair_replica pair_drain pair_gate pair_source 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
vpair_drain pair_drain 0 0
vpair_gate pair_gate 0 0
vpair_source pair_source 0 0
