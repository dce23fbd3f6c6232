* filcoil_lna

.include coil.spice
.include wires.spice
.include lna_core.spice
.include lna_bias.spice
.include lna_tank_cap.spice
.include lna_buffer.spice

* The *_wires parameters switch each leaf's wire estimate (1 while the leaf
* is a schematic). rgate is the gate path resistance that the device model
* lacks: poly fingers contacted at both ends and their straps.
.subckt filcoil_lna rfin rfout tank iref vdd vss
+ core_wires=1 bias_wires=1 tank_wires=1 buffer_wires=1 rgate=2.87

* coils, values from the co-design point
xlg rfin lg_end vss coil l=6.373n
xls src vss vss coil l=0.3693n
xlload vdd tank vss coil l=4.0n

* gate path estimate
rgate lg_end rf {rgate}

xcore rf gate src tank vcas vss lna_core
xbias iref gate vcas vsink vdd vss lna_bias
xtank tank vss lna_tank_cap
xbuffer tank rfout vsink vcas vdd vss lna_buffer

xcore_wires rf gate src tank vcas vss lna_core_wires scale={core_wires}
xbias_wires iref gate vcas vsink vdd vss lna_bias_wires scale={bias_wires}
xtank_wires tank vss lna_tank_cap_wires scale={tank_wires}
xbuffer_wires tank rfout vsink vcas vdd vss lna_buffer_wires scale={buffer_wires}
.ends filcoil_lna
