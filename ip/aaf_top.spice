.include aaf_wires.spice

.subckt aaf_top in out en trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

xbias en trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd vss aaf_bias

* leapfrog, each fb on its own output
xint1 in v1 v2 v1 x1 x1 nbias park en vdd vss aaf_int1
xint2 v1 v3 v2 x2 x2 nbias park en vdd vss aaf_int2
xint3 v2 v3 v3 x3 x3 nbias park en vdd vss aaf_int3

xsf v3 out nsf park vdd vss aaf_sf

* estimated wire loads
xwires in v1 v2 v3 nbias nsf out vss aaf_wires

.ends aaf_top
