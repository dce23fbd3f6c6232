filcoil-lna noise figure at 2.44 GHz
.include ../circuit/filcoil_lna.spice

* supply through the bond wire
vsupply vdd_pad 0 {vdd}
lbond vdd_pad vdd_bond 1n
rbond vdd_bond vdd 0.5

* reference current
iref vdd_pad iref 100u
cref iref 0 1p

* Source and load are noiseless, so inoise holds the LNA's noise alone
* and F = 1 + inoise^2/(4 k 290 K 50 ohm) at every corner temperature.
vin src1 0 dc 0 ac 1
rsource src1 p1 50 noisy=0
rload p2 0 50 noisy=0

xlna p1 p2 tank iref vdd 0 filcoil_lna
cmix tank 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(p2) vin lin 1 2.44g 2.44g
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
