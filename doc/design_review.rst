Design review
=============

The plan was reviewed before any design work by working concrete cases through it by hand. A second reading of the plan and the specification added case S1. Each row gives the failing case, its severity, the fix taken in the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Resonating Lg + Ls with Cgs alone ignores M1's Cgd through the cascode node and the coil-end capacitances, so the input resonates near 2.0 GHz and S11 misses the band edge.
     - high
     - The co-design tool solves resonance and match on the small-signal network of the whole input stage, with Cgd, Cgb, the coil ends, Cin and the tuned tank behind M2.
     - tests/test_codesign.py (S11 minimum within 2.44 +- 0.05 GHz with Cgd); sparam at every corner (input_match).
   * - R2
     - The closed-form noise factor leaves out the current that bypasses Cgs, the cascode, the load, Rbias and the coil temperature, and understates F by 0.7 to 1.3 dB.
     - high
     - F is computed on the same network at the bench temperature. The closed form is kept as a test cross-check only.
     - codesign bench (codesign_agreement, 0.22 dB at tt).
   * - R3
     - One bias port for the follower gate and the sink puts the sink in triode or cuts the follower off.
     - high
     - lna_bias exports vsink for the sink mirror. The follower gate is AC-coupled and biased from its own res_high_po divider in lna_buffer.
     - function at tt (function_typical, power); headroom at every corner, which prints vds - vdsat of every transistor.
   * - R4
     - One 5 um finger for M3 forces M1 to 225 um with no possible match, and 140 fingers at that ratio draw 14 mA.
     - medium
     - M3 has k fingers of M1's finger and M1 has 45k. The tool chose k = 2 and 4.7 um fingers.
     - power row; gain_mismatch at every corner; the planted mirror fault.
   * - R5
     - The S21 budget used the ideal Gm and did not multiply out, so S21 at ss_hot was near 10.7 dB.
     - medium
     - S21 = 20 log10(2 Gm Rp A) with Gm from the network, and Lload of 4 nH for Rp near 260 ohm.
     - gain rows at ss_hot (16.9 dB).
   * - R6
     - A source resistor with an instance temperature made 317 K of noise in ngspice 45, so every NF read 0.1 to 0.4 dB high.
     - medium
     - Source and load are noiseless and F = 1 + inoise^2/(4 k 290 K 50 ohm).
     - tests/test_rfmeasure.py (a bare matched source reads 0.00 dB at -40, 27 and 85 C).
   * - R7
     - A log sweep at 50 points a decade has no point inside 2.400 to 2.4835 GHz.
     - medium
     - A linear band sweep in 0.5 MHz steps runs beside the log sweep, and the measurement refuses a grid that misses the band.
     - tests/test_rfmeasure.py (worst S11 at either band edge, a grid off the band).
   * - R8
     - A tone 50 ns after the supply ramp finds M1 about 30 % low in current, so the transient gain reads low.
     - medium
     - The tone starts 600 ns after the ramp, 7.4 gate time constants at the slowest corner (81 ns at ss_hot), and the bench prints M1's current at both ends of its window.
     - function (function_typical, function) and the own row bias_settled (at most 1 %, worst 0.16 %).
   * - R9
     - Agreement figures as signed differences in dB meet a maximum by being negative.
     - medium
     - nf_gap_db and the model's s21_error_db are absolute differences.
     - tests/test_rfmeasure.py (1.2 dB apart in both orders); tests/test_schematic.py (netlist gaps in both orders).
   * - R10
     - Removing a leaf's wire loads when it is drawn also removes them from the benches that stay on the schematic.
     - medium
     - Wire estimates sit in a sibling subcircuit per leaf, switched by a parameter of filcoil_lna. The schematic-only commands always switch every one on.
     - sparam_schematic and codesign at tt, run with the layout keys and with ``--schematic``, gave the same figures (K 6.61, S11 -15.76 dB, NF gap 0.121 dB).
   * - R11
     - The drawn core's configuration had no locked limits file.
     - medium
     - signoff/filcoil_lna_core.limits.toml is to be locked before the core is drawn.
     - The lock check of signoff/filcoil_lna_core.toml.
   * - S1
     - A capacitance-only extraction drops the resistance of M1's gate straps and poly, so the extracted noise row reads low. In a schematic run of the first circuit another 8 ohm in the gate path raised NF from 3.54 to 3.83 dB at tt, and to 5.06 dB at ss_hot, where the nf bench gave 4.71 dB without it (4.76 dB was quoted here before).
     - medium
     - The drawn gate, source, vcas and Rbias routes are computed from the layout script's route record (``python3 -m filcoil.routes``) and stand in filcoil_lna as the kit's noisy resistors, 6.07 ohm on the gate path at tt. The co-design counts the same route.
     - The nf bench on the extracted core. Taking the gate route out of that run lowers NF from 3.82 to 3.58 dB at tt and from 5.20 to 4.87 dB at ss_hot, so the route is in the figure.

