.subckt aaf_wires in v1 v2 v3 x2 x3 nbias nsf out vss

* estimated wire loads between the cells
* Integrator 1 is drawn, so its own wires and c1's bottom plate are in its extracted netlist.
cwin in vss 20f
cwv1 v1 vss 10f $ from integrator 1's port to integrator 2's gates
cwv2 v2 vss 20f
cwv3 v3 vss 30f
cwx2 x2 vss 85f $ c2's bottom plate, 2500 um2
cwx3 x3 vss 120f $ c3's bottom plate, 3650 um2 over the substrate
cwnbias nbias vss 50f
cwnsf nsf vss 10f
cwout out vss 20f $ wire only: the follower's p-well junction is in aaf_sf

.ends aaf_wires
