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
     - codesign bench (codesign_agreement, 0.12 dB at tt on the schematic, Sign-off results).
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

Review of the drawn core
------------------------

The drawn core, with the model, the start-up bench and the datasheet, was then read and run bench by bench at single corners, with what-if copies of the flattened decks. A resistance-and-capacitance extraction of lna_core, made with Magic apart from the project's flow, was run in the nf deck at tt, and every make target was tried from a fresh clone. Each row names the signoff row, test or run that now holds the fix, or says that the fault is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Port 1 drove rfin, the outer end of Lg, and port 2 loaded rfout, with no pad, ESD diode or bond wire on either RF pin. In a what-if copy of the extracted sparam deck, an input bond wire of 1 to 1.3 nH brought the worst in-band S11 at ff_cold close to the -10 dB limit, while the noise figure hardly moved.
     - high
     - Both RF pins are bonded. The drawn cell lna_pad, with the kit's diode_pw2nd_05v5 and diode_pd2nw_05v5 to the stage's ground and to vdd, sits on rfin and on rfout, and benches/conditions.inc puts a 1 nH, 0.5 ohm wire between each port and its pad. The co-design counts the input wire and the pad's capacitance ahead of Lg, so the wire stands for part of Lg (Design notes, "RF pads and bond wires").
     - input_match, and input_match_input_wire with the input wire at 0.7 and 1.3 nH, at every corner on the extracted core. stability_k_wires, stability_delta_wires, stability_mu_wires and stability_mu_tank_wires with every wire at 0.7 and 1.3 nH, at every corner on the extracted core. pad_capacitance (pad_cap bench, at most 100 fF) and DRC and LVS of lna_pad in signoff/filcoil_lna_core.toml. tests/test_codesign.py and tests/test_model.py (the compared benches place the chip behind the RF wires).
   * - G2
     - The coils' series resistance moved with temperature only, while the corners moved every other resistance. The kit's top-metal sheet resistance is 18 % above typical at res high, and coils scaled by it took the noise figure at ss_hot over the 5.5 dB row in what-if copies of the extracted nf deck.
     - high
     - circuit/coil.spice scales each coil's series resistance by rm5/0.0285, the kit's top-metal sheet resistance at the corner's res setting over its typical value, and keeps aluminium's tc1 on top. The co-design is solved at ss_hot with the scaled coils, the input wire and pad of G1 and the body and shield routes of G3 and G4.
     - tests/test_coil.py (a 5 nH coil simulated with the kit's res low, typical and high includes, and at 85 C). noise_figure and the stretch row noise_figure_margin (at most 5.0 dB) at every corner on the extracted core, noise_figure_core at every corner in signoff/filcoil_lna_core.toml, and codesign_fidelity at tt and ss_hot.
   * - G3
     - M1 and M2's substrate ring was li only, 0.17 um wide, with metal1 on one side, so about 325 ohm lay between vss and the devices' bulk. The capacitance-only extraction cannot see it. The resistance-and-capacitance extraction read 0.24 dB more noise figure at tt than the signed figure, and shorting the ring's network alone gave it back.
     - medium
     - One ring of 1.2 um of tap with metal1 on every side surrounds M1 to M4, a tap row of the same width runs between the two diffusion rows, and metal2 doubles the side at port vss. The ring's path to that port is the computed body route, which filcoil_lna places between lna_core's vss and vss_input (Design notes, "Substrate ring, Cin's shield and the mirror beside M1").
     - noise_figure, noise_figure_margin and noise_figure_core on the extracted core with the body route in circuit/lna_routes.spice. tests/test_routes.py works the body route by hand. No resistance extraction has been run on the new layout, so the gap to one is not measured.
   * - G4
     - Nothing tied the substrate under Cin's bottom plates down, so the plates' capacitance from rf reached ground through untapped substrate, whose resistance adds noise and which no extraction saw.
     - medium
     - Cin lies on a patterned poly shield of 1 um strips from a tapped spine, joined at the spine only so that no loop forms. An isosub region keeps the shield's substrate apart in extraction, and the computed shield route ties lna_core's shield port to vss_input.
     - noise_figure, noise_figure_core and input_match on the extracted core with the shield route. tests/test_routes.py works the shield route by hand.
   * - G5
     - M3 and M4 sat at a corner of lna_bias, a few fingers on a short diffusion, against M1's long continuous diffusion in another cell. Nothing drew them together, no simulation sees the diffusion length or the distance, and M1's current had about 5 % of margin to its limits (bias_m1_current in the sign-off record, extracted).
     - medium
     - M3 and M4 are drawn in M1's and M2's diffusion rows at the same pitch, parted from them by an off dummy and closed by end dummies, inside the same ring. M3's degeneration returns to that ring, so M3's source sees vss_input as M1's does (Design notes, "Mirror ratio lost to the source coil").
     - bias_m1_current and bias_sink_current at every corner on the extracted core, gain_mismatch (30 samples a corner) and the planted mirror fault, for which function_typical must fail.
   * - G6
     - A 0 dBm blocker at 2.3 GHz beside a -30 dBm wanted tone drives the tank and M2 well past the rating of the 1.8 V devices at ff_cold, and the gain to the tank collapses while the blocker lasts.
     - medium
     - Open. The modes to come add a gain step and an overload detector at the tank that forces low gain.
     - Nothing yet. No bench applies a blocker, and no row holds the devices' peak voltages. A row on the peak vds, vgs and vgd of every 1.8 V device at every corner is to come with the modes.
   * - G7
     - The Verilog-A model could not be used as shipped. Its fitted card lived only in a run folder, the Verilog-A defaults described another amplifier, the wrapper shorted vss_bias to ground inside, and the fitted S21 peaked below the band while the transistors peaked at 2.44 GHz.
     - medium
     - One fitted card per corner is committed under model/, written by ``make model-cards``, and its first line names the command and the commit. The typical card gives the Verilog-A defaults, and the wrapper ties no pin to ground. The fit carries the load coil's series loss and the input's end capacitance, fitted from 2.3 to 2.6 GHz, so the band's shape follows the transistors (Design notes, "Model peaked low in the band" and "Model on the bonded part"). model/example.sp is a user's deck.
     - model_agreement at 2.44 GHz and model_band_agreement across 2.400 to 2.4835 GHz, each at most 0.5 dB at every corner, model against the extracted core. tests/test_model.py checks that each committed card names its run, that the defaults follow the typical card, and that model/example.sp, run as a user would, prints the typical card's S21. ``make check`` runs it.
   * - G8
     - Neither antenna nor metal density was checked. Chip-level fill could land over M1 and Cin, which no extraction has seen, and Magic's antenna check stops at the poly resistors between the mirror's gates and the MIM plates.
     - low
     - ``python3 -m filcoil.antenna`` checks every gate of the drawn cells against the kit's antenna rules, alone and joined as in filcoil_lna, and follows nets through resistor bodies. ``make layout`` also writes lna_core and lna_tank_cap with the kit's fill blockage for chip assembly (Design notes, "Antenna and fill").
     - The antenna check in ``make check`` and ``make antenna``, with tests/test_antenna.py, and tests/test_fillblock.py for the blocked copies. No density run has been made on the drawn cells, and signoff does not check the blocked copies.
   * - G9
     - The README's direct Python commands failed unless the project's venv was on PATH, ``make iip3`` was said to run the schematic where it runs the extracted core, and R2 quoted 0.22 dB where the sign-off record holds 0.12 dB. The cell areas were not in the sign-off record, the long make targets printed nothing for minutes, and several parts gave sizes without reasons. Supply noise also reached the tank amplified, most near 0.55 GHz, where the vdd wire and the bias pad's wire resonate with the supply decoupling.
     - low
     - The README asks for the venv before the direct commands and says what each make target runs, and R2 is corrected above. The long targets print a line before each bench. lna_tank_cap, lna_buffer and lna_bias give a reason beside each size. The supply bench records the supply-to-tank gain at every corner. Half of the supply decoupling now sits behind 16 ohm in place of 4.8 ohm, sized for the vdd and bias ground wires together, which takes the peak from 10.9 to 7.6 dB at tt for 0.12 dB of S21 (Design notes, "Supply resonance"). Cin's size and lna_core's other sizes give their reasons beside them.
     - Reading, and the datasheet's section "Supply rejection" (supply bench, extracted core, no row). The cell areas in the README and the datasheet are the figures CELL.area_um2 of the run of signoff/filcoil_lna_core.toml in the sign-off record.

Review of the plan for the modes
--------------------------------

The plan for the packaged part and for the modes of a duty-cycled receiver (sleep and wake, a gain step, an overload detector and their controller) was read against the specification and the faults above, by hand, with one ngspice run for leakage and for an off device's capacitance.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With the coils at the kit's metal corner, the planned 5.0 dB noise figure at ss_hot did not multiply out. An ideal 1 nH input wire gives back only about 0.2 dB, and a large pad capacitance cancels part of it.
     - high
     - A pad under 100 fF, so the wire stands for part of Lg, the co-design solved at ss_hot's coil resistance, and M1's current kept within the power limit. 5.0 dB stays an own stretch row.
     - noise_figure and the stretch row noise_figure_margin at every corner on the extracted core, and pad_capacitance.
   * - H2
     - One steering cascode of nine times M2's width would add about 1.6 pF on M1's drain when off, costing about 0.9 dB of S21 and 0.5 dB of noise figure in high gain, and switching its gate onto vcas would dip vcas for about 100 ns.
     - high
     - M2 as ten equal finger groups, one fixed and nine steering pairs, so the step is set by geometry and vcas always drives the same gates.
     - Later work: the gain step of the modes, with its own gain_step and input_match_low_gain rows.
   * - H3
     - Reception starts in high gain, where at ff_cold even a -36 dBm tone takes the dummies at the tank past the devices' 1.95 V rating, so a -10 dBm packet overstresses the tank until the receiver lowers the gain.
     - high
     - An overload detector at the tank that forces low gain within 100 ns without the clock.
     - Later work: lna_detect with its overload_response and overload_rating rows.
   * - H4
     - The input match moves with the gain mode, about 0.1 in the reflection coefficient, so low gain reaches about -9 dB with a 0.7 nH input wire.
     - medium
     - The co-design solves the match for both modes' loading of M1's drain and centres it between them.
     - Later work: input_match_low_gain with the input wire at 0.7 and 1.3 nH.
   * - H5
     - Sleep pulls ref and vcas to vss while the receiver's reference runs on, so its current flows through the level shift and the vcas filter into the pull-downs, about 125 uA against 1 uA.
     - medium
     - The plan's series switch in the iref path was dropped after P4 and P6 below. The receiver powers its reference down in sleep, and the benches switch the reference's input current with en.
     - sleep_current at every corner and at 85 C on the ff corner.

Review of the packaged part
---------------------------

The packaged part, with both RF pins bonded through lna_pad and signed off on both configurations, was read as a designer would: netlists, the pad's layout script, the function bench's waveforms at tt, and a fresh user's trial of the set-up, the design run and the model's example deck. The failure of large-signal transients was traced with a one-diode deck and copies of the function bench. Stand-in sleep, wake and large-signal decks with their own switches then checked the plan for the modes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The tt function bench stopped with "timestep too small" once a pad diode passed 0.1 V forward, at a -30 dBm tone, and iip3 above -35 dBm a tone, so no overload, blocker or recovery figure could be simulated. ngspice 45 computes a diode's forward sidewall charge with the bottom junction's continuation constant, so the charge of the kit's pad diodes jumps where the sidewall turns forward-linear.
     - high
     - The benches set each pad diode's fc, on its flattened model and at the run's temperature, so that the bottom and sidewall constants agree and the charge is continuous (Design notes, "Large signals through the pads"). The kit's diodes and files are unchanged.
     - The own row overload_recovery at every corner, a 0 dBm in-band burst on a -36 dBm tone. ``make large-signal`` records the function bench at -10 and 0 dBm at every corner. The small-signal figures with and without the change are compared in the design note.
   * - P2
     - The pad was rated at 1 kV HBM from its diodes' junction edge, but the discharge path narrowed to 0.26 um metal2 straps and 1.0 um bars, which would carry over 1 A per um of width at that level.
     - medium
     - The straps, vias and bars of lna_pad are widened and the datasheet states the level that the drawn metal supports, with the current per um it rests on and its source (Design notes, "ESD discharge path of the RF pad").
     - The datasheet's ESD statement. pad_capacitance (at most 100 fF) at every corner, and DRC and LVS of lna_pad.
   * - P3
     - The README and the datasheet named commit 39f5e4b as the one the sign-off runs checked, while the record itself named a04b5be.
     - low
     - Both now name the commit that the sign-off record names.
     - Reading.
   * - P4
     - A planned series switch in the iref path stops only the reference's output, so the reference's own input branch, 25 uA, flows on in sleep.
     - high
     - The receiver powers its reference down in sleep, which the datasheet states as a condition of use, and the benches switch the reference's input current with en. The sleep figure is read from a transient at least 3 us after en falls, because the follower goes on charging the output's DC block for about a microsecond.
     - sleep_current at every corner and at 85 C on the ff corner.
   * - P5
     - In the planned gain step, an off steering device held at vss would see about 2.17 V from drain to gate at ff_cold in low gain at -10 dBm, against a rating of 1.95 V.
     - high
     - The off devices take a low bias near M1's drain instead of vss.
     - Later work: low_gain_rating at every corner, naming the steering devices, and overload_rating once the detector acts.
   * - P6
     - A series switch in the iref path eats the pfet reference's 0.19 V of compliance at ss_hot and puts the reference in triode, which no bias row would see because the bias rows use an ideal source.
     - medium
     - No switch in the iref path. The pull-downs in lna_bias act on the bias nodes only.
     - startup and wake_time with iref from the pfet_01v8 mirror at every corner.
   * - P7
     - The controller's clock would run in sleep, and 15 to 20 flip-flops at 16 to 32 MHz draw several microamps, against the 1 uA sleep budget.
     - medium
     - The controller gates its clock in sleep or is woken asynchronously, and gives its own sleep figure from the flow's power report.
     - Later work: the controller's sleep figure.
   * - P8
     - Centring the input match between the two gain modes alone takes the ff_cold case with a 1.3 nH input wire to between -10.4 and -9.1 dB, and the split of M2 may cost 0.15 dB of noise figure at ss_hot.
     - medium
     - Centre the match across the corners as well as between the modes, and buy the split's noise back in the co-design.
     - Later work: input_match_low_gain and input_match_input_wire in both modes, with noise_figure_margin.
