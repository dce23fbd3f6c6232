filcoil-lna two-port S-parameters
.include ../circuit/filcoil_lna.spice

* supply through the bond wire
vsupply vdd_pad 0 {vdd}
lbond vdd_pad vdd_bond 1n
rbond vdd_bond vdd 0.5

* reference current
iref vdd_pad iref 100u
cref iref 0 1p

* ports, 1 V EMF behind 50 ohm; the probes read the current into the LNA
vport1 src1 0 dc 0 ac 1
rport1 src1 src1_r 50
vprobe1 src1_r p1 0
vport2 src2 0 dc 0 ac 0
rport2 src2 src2_r 50
vprobe2 src2_r p2 0

xlna p1 p2 tank iref vdd 0 filcoil_lna
cmix tank 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p1 p2 vprobe1#branch vprobe2#branch

* drive port 1
ac dec 50 0.1g 10g
wrdata sparam_drive1_log.txt v(p1) i(vprobe1) v(p2) i(vprobe2)
ac lin 168 2.4g 2.4835g
wrdata sparam_drive1_band.txt v(p1) i(vprobe1) v(p2) i(vprobe2)

* drive port 2
alter vport1 acmag=0
alter vport2 acmag=1
ac dec 50 0.1g 10g
wrdata sparam_drive2_log.txt v(p1) i(vprobe1) v(p2) i(vprobe2)
ac lin 168 2.4g 2.4835g
wrdata sparam_drive2_band.txt v(p1) i(vprobe1) v(p2) i(vprobe2)
.endc
.end
