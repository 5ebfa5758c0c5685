* made-up cells for the tuning deck: nbias in volts is (code + 1) / 64, the bias draws 10 uA at 1.8 V
.subckt aaf_bias en trim0 trim1 trim2 trim3 trim4 trim5 nbias nsf park vdd vss
bnbias nbias vss v = ((v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)) / v(vdd) + 1) / 64
rsupply vdd vss 180k
rnsf nsf vss 1meg
rpark park vss 1meg
.ends

.subckt aaf_int1 in fb v2 v1 x cx nbias park en vdd vss
rout v1 vss 1meg
rx x vss 1meg
.ends

.subckt aaf_int2 v1 v3 v2 x cx nbias park en vdd vss
rout v2 vss 1meg
rx x vss 1meg
.ends

.subckt aaf_int3 v2 fb v3 x cx nbias park en vdd vss
rout v3 vss 1meg
rx x vss 1meg
.ends

.subckt aaf_sf in out nsf park vdd vss
rout out vss 1meg
.ends
