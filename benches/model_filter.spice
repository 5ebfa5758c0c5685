* the model filter, fed through 10 kOhm into the 2 pF sampling load
* The cards integrator1 to integrator3 are the fit that the model bench writes for its corner.
.include ../ip/aaf_wires.spice
.include trims.spice
xbias en trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd 0 aaf_bias

* leapfrog, each fb on its own output
nint1 in v1 v1 v2 v1 integrator1
nint2 v1 v3 v3 v3 v2 integrator2
nint3 v2 v3 v3 v3 v3 integrator3

* follower and load as transistors
xsf v3 out nsf park vdd 0 aaf_sf
rsource src in 10k
cload out 0 2p

* The wire loads of v1 to v3 are in the fit, so only those of in, nsf and out stay.
xwires in 0 0 0 nbias nsf out 0 aaf_wires
