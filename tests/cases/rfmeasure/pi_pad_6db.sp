Pi pad from the 6 dB table values
.include twoport_bench.inc

* Pad resistors rounded as in common 6 dB tables
rshunt1 p1 0 150.48
rseries p1 p2 37.35
rshunt2 p2 0 150.48

* Sit the pad resistors at 290 K
.temp 16.85
.end