Review of the first circuit
---------------------------

The first circuit was then read and run as a designer would before layout. Each fault below was fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The benches gave vdd a bond wire but tied every ground to ideal node 0. With a small shared ground inductance K fell far below 1 near 3 GHz.
     - high
     - benches/conditions.inc holds the package once for every bench: six 1 nH, 0.5 ohm ground wires on three pads (three on the input pad, whose wires carry both the input and the output loop, one on the bias pad, two on the buffer pad). With the package, M2's gate decoupling rang against the pad wires near 5.8 GHz, so the vcas decoupling is damped by 25 ohm of poly (Design notes, "Cascode gate ringing with the package"). The co-design counts the input pad's wires in Ls.
     - stability_k, stability_delta, stability_mu, stability_mu_tank at every corner on the extracted core, and stability_k_schematic and stability_delta_schematic on the schematic.
   * - F2
     - The stability rows read through the buffer, so the tank was never judged, and the worst abs(delta) sat at 0.1 GHz where the DC-blocked ports decide it.
     - high
     - Own rows on mu (Edwards and Sinsky) at rfout and with port 2 at the tank through a DC block, returned to the mixer's ground.
     - stability_mu and stability_mu_tank (least 1.028 and 1.029 at ff_cold, extracted).
   * - F3
     - Cin's bottom plates put about 55 fF on rf and the buffer's coupling cap put its plate on the tank.
     - medium
     - The co-design counts each MIM's plates, fitted to Magic's extraction, and chooses the number of Cin units with them. The buffer's coupling cap has its plate on the follower's gate.
     - codesign and codesign_fidelity; input_match and noise_figure on the extracted core.
   * - F4
     - No row held M1's current, and the mirror copied the coil's resistance with poly of another temperature coefficient.
     - medium
     - The bias bench reads M1's current in the Ls coil and the sink's in the buffer. M3's degeneration is sized with the drawn source route and the input pad's wires, and the sink is cascoded from vcas.
     - bias_m1_current and bias_sink_current at every corner on the extracted core (4.43 to 4.70 mA and 4.28 to 4.81 mA).
   * - F5
     - The function bench ramps an ideal iref with vdd, which cannot fail to start.
     - medium
     - The startup bench switches the ideal source off and feeds iref from a pfet_01v8 mirror at vdd (40 fingers of 5 um at L = 1 um, a ratio of 4), whose input current starts when the supply ramp ends and is full 100 ns later. It ramps the supply over 100 ns and over 10 us and reads M1's current 700 ns after each ramp ends (Design notes, Start-up from a reference mirror).
     - The own row startup (within 1 % of the settled current, every corner, extracted core): 0.88 % at ss_hot (``signoff sim signoff/filcoil_lna.toml startup --corner ss_hot``), 0.72 % at ss_cold, 0.19 % at tt and 0.02 % at ff_cold. The mirror's output keeps 0.19 V of vsd above vdsat at ss_hot and ss_cold.
   * - F6
     - The kit's generator contacts each gate finger at one end at L = 0.15 um, so M1's poly adds several ohm against the 2 ohm that was assumed.
     - medium
     - The co-design counts the poly, neck and contact of each finger and the drawn straps, and weighs five fingerings with them. The extracted benches carry the drawn gate route.
     - codesign, codesign_fidelity, noise_figure and noise_figure_core on the extracted core; tests/test_codesign.py and tests/test_routes.py work the gate resistance by hand.
   * - F7
     - The README gave M1 an overdrive of about 0.12 V and S1 quoted 4.76 dB at ss_hot.
     - low
     - Both corrected from named runs: the headroom bench at tt prints M1's vgs 0.803 V against the model's vth 0.735 V (0.067 V, vdsat 0.094 V), and S1 above carries the nf bench's figure.
     - Reading.

