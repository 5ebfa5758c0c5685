.subckt aaf_wires in v1 v2 v3 x2 x3 nbias nsf out vss

* estimated wire loads between the cells
* Integrator 1 is drawn, so its own wires and c1's plates are in its extracted netlist. The
* loads of c2 and c3 are scaled from what Magic extracted around c1: 66 fF from the shared
* bottom plate to the substrate for 3645 um2, and 66 fF between the plates around each 27 um unit.
cwin in vss 20f $ the input pin's wire
cwv1 v1 vss 10f $ from integrator 1's port to integrator 2's gates
cwv2 v2 vss 20f $ to integrator 1's and integrator 3's gates
cwv3 v3 vss 30f $ to integrator 2's and integrator 3's gates and the follower
cwx2 x2 vss 45f $ c2's bottom plate, 2500 um2
cwx3 x3 vss 66f $ c3's bottom plate, 3645 um2
cwc2 v2 x2 245f $ between c2's plates, four units of 25 um
cwc3 v3 x3 331f $ between c3's plates, five units of 27 um
cwnbias nbias vss 50f $ the tail line to twenty units in three cells
cwnsf nsf vss 10f $ a short line to the sink
cwout out vss 20f $ wire only: the follower's p-well junction is in aaf_sf

.ends aaf_wires
