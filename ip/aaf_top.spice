.subckt aaf_top in out en trim0 trim1 trim2 trim3 vdd vss

xbias en trim0 trim1 trim2 trim3 nbias nsf vdd vss aaf_bias

* leapfrog, each fb on its own output
xint1 in v1 v2 v1 x1 x1 nbias vdd vss aaf_int1
xint2 v1 v3 v2 x2 x2 nbias vdd vss aaf_int2
xint3 v2 v3 v3 x3 x3 nbias vdd vss aaf_int3

xsf v3 out nsf vdd vss aaf_sf

* estimated wire loads
cwin in vss 20f
cwv1 v1 vss 30f $ wire to four gates and c1's top plate
cwv2 v2 vss 20f
cwv3 v3 vss 30f
cwx1 x1 vss 120f $ c1's m3 bottom plate, 3650 um2 over the substrate
cwx2 x2 vss 85f $ c2's bottom plate, 2500 um2
cwx3 x3 vss 120f $ c3's bottom plate
cwnbias nbias vss 50f
cwnsf nsf vss 10f
cwout out vss 40f $ wire and the follower's p-well junction to its deep n-well

.ends aaf_top
