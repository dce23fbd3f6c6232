* lna_tank_cap

* Unit grid of MIM capacitors that tunes Lload with Cmix, the buffer input
* and the device and coil parasitics. Top plates on the tank.
*
* Lload's 4.0 nH needs 1.06 pF at 2.44 GHz, and the parasitics bring most
* of it, so four units of 6.3 um (84 fF each at tt, 0.34 pF) trim the rest
* on the extracted core. The side is the trim, because one unit more or
* less moves the peak about 100 MHz (Design notes, "Tank tuning on the
* extracted core").
.subckt lna_tank_cap top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
.ends lna_tank_cap
