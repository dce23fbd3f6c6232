filcoil-lna datasheet
=====================

filcoil-lna amplifies 2.400 to 2.4835 GHz from a 50 ohm antenna port into a mixer's input capacitance. The cascode input stage is matched to 50 ohm by its gate coil, its source coil and its own coil loss, and the tank at its drain is tuned to 2.44 GHz. A source-follower buffer, which you can leave unconnected in a receiver, copies the tank into 50 ohm for measurement.

Every figure on this page names the view it comes from:

- schematic: the leaf schematics with their estimated wire loads;
- extracted: lna_core, lna_bias, lna_tank_cap and lna_pad from their Magic extraction, with the resistance of the drawn routes added, and lna_buffer from its schematic;
- model: the Verilog-A model, whose parameters the model bench fits at each corner from block runs on the extracted netlists.

Unless a line says otherwise, the figures come from ``signoff run signoff/filcoil_lna.toml`` and ``signoff run signoff/filcoil_lna_core.toml``, as the sign-off record `Sign-off results <results.md>`_ gives them with the commit they ran on. The figures of the schematic's S11, S21, K, abs(delta) and mu come from the sparam_schematic bench of the same run. The coils are lumped models of the coil family in every view.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - RF input, 50 ohm, DC-blocked on chip. It sits at 0 V DC through the gate coil. A bond pad with ESD diodes to vdd and vss_input (lna_pad).
   * - rfout
     - output
     - test buffer output into 50 ohm, DC-blocked on chip. A bond pad with ESD diodes to vdd and vss_buffer (lna_pad).
   * - tank
     - output
     - LNA output at vdd DC, for a mixer's input of about 150 fF returned to vss_bias
   * - iref
     - input
     - 100 uA reference current, sunk into the chip. The pin sits 0.30 to 0.66 V below vdd over the corners (startup bench, extracted).
   * - vdd
     - supply
     - 1.7 to 1.9 V
   * - vss_input
     - ground
     - M1's source return through Ls, and lna_core's substrate ring. Its bond wires are part of Ls.
   * - vss_buffer
     - ground
     - the test buffer
   * - vss_bias
     - ground
     - the bias, the supply and vcas decoupling, the tank capacitor and the mixer's return

The rail clamp between vdd and the grounds, which the ESD diodes of rfin and rfout discharge into, is the chip's and not part of this IP. The diodes are sized for 1 kV HBM on an assumed current per micron of junction edge, not on a measured SKY130 figure (Design notes, "RF pads and bond wires").

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.7 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.7 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 1.9 V
     - -40 C
     - low

Every bench models the package and the board. vdd comes through one bond wire of 1 nH and 0.5 ohm. The grounds leave by three pads of the same wires: three on vss_input, two on vss_buffer and one on vss_bias. rfin and rfout take one such wire each, from the port to the pad, and S-parameters and noise figure are referred to the ports, on the board side of the wires. The package-spread rows run the RF input's wire at 0.7 and 1.3 nH for S11, and every wire at 0.7 and 1.3 nH for K, abs(delta) and mu. The source and the load are noiseless 50 ohm ports returned to board ground, the tank carries 150 fF to vss_bias, and iref comes from an ideal 100 uA source, or from a pfet_01v8 mirror at vdd in the startup bench. The noise figure is F = 1 + inoise^2/(4 k 290 K 50 ohm) at rfout, so it includes the test buffer's noise.

Bias and power
--------------

iref enters a wide-swing mirror. M3 has 3 of M1's 135 fingers of 2.65 um, and M4 replicates the cascode M2, so M3's drain sits at M1's drain voltage. M3's degeneration matches the drop across Ls and its bond wires. The buffer's sink mirrors M3's gate with M1's fingering and is cascoded from vcas.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - M1's current (mA)
     - 4.05 to 4.95
     - schematic
     - 4.494
     - 4.497
     - 4.789
     - 4.549
   * -
     -
     - extracted
     - 4.494
     - 4.428
     - 4.699
     - 4.643
   * - Buffer sink's current (mA)
     - 4.05 to 4.95
     - schematic
     - 4.546
     - 4.624
     - 4.620
     - 4.474
   * -
     -
     - extracted
     - 4.546
     - 4.782
     - 4.810
     - 4.278
   * - Least vds - vdsat of any transistor (V)
     - at least 0.1
     - schematic
     - 0.279
     - 0.136
     - 0.168
     - 0.306
   * - Total power, buffer and iref included (mW)
     - at most 22 at tt
     - extracted
     - 16.47
     -
     -
     -

Supply rejection
~~~~~~~~~~~~~~~~

