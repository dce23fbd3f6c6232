* lna_bias

* Wide-swing cascode mirror. iref drops about 0.45 V across rshift, so
* M3's drain sits at vcas minus M4's gate-source voltage, as M1's drain
* does under M2. The mirror ratio then holds despite the short-channel
* output conductance (about 100 % per volt at L = 0.15 um).
.subckt lna_bias iref gate vcas vsink vdd vss

* level shift, about 4.5 kohm
xrshift iref ref vss sky130_fd_pr__res_high_po w=0.35 l=4.0

* vcas filter, carries no DC
xrcas iref vcas vss sky130_fd_pr__res_high_po w=0.35 l=4.0

* M4: replica of M2, 4 of its fingers
xm4 ref vcas tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=8.4 nf=4 ad=1.218 as=1.827 pd=1.16 ps=5.94

* M3: reference, 4 of M1's fingers for a ratio of 45
xm3 tail ref m3_source vss sky130_fd_pr__nfet_01v8 l=0.15 w=8.4 nf=4 ad=1.218 as=1.827 pd=1.16 ps=5.94

* M1's source returns through Ls, whose 2.15 ohm drops about 10 mV at
* 4.5 mA. 45 x 2.15 ohm under M3 matches that drop, so the ratio holds.
xrdegen m3_source vss sky130_fd_pr__res_generic_po w=1 l=1.9

* sink mirror gate follows M3's gate
xrsink ref vsink vss sky130_fd_pr__res_high_po w=0.35 l=4.0

* gate isolation, about 10 kohm
xrbias ref gate vss sky130_fd_pr__res_high_po w=0.35 l=9.0

* decoupling: vcas 2.4 pF, vsink 1.6 pF
xcvcas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcvcas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcvcas3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcvcas4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcsink1 vsink vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcsink2 vsink vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* The 1 nH bond wire rings with the supply decoupling. Half of the
* 37 pF is damped by about 5 ohm, near sqrt(L/C), because an undamped
* 9 pF rang at 1.7 GHz with a Q near 20 and drove the buffer unstable.
xcdd1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp1 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp2 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp3 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp4 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp5 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp6 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp7 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp8 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp9 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdamp10 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrdamp damp vss sky130_fd_pr__res_generic_po w=10 l=1
.ends lna_bias
