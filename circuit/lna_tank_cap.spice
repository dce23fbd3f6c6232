* lna_tank_cap

* Unit grid of MIM capacitors that tunes Lload with Cmix, the buffer input
* and the device and coil parasitics. Top plates on the tank.
.subckt lna_tank_cap top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
.ends lna_tank_cap
