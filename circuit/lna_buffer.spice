* lna_buffer

* Source-follower test buffer into 50 ohm. The follower gate is AC-coupled
* from the tank and biased from vdd through its own res_high_po, so the sink
* takes its gates from the bias block alone.
.subckt lna_buffer in out vsink vcas vdd vss

* Couple the tank to the follower with 1.6 pF, bottom plates (c1) on the
* follower gate. Against the gate node's own 0.15 pF, the gate gets 0.91
* of the tank's swing at 2.44 GHz at tt.
xcc1 in fgate sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc2 in fgate sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Bias the follower gate at vdd, the tank's own DC level, because the
* sink's cascode needs the follower source near 0.65 V at ss_cold.
* No DC flows in rtop or rgate. rtop (13.9 kohm at tt) and cmid (1.6 pF)
* filter the supply at 7 MHz, and rgate (20.9 kohm) is 500 times the
* coupling cap's 40 ohm at 2.44 GHz, so it shunts little of the swing.
xrtop vdd bmid vss sky130_fd_pr__res_high_po w=0.35 l=13
xcmid1 bmid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcmid2 bmid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrgate bmid fgate vss sky130_fd_pr__res_high_po w=0.35 l=20

* Feed the follower's drain from its own node, decoupled to the buffer's
* ground, so the output current circulates through the buffer's pad. Fed
* straight from vdd it returned through the bias pad's bond wires, which
* also carry M2's gate and the tank, and took K to 0.67 at 5.8 GHz at tt.
* rfeed (19.3 ohm) drops 88 mV at 4.5 mA and leaves the follower 0.83 V of
* vds at tt. cfeed (10.9 pF) is 6.0 ohm at 2.44 GHz, a third of rfeed.
xrfeed vdd vdd_follower sky130_fd_pr__res_generic_po w=20 l=8
xcfeed1 vdd_follower vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfeed2 vdd_follower vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfeed3 vdd_follower vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfeed4 vdd_follower vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfeed5 vdd_follower vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfeed6 vdd_follower vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* follower, 40 x 5 um, narrow to load the tank little
xmf vdd_follower fgate fsrc vss sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=29 as=30.45 pd=11.6 ps=22.18

* Cascode the sink as M2 cascodes M1, from vcas through its own RC, so the
* sink's drain sits where M3's does and its current tracks M1's. The
* cascode has M2's size, so its gate-source voltage is M2's. rcas (9.9 kohm
* at tt) and ccas (1.6 pF, six times the cascode's 0.26 pF of gate) make a
* 10 MHz pole between vcas and the cascode's gate.
xrcas vcas vcas_sink vss sky130_fd_pr__res_high_po w=0.35 l=9.0
xccas1 vcas_sink vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccas2 vcas_sink vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmc fsrc vcas_sink sink_drain vss sky130_fd_pr__nfet_01v8 l=0.15 w=310.5 nf=90 ad=45.35 as=45.35 pd=28.06 ps=28.06

* sink, 90 x 3.45 um, 45 times M3, degenerated as M1 and M3 are
xms sink_drain vsink sink_source vss sky130_fd_pr__nfet_01v8 l=0.15 w=310.5 nf=90 ad=45.35 as=45.35 pd=28.06 ps=28.06

* M3's 60 ohm over 45 is 1.34 ohm. 1.29 ohm here, with the buffer pad's
* two wires, centres the sink in the bias bench's corners.
xrdegen sink_source vss sky130_fd_pr__res_generic_po w=22.5 l=0.6

* Block DC at the output with 7.3 pF, 9.0 ohm at 2.44 GHz in series with
* the 50 ohm load (0.14 dB)
xcout1 fsrc out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout2 fsrc out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout3 fsrc out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout4 fsrc out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lna_buffer
