.subckt aaf_wires in v1 v2 v3 nbias nsf out vss

* estimated wire loads between the cells
* Every leaf cell is drawn, so each one's own wires and its capacitor's plates are in its extracted
* netlist; what stays here runs between the cells, which no layout yet joins.
cwin in vss 20f $ the input pin's wire
cwv1 v1 vss 10f $ from integrator 1's port to integrator 2's gates
cwv2 v2 vss 20f $ to integrator 1's and integrator 3's gates
cwv3 v3 vss 30f $ to integrator 2's and integrator 3's gates and the follower
cwnbias nbias vss 50f $ the tail line to twenty units in three cells
cwnsf nsf vss 10f $ a short line to the sink
cwout out vss 20f $ wire only: the follower's p-well junction is in aaf_sf's layout

.ends aaf_wires
