Pi pad with S21 of exactly one half
.include twoport_bench.inc

* Pad for a voltage ratio of 2 in 50 ohm
rshunt1 p1 0 150
rseries p1 p2 37.5
rshunt2 p2 0 150

* Sit the pad resistors at 290 K
.temp 16.85
.end
