* the whole filter, fed through 10 kOhm into the 2 pF sampling load
.include ../ip/aaf_top.spice
.include trims.spice
xtop in out en trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 aaf_top
rsource src in 10k
cload out 0 2p
