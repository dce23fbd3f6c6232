* lna_core

* Input DC block, input device and cascode, with the bias mirror's M3 and
* M4 on the same diffusion rows. The gate coil Lg sits outside, between
* the pad and port rf, so Cin follows it and ends at M1's gate. vss is the
* devices' bulk, the ring and the tap row; shield is the tapped poly shield
* under Cin, which extraction keeps apart on its own substrate island.
.subckt lna_core rf gate src out vcas ref vss shield

* Cin: 3 x 1.5 pF, bottom plate (c1) on the coil side. The co-design weighs
* one to eight units and takes three, where the noise figure is least.
xcin1 gate rf sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin2 gate rf sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin3 gate rf sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* M1: 90 x 3.45 um, 45 times M3, from the co-design point at ss_hot
xm1 mid gate src vss sky130_fd_pr__nfet_01v8 l=0.15 w=310.5 nf=90 ad=45.35 as=45.35 pd=28.06 ps=28.06

* M2: same fingers as M1, sharing its drain diffusion
xm2 out vcas mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=310.5 nf=90 ad=45.35 as=45.35 pd=28.06 ps=28.06

* M3: reference, 2 of M1's fingers at the end of M1's row for a ratio of 45
xm3 tail ref m3_source vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.9 nf=2 ad=1.008 as=1.008 pd=0.6236 ps=0.6236

* M4: replica of M2 above M3, so that M3's drain sits where M1's does
xm4 ref vcas tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.9 nf=2 ad=1.008 as=1.008 pd=0.6236 ps=0.6236

* Off dummy fingers that part M1 from M3 and M2 from M4 on their diffusion.
* An even finger count puts M1's source and M2's drain at both ends of
* their devices, so the dummies sit between them and the mirror's tail.
xmpart1 tail vss src vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.45 nf=1 ad=0.5039 as=0.5039 pd=0.3118 ps=0.3118
xmpart2 tail vss out vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.45 nf=1 ad=0.5039 as=0.5039 pd=0.3118 ps=0.3118

* Off dummy fingers at the rows' ends, their outer side on the ring
xmend1 src vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.45 nf=1 ad=0.5039 as=0.5039 pd=0.3118 ps=0.3118
xmend2 out vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.45 nf=1 ad=0.5039 as=0.5039 pd=0.3118 ps=0.3118
xmend3 tail vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.45 nf=1 ad=0.5039 as=0.5039 pd=0.3118 ps=0.3118
xmend4 tail vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.45 nf=1 ad=0.5039 as=0.5039 pd=0.3118 ps=0.3118

* M3's degeneration copies the drop in M1's source route and Ls coil,
* 45 times over, as both sources return to vss_input. 45 times the 1.95 ohm
* would be 88 ohm, but 60 ohm centres M1 on 4.05 to 4.95 mA over the four
* corners of the bias bench on the extracted core (4.34 to 4.77 mA).
xrdegen m3_source vss sky130_fd_pr__res_generic_po w=1 l=1.25
.ends lna_core
