Through connection with a 50 ohm shunt
.include twoport_bench.inc

* Join the ports and load the junction
vthru p1 p2 dc 0
rshunt p1 0 50

* Sit the shunt at 290 K
.temp 16.85
.end
