* lna_core

* Input DC block, input device and cascode. The gate coil Lg sits outside,
* between the pad and port rf, so Cin follows it and ends at M1's gate.
.subckt lna_core rf gate src out vcas vss

* Cin: 4 x 1.5 pF, bottom plate (c1) on the coil side
xcin1 gate rf sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin2 gate rf sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin3 gate rf sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin4 gate rf sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* M1: 90 x 4.7 um, 45 times M3, width from the co-design point
xm1 mid gate src vss sky130_fd_pr__nfet_01v8 l=0.15 w=423 nf=90 ad=61.335 as=62.698 pd=26.1 ps=36.08

* M2: same fingers as M1, sharing its drain diffusion
xm2 out vcas mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=423 nf=90 ad=61.335 as=62.698 pd=26.1 ps=36.08
.ends lna_core
