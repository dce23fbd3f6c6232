* lna_core

* Input DC block, input device and cascode. The gate coil Lg sits outside,
* between the pad and port rf, so Cin follows it and ends at M1's gate.
.subckt lna_core rf gate src out vcas vss

* Cin: 3 x 1.5 pF, bottom plate (c1) on the coil side
xcin1 gate rf sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin2 gate rf sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin3 gate rf sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* M1: 135 x 2.65 um, 45 times M3, width from the co-design point
xm1 mid gate src vss sky130_fd_pr__nfet_01v8 l=0.15 w=357.75 nf=135 ad=52.258 as=52.258 pd=42.09 ps=42.09

* M2: same fingers as M1, sharing its drain diffusion
xm2 out vcas mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=357.75 nf=135 ad=52.258 as=52.258 pd=42.09 ps=42.09
.ends lna_core