Supply noise reaches the tank through the vdd bond wire, the on-chip supply decoupling in lna_bias and the bias pad's ground wire. The supply bench drives 1 V of AC in series with the board's supply, at the board end of the vdd wire, with both RF ports terminated in 50 ohm. It reads the tank against vss_bias, where the mixer returns, and gives the gain as 20 log10 of that voltage over the drive from 0.1 to 10 GHz. The two wires resonate with the decoupling near 0.55 GHz, so supply noise there reaches the mixer amplified (Design notes, "Supply resonance").

.. list-table::
   :header-rows: 1

   * - Figure
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Greatest supply-to-tank gain, 0.1 to 10 GHz (dB)
     - extracted
     - 10.94
     - 9.64
     - 10.15
     - 12.45
   * - Frequency of the greatest gain (GHz)
     - extracted
     - 0.542
     - 0.518
     - 0.513
     - 0.570
   * - Supply-to-tank gain at 2.44 GHz (dB)
     - extracted
     - 2.70
     - 0.03
     - 3.70
     - 5.15

These figures are from ``signoff sim signoff/filcoil_lna.toml supply --corner C --samples 0`` at each corner, on the commit that added the supply bench (a363a65), with lna_buffer from its schematic. No row of the specification holds them, and ``signoff run`` does not judge them.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Noise figure at 2.44 GHz (dB)
     - at most 5.5 (4.5 at tt, stretch)
     - schematic
     - 3.53
     - 4.78
     - 2.39
     - 2.24
   * -
     -
     - extracted
     - 3.82
     - 5.19
     - 2.60
     - 2.41
   * -
     -
     - model
     - 3.80
     - 5.15
     - 2.58
     - 2.41
   * - Noise figure at the tank, drawn core (dB)
     - at most 5.5
     - extracted
     - 3.76
     - 5.06
     - 2.57
     - 2.40
   * - Worst S11, 2.400 to 2.4835 GHz (dB)
     - at most -10
     - schematic
     - -15.8
     - -15.3
     - -14.8
     - -14.3
   * -
     -
     - extracted
     - -24.4
     - -23.0
     - -21.0
     - -17.5
   * -
     -
     - model
     - -24.7
     - -24.6
     - -20.4
     - -16.6
   * - S21 at 2.44 GHz (dB)
     - at least 10
     - schematic
     - 19.06
     - 16.48
     - 22.74
     - 21.56
   * -
     -
     - extracted
     - 18.51
     - 15.50
     - 22.05
     - 21.68
   * -
     -
     - model
     - 18.47
     - 15.44
     - 21.99
     - 21.66
   * - Least S21 of 30 bias-mirror mismatch samples (dB)
     - at least 10
     - extracted
     - 18.10
     - 15.06
     - 21.62
     - 21.26
   * - Least Rollett K, 0.1 to 10 GHz
     - above 1
     - schematic
     - 6.61
     - 6.46
     - 5.72
     - 6.56
   * -
     -
     - extracted
     - 4.44
     - 4.55
     - 3.88
     - 4.26
   * - Greatest abs(delta), 0.1 to 10 GHz
     - below 1
     - schematic
     - 0.952
     - 0.940
     - 0.947
     - 0.964
   * -
     -
     - extracted
     - 0.952
     - 0.941
     - 0.948
     - 0.963
   * - Least mu at rfout, 0.1 to 10 GHz
     - at least 1
     - schematic
     - 1.041
     - 1.055
     - 1.047
     - 1.027
   * -
     -
     - extracted
     - 1.042
     - 1.054
     - 1.046
     - 1.028
   * - Least mu with port 2 at the tank, 0.1 to 10 GHz
     - at least 1
     - extracted
     - 1.038
     - 1.046
     - 1.038
     - 1.029
   * - Transient gain after power-up (dB)
     - at least 10
     - extracted
     - 18.39
     - 15.38
     - 21.74
     - 21.49
   * - Change of M1's current across the gain window (%)
     - at most 1
     - extracted
     - 0.02
     - 0.10
     - 0.08
     - 0.01
   * - M1's current after a 100 ns or 10 us ramp, against settled (%)
     - at most 1
     - extracted
     - 0.19
     - 0.88
     - 0.72
     - 0.02
   * - Distance of the S21 peak from 2.44 GHz (MHz)
     - at most 20 at tt
     - extracted
     - 1.1
     -
     -
     -
   * - IIP3 at rfout, tones at 2.40 and 2.48 GHz (dBm)
     - at least -10 at tt (stretch)
     - extracted
     - -12.16, missed
     -
     -
     -

