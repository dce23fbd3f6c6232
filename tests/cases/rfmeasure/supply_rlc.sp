Series RLC driven from the supply
* 1 nH on each side of 36 pF with 2.48452 ohm in series: L = 2 nH, so
* sqrt(L/C) = 7.45356 ohm and Q = 3.000 at f0 = 593.14 MHz

vsupply vdd_pad 0 dc 0 ac 1
lsupply vdd_pad wire 1n
rloss wire tank 2.48452
cdecouple tank vss_bias 36p
lreturn vss_bias 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 200 0.1g 10g
wrdata supply.txt v(tank,vss_bias) v(vdd_pad)
.endc
.end
