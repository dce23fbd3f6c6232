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
     - sparam_schematic and codesign, before and after the core is drawn (not drawn yet).
   * - R11
     - The drawn core's configuration had no locked limits file.
     - medium
     - signoff/filcoil_lna_core.limits.toml is to be locked before the core is drawn.
     - The lock check of that configuration (not built yet, listed in signoff/pending).
   * - S1
     - A capacitance-only extraction drops the resistance of M1's gate straps and poly, so the extracted noise row reads low. Another 8 ohm in the gate path raised NF from 3.54 to 3.83 dB at tt and from 4.76 to 5.06 dB at ss_hot in a schematic run. S11 improved rather than worsened, because the real part at the band lies under 50 ohm.
     - medium
     - rgate (2 ohm) stands for the gate path on the schematic. The drawn core's gate, source and RF net resistance is to be computed from its layout and added as noisy series resistors in the extracted benches.
     - Listed in signoff/pending (gate_resistance) until the core is drawn.
