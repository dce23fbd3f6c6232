* filcoil_lna

.include coil.spice
.include wires.spice
.include lna_core.spice
.include lna_bias.spice
.include lna_tank_cap.spice
.include lna_buffer.spice

* The *_wires parameters switch each leaf's wire estimate (1 while the leaf
* is a schematic). rgate is the gate path resistance that the device model
* lacks: poly fingers contacted at one end, their contacts and straps.
*
* Grounds leave by three pads. vss_input takes M1's source return through
* Ls and lna_core's ground, and nothing else, because its bond wires sit in
* series with Ls. vss_buffer takes the test buffer. vss_bias takes the bias,
* the supply decoupling and the tank capacitor, so the tank current closes
* through the decoupling to vdd without crossing a bond wire.
.subckt filcoil_lna rfin rfout tank iref vdd vss_input vss_buffer vss_bias
+ core_wires=1 bias_wires=1 tank_wires=1 buffer_wires=1 rgate=4.18

* Coils. xls is the Ls coil alone, as the input pad's three wires bring
* the other 0.33 nH of the co-design's Ls.
xlg rfin lg_end vss_input coil l=6.2635n
xls src vss_input vss_input coil l=0.7412n
xlload vdd tank vss_bias coil l=4.0n

* gate path estimate
rgate lg_end rf {rgate}

xcore rf gate src tank vcas vss_input lna_core
xbias iref gate vcas vsink vdd vss_bias lna_bias
xtank tank vss_bias lna_tank_cap
xbuffer tank rfout vsink vcas vdd vss_buffer lna_buffer

xcore_wires rf gate src tank vcas vss_input lna_core_wires scale={core_wires}
xbias_wires iref gate vcas vsink vdd vss_bias lna_bias_wires scale={bias_wires}
xtank_wires tank vss_bias lna_tank_cap_wires scale={tank_wires}
xbuffer_wires tank rfout vsink vcas vdd vss_buffer lna_buffer_wires scale={buffer_wires}
.ends filcoil_lna