The transient, start-up and mismatch rows, the tank's peak and IIP3 were not run on the schematic, and the model carries only S11, S21 and the noise figure. mu at the tank is not run on the schematic. The headroom bench reads every device by its schematic name, which extraction renames, so it runs on the schematic alone.

The co-design tool predicts 3.65 dB for the input stage with its cascode and tank at tt. The schematic's noise figure lies 0.12 dB from it and the extracted core's 0.17 dB (codesign and codesign_drawn benches), both within the 1.0 dB that the specification allows.

IIP3 misses its stretch goal because the test buffer sets it. The tank, where the mixer sits, reaches -6.00 dBm (iip3 bench, extracted, tt).

Across the band
---------------

``make sweep`` ran nf, sparam, sparam_tank and tank_peak at each corner on the extracted core (Design notes, "Gain and noise across 2.3 to 2.6 GHz"). From 2.400 to 2.4835 GHz S21 stays above 15.19 dB (ss_hot) and the noise figure below 5.26 dB (ss_hot).

.. image:: sparam.png

.. image:: noise_figure.png

.. image:: stability_mu.png

The model
---------

model/filcoil_lna.va is a small-signal Verilog-A model that OpenVAF compiles (``make model`` writes build/model/filcoil_lna.osdi). Its ports are rfin, rfout, tank and one ground. model/filcoil_lna.spice wraps it in the top level's pinout, so every bench runs it as it runs the transistors. It carries the following:

- the input as a series r_in, l_in and c_in, so S11 follows the frequency;
- the stage as gm times the voltage on c_in, into the tank's r_tank, l_tank and c_tank in parallel, with the mixer's capacitance added by the bench;
- the buffer as a_buffer times the tank voltage behind r_out and c_out;
- the noise as an input noise voltage and current with their correlation (s_u, s_i, r_cor and x_cor), and the buffer's own output noise (s_out).

The model bench (``python3 -m filcoil.model``) fits these parameters at each corner from block runs on the extracted netlists (benches/model_blocks.sp). It reads the input impedance and the tank voltage with the tank and mixer in place, the tank's admittance with port 1 terminated, the buffer's gain and output impedance with the tank driven or held, and the noise at six source impedances. It then runs the sparam and nf decks on the model and on the transistors, and prints the model's errors at 2.44 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 of the model against the transistors (dB)
     - at most 0.5
     - 0.041
     - 0.063
     - 0.054
     - 0.019
   * - Noise figure of the model against the transistors (dB)
     -
     - 0.018
     - 0.042
     - 0.014
     - 0.001

The parameters fitted at tt are r_in 49.1 ohm, l_in 5.77 nH, c_in 0.760 pF, gm 37.3 mS, r_tank 247 ohm, l_tank 4.71 nH, c_tank 0.804 pF, a_buffer 0.758, r_out 20.3 ohm and c_out 10.9 pF. The model bench writes each corner's parameters into its run folder (model_parameters.inc).

Away from 2.44 GHz the model departs from the transistors, because its gm, r_in and r_out do not change with frequency. ``make touchstone`` writes both as Touchstone files from 0.1 to 10 GHz under build/touchstone/ and prints the largest difference. Within the band the model's S21 stays within 0.32 to 0.44 dB of the transistors and S22 within 0.6 to 1.4 dB. Across 0.1 to 10 GHz the S21 gap grows to 12 to 14 dB at 10 GHz, so use the model in the band only. The S11 gap in dB reaches 8.6 dB at tt near 2.40 GHz, where the transistors' S11 is below -30 dB. These figures are from ``make touchstone`` on the commit that added the model's equations as comments (5dc05ec); the model has not changed since.

.. image:: model.png

Layout
------

lna_core, lna_bias, lna_tank_cap and lna_pad are drawn by layout/lna_core.tcl (``make layout``) from the kit's generators. ``signoff run signoff/filcoil_lna_core.toml`` finds no DRC violation and an LVS match in each.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Contents
   * - lna_core
     - 5205 um2
     - M1 and M2 stacked, 135 fingers of 2.65 um, in one substrate ring, and three 27.2 um Cin units
   * - lna_bias
     - 41491 um2
     - M3 and M4 in one row with dummies, the poly resistors and the damped decoupling
   * - lna_tank_cap
     - 343 um2
     - four 6.0 um MIM units in a 2 x 2 grid
   * - lna_pad
     - 4859 um2
     - top-metal pad under a 50 um opening, a res_generic_m5 link, two diode_pw2nd_05v5 stripes to vss and two diode_pd2nw_05v5 stripes to vdd, 0.45 x 16.5 um each; 87 to 98 fF at the pin over the corners (pad_cap bench)

.. image:: layout_lna_core.png
