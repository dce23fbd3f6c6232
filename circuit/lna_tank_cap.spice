* lna_tank_cap

* Unit grid of MIM capacitors that tunes Lload with Cmix, the buffer input
* and the device and coil parasitics. Top plates on the tank.
.subckt lna_tank_cap top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
.ends lna_tank_cap
