filcoil-lna datasheet
=====================

filcoil-lna amplifies 2.400 to 2.4835 GHz from a 50 ohm antenna port into a mixer's input capacitance. The cascode input stage is matched to 50 ohm by its gate coil, its source coil and its own coil loss, and the tank at its drain is tuned to 2.44 GHz. A source-follower buffer, which you can leave unconnected in a receiver, copies the tank into 50 ohm for measurement.

Every figure on this page names the view it comes from:

- schematic: the leaf schematics with their estimated wire loads;
- extracted: lna_core, lna_bias, lna_tank_cap and lna_pad from their Magic extraction, with the resistance of the drawn routes added, and lna_buffer from its schematic;
- model: the Verilog-A model, whose parameters the model bench fits at each corner from block runs on the extracted netlists.

Unless a line says otherwise, the figures come from the sign-off record, `Sign-off results <results.md>`_, whose ``signoff run signoff/filcoil_lna.toml`` and ``signoff run signoff/filcoil_lna_core.toml`` checked commit 110fdd9. The schematic's S11, S21, K, abs(delta) and mu come from the sparam_schematic bench of the same run, and its noise figure and currents from the nf_schematic and bias_schematic benches. The coils are lumped models of the coil family in every view.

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
   * - en
     - input
     - 1.8 V logic. High amplifies, low sleeps (see Modes). It drives two gates of 1 um in lna_bias and draws no DC.

The rail clamp between vdd and the grounds, which the ESD diodes of rfin and rfout discharge into, is the chip's and not part of this IP. The RF pads are rated 300 V HBM, set by the metal of the discharge path (see Modes, "ESD level").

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

Every bench models the package and the board. vdd comes through one bond wire of 1 nH and 0.5 ohm. The grounds leave by three pads of the same wires: three on vss_input, two on vss_buffer and one on vss_bias. rfin and rfout take one such wire each, from the port to the pad, and S-parameters and noise figure are referred to the ports, on the board side of the wires. The package-spread rows run the RF input's wire at 0.7 and 1.3 nH for S11, and every wire at 0.7 and 1.3 nH for K, abs(delta) and mu. The source and the load are noiseless 50 ohm ports returned to board ground, the tank carries 150 fF to vss_bias, and iref comes from an ideal 100 uA source, or from a pfet_01v8 mirror at vdd in the startup, sleep and wake benches. en comes from a 1.8 V source through 1 kohm with 1 ns edges, and stays high unless a bench lets it fall. The noise figure is F = 1 + inoise^2/(4 k 290 K 50 ohm) at rfout, so it includes the test buffer's noise.

Bias and power
--------------

iref enters a wide-swing mirror. M3 has 2 of M1's 90 fingers of 3.45 um on M1's diffusion row, and M4 replicates the cascode M2 on M2's row, so M3's drain sits at M1's drain voltage. M3's 60 ohm of degeneration centres M1's current over the corners against the drop across Ls and the source route. The buffer's sink mirrors M3's gate with M1's fingering and is cascoded from vcas.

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
     - 4.508
     - 4.421
     - 4.659
     - 4.664
   * -
     -
     - extracted
     - 4.508
     - 4.342
     - 4.556
     - 4.772
   * - Buffer sink's current (mA)
     - 4.05 to 4.95
     - schematic
     - 4.531
     - 4.610
     - 4.613
     - 4.480
   * -
     -
     - extracted
     - 4.531
     - 4.701
     - 4.721
     - 4.374
   * - Least vds - vdsat of any transistor (V)
     - at least 0.1
     - schematic
     - 0.278
     - 0.132
     - 0.165
     - 0.300
   * - Total power, buffer and iref included (mW)
     - at most 22 at tt
     - extracted
     - 16.45
     -
     -
     -

The extracted currents come from the bias bench and the power from the function bench. The least headroom belongs to the sink's cascode at ss_hot and ss_cold, to M4 at tt and to M3 at ff_cold (headroom bench).

Supply rejection
~~~~~~~~~~~~~~~~

Supply noise reaches the tank through the vdd bond wire, the on-chip supply decoupling in lna_bias and the bias pad's ground wire. The supply bench drives 1 V of AC in series with the board's supply, at the board end of the vdd wire, with both RF ports terminated in 50 ohm. It reads the tank against vss_bias, where the mixer returns, and gives the gain as 20 log10 of that voltage over the drive from 0.1 to 10 GHz. The two wires resonate with the decoupling near 0.6 GHz, so supply noise there reaches the mixer amplified. A 16 ohm resistor damps half of the decoupling against that resonance (Design notes, "Supply resonance").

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
     - 7.61
     - 7.32
     - 7.31
     - 8.53
   * - Frequency of the greatest gain (GHz)
     - extracted
     - 0.594
     - 0.606
     - 0.583
     - 0.598
   * - Supply-to-tank gain at 2.44 GHz (dB)
     - extracted
     - 2.60
     - -0.12
     - 3.66
     - 4.99

The supply bench has no row in the specification, so ``signoff run`` neither runs nor judges it, and the sign-off record holds no supply figure. These figures are from ``signoff sim signoff/filcoil_lna.toml supply --corner C --samples 0`` at each corner on commit cbf97ee, whose circuit, benches and model are those of commit 110fdd9, with lna_buffer from its schematic.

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
     - at most 5.5 (stretch: 4.5 at tt, 5.0 at every corner)
     - schematic
     - 3.06
     - 4.54
     - 2.26
     - 1.78
   * -
     -
     - extracted
     - 3.35
     - 4.99
     - 2.50
     - 1.95
   * -
     -
     - model
     - 3.33
     - 4.95
     - 2.48
     - 1.95
   * - Noise figure at the tank, drawn core (dB)
     - at most 5.5
     - extracted
     - 3.30
     - 4.83
     - 2.46
     - 1.95
   * - Worst S11, 2.400 to 2.4835 GHz (dB)
     - at most -10
     - schematic
     - -16.3
     - -16.6
     - -15.6
     - -12.5
   * -
     -
     - extracted
     - -18.2
     - -26.4
     - -17.9
     - -11.6
   * -
     -
     - model
     - -18.2
     - -26.3
     - -17.9
     - -11.7
   * - S21 at 2.44 GHz (dB)
     - at least 10
     - schematic
     - 20.00
     - 15.95
     - 22.23
     - 23.34
   * -
     -
     - extracted
     - 19.47
     - 14.90
     - 21.47
     - 23.67
   * -
     -
     - model
     - 19.47
     - 14.89
     - 21.47
     - 23.65
   * - Least S21 of 30 mismatch samples (dB)
     - at least 10
     - extracted
     - 18.81
     - 14.20
     - 20.77
     - 23.16
   * - Least Rollett K, 0.1 to 10 GHz
     - above 1
     - schematic
     - 5.89
     - 5.68
     - 5.14
     - 4.34
   * -
     -
     - extracted
     - 3.64
     - 3.75
     - 3.27
     - 3.54
   * - Greatest abs(delta), 0.1 to 10 GHz
     - below 1
     - schematic
     - 0.951
     - 0.939
     - 0.946
     - 0.963
   * -
     -
     - extracted
     - 0.951
     - 0.939
     - 0.946
     - 0.962
   * - Least mu at rfout, 0.1 to 10 GHz
     - at least 1
     - schematic
     - 1.043
     - 1.057
     - 1.048
     - 1.029
   * -
     -
     - extracted
     - 1.043
     - 1.056
     - 1.048
     - 1.029
   * - Least mu with port 2 at the tank, 0.1 to 10 GHz
     - at least 1
     - extracted
     - 1.024
     - 1.027
     - 1.024
     - 1.022
   * - Transient gain of a -36 dBm tone after power-up (dB)
     - at least 10
     - extracted
     - 19.42
     - 14.83
     - 21.37
     - 23.66
   * - Change of M1's current across the gain window (%)
     - at most 1
     - extracted
     - 0.01
     - 0.10
     - 0.07
     - 0.00
   * - M1's current after a 100 ns or 10 us ramp, against settled (%)
     - at most 1
     - extracted
     - 0.18
     - 0.89
     - 0.72
     - 0.02
   * - Distance of the S21 peak from 2.44 GHz (MHz)
     - at most 20 at tt
     - extracted
     - 0.02
     -
     -
     -
   * - IIP3 at rfout, -40 dBm tones at 2.40 and 2.48 GHz (dBm)
     - at least -10 at tt (stretch)
     - extracted
     - -12.65, missed
     -
     -
     -

The transient, start-up and mismatch rows, the tank's peak and IIP3 were not run on the schematic, and the model carries only S11, S21 and the noise figure. mu at the tank is not run on the schematic. The headroom bench reads every device by its schematic name, which extraction renames, so it runs on the schematic alone.

The co-design tool predicts 3.17 dB at tt and 4.65 dB at ss_hot for the input stage with its cascode and tank. The schematic's noise figure at tt lies 0.11 dB from it (codesign bench), and the extracted core's lies 0.18 dB from it at tt and 0.34 dB at ss_hot (codesign_drawn bench), all within the 1.0 dB that the specification allows. Lg, Ls and M1's width in the netlist lie within 0.13 % of the tool's point, and M1's and M3's finger counts equal it (codesign bench).

IIP3 misses its stretch goal because the test buffer sets it. The tank, where the mixer sits, reaches -6.56 dBm (iip3 bench, extracted, tt).

Package spread
~~~~~~~~~~~~~~

The package-spread rows (input_match_input_wire, stability_k_wires, stability_delta_wires, stability_mu_wires and stability_mu_tank_wires) set the bond wires as given under Conditions, and every figure is extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Wires
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Worst S11, 2.400 to 2.4835 GHz (dB)
     - at most -10
     - input, 0.7 nH
     - -20.3
     - -25.6
     - -19.1
     - -12.6
   * -
     -
     - input, 1.3 nH
     - -15.5
     - -20.9
     - -15.4
     - -10.5
   * - Least Rollett K, 0.1 to 10 GHz
     - above 1
     - every, 0.7 nH
     - 8.89
     - 8.89
     - 7.47
     - 7.81
   * -
     -
     - every, 1.3 nH
     - 2.38
     - 2.46
     - 2.21
     - 2.27
   * - Greatest abs(delta), 0.1 to 10 GHz
     - below 1
     - every, 0.7 nH
     - 0.951
     - 0.939
     - 0.947
     - 0.963
   * -
     -
     - every, 1.3 nH
     - 0.950
     - 0.939
     - 0.946
     - 0.962
   * - Least mu at rfout, 0.1 to 10 GHz
     - at least 1
     - every, 0.7 nH
     - 1.043
     - 1.056
     - 1.048
     - 1.029
   * -
     -
     - every, 1.3 nH
     - 1.043
     - 1.056
     - 1.048
     - 1.029
   * - Least mu with port 2 at the tank, 0.1 to 10 GHz
     - at least 1
     - every, 0.7 nH
     - 1.036
     - 1.042
     - 1.037
     - 1.033
   * -
     -
     - every, 1.3 nH
     - 1.015
     - 1.018
     - 1.015
     - 1.015

Across the band
---------------

``make sweep`` runs the nf, sparam, sparam_tank and tank_peak benches at each corner on the extracted core, with lna_buffer from its schematic, and prints S21 from the tank_peak bench and the noise figure from the nf bench across the band (Design notes, "Gain and noise across 2.3 to 2.6 GHz"). The run on commit cbf97ee, whose circuit, benches and model are those of commit 110fdd9, gave these worst figures from 2.400 to 2.4835 GHz:

.. list-table::
   :header-rows: 1

   * - Figure
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Least S21 in the band (dB)
     - extracted
     - 19.39
     - 14.62
     - 21.09
     - 23.07
   * - Greatest noise figure in the band (dB)
     - extracted
     - 3.40
     - 5.06
     - 2.54
     - 1.98

S21 stays above 14.62 dB (ss_hot, at 2.4835 GHz) and the noise figure below 5.06 dB (ss_hot, at 2.4835 GHz) across the band. At 2.44 GHz the same run reads the record's S21 and noise figure at every corner. The tank moves with the corners. Its S21 peak lies at 2.440 GHz at tt, 2.330 GHz at ss_hot, 2.385 GHz at ss_cold and 2.550 GHz at ff_cold (tank_peak bench of the same run), so S21 falls across the band at ss_hot and ss_cold and rises at ff_cold, where the least lies at 2.400 GHz.

The plots below are drawn from the sign-off record's runs (``make plots``).

.. image:: sparam.png

.. image:: noise_figure.png

.. image:: stability_mu.png

Modes
-----

filcoil-lna has two modes, set by en. With en high it amplifies, and every figure above holds. With en low it sleeps: a small inverter in lna_bias turns on two pull-downs, one on ref and one on vcas, which take M1's gate (through Rbias), the mirror, the buffer's sink gates and M2's gate to vss. None of the resistors between them carries DC, so every current of the IP stops. The supply decoupling stays on vdd and remains charged, and no switch sits in the iref path.

.. list-table::
   :header-rows: 1

   * - en
     - Mode
     - Supply current
   * - high
     - amplify
     - 9.1 to 9.4 mA with iref, 15.5 to 17.6 mW over the corners (function bench of the sign-off record, extracted)
   * - low
     - sleep
     - at most 0.08 uA, reference off (table below)

Condition of use: the receiver must power its reference down while en is low. The pull-downs hold the iref pin near vss, so a reference left on would spend its own current, and the 25 uA of a typical mirror's input branch, into them. Reset of the controller that drives en means sleep.

Sleep current
~~~~~~~~~~~~~

The sleep bench lets en fall and reads the current of the board's supply, the pfet_01v8 mirror reference included, averaged from 5 to 6 us after the fall. The follower goes on charging the output's DC block for microseconds after its sink stops, so the current is read later than the 3 us that the row asks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff, 85 C
   * - Supply current in sleep (uA)
     - at most 1
     - extracted
     - 0.061
     - 0.077
     - 0.053
     - 0.046
     - 0.068
   * -
     -
     - schematic
     - 0.061
     - 0.077
     - 0.053
     - 0.046
     - 0.066

The extracted figures are the rows sleep_current and sleep_current_hot of the sign-off record. The schematic figures are from ``signoff sim signoff/filcoil_lna.toml sleep --corner C --samples 0 --schematic`` on commit e34ab2a, whose circuit is the record's.

Wake
~~~~

en alone wakes the part, and no charge pin is needed. Raise en, and start the reference with it. The wake bench runs three sleep-wake cycles (en low for 500 ns, high for 1 us) with iref from a pfet_01v8 mirror whose input current takes 100 ns to start after en rises, and a -36 dBm tone at 2.44 GHz while en is high. The wake time runs from en's rising edge until M1's current stays within 1 % and the gain within 0.5 dB of their values before the first sleep. M1's gate charging through Rbias sets it at every corner, and the gain is within 0.5 dB 140 to 210 ns earlier.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Wake time, worst of three (us)
     - at most 1
     - extracted
     - 0.562
     - 0.678
     - 0.653
     - 0.454
   * -
     -
     - schematic
     - 0.540
     - 0.652
     - 0.629
     - 0.435
   * - Spread of the three wakes (%)
     - at most 5
     - extracted
     - 0.02
     - 0.08
     - 0.06
     - 0.10

The extracted figures are the rows wake_time and wake_repeat of the sign-off record, and the schematic ones are from ``signoff sim signoff/filcoil_lna.toml wake --corner C --samples 0 --schematic`` on commit e34ab2a. If your reference starts more slowly than 100 ns, add the difference to the wake time.

Large signals
~~~~~~~~~~~~~

After a 0 dBm blocker in band the gain recovers quickly, although the blocker itself takes the devices at the tank far past their rating (below), so the part is not rated for such a blocker. The overload bench runs a -36 dBm tone at 2.44 GHz throughout and a 0 dBm, 300 ns burst at 2.40 GHz on top of it, and demodulates the tone's gain in windows of 20 periods. From the burst's end the gain is back within 0.5 dB of its value before the burst after 16.4 ns at every corner (overload_recovery, extracted, at most 500 ns). Only the first window after the burst reads low.

In high gain the 1.8 V devices are not protected against large inputs. ``make large-signal`` records the function bench at -10 and 0 dBm outside the rows. Its run at commit 72e2b4e, on the extracted core with lna_buffer from its schematic and before the pad's metal and the pull-downs were added, gave a gain of 4.2 to 6.9 dB at -10 dBm and -6.6 to -4.7 dB at 0 dBm, where the buffer clips. The tank then swings up to 3.2 V (tt) and 3.75 V (ff_cold) from vss at -10 dBm and to 3.06 V (ss_hot) to 4.00 V (ff_cold) at 0 dBm, and M2's drain to source reaches 1.8 to 3.0 V, so a -10 dBm input takes the dummies at the tank past the 1.95 V rating at every corner, and M2 at every corner but ss_hot (Design notes, "Large signals through the pads"). The rating is the range of vds and vgs in which the kit's models of its 1.8 V devices are valid, 0 to 1.95 V (SkyWater SKY130 PDK documentation, "Device Details", sections "1.8V NMOS FET" and "1.8V PMOS FET"). At ff_cold even a -36 dBm tone in band takes the off dummy devices at the tank past 1.95 V, because the tank rests close to vdd: 1.99 V between the tank and their gates, which sit on lna_core's substrate ring at vss_input (``signoff sim large_signal/filcoil_lna_large_signal.toml large_signal --corner ff_cold --samples 0 --at tone_dbm=-36`` on commit 19527aa, extracted core, lna_buffer from its schematic). No input level is therefore rated in this mode.

The transient benches set the fc of lna_pad's diodes at the run's temperature to work round a charge step in ngspice 45's diode model (Design notes, "Large signals through the pads"). The kit's diodes and files are used unchanged, and the small-signal figures are the same with and without the change.

ESD level
~~~~~~~~~

The RF pads are rated 300 V HBM. The rating is set by the metal of the discharge path and not by the diodes. At the adiabatic failure density of aluminium lines under a 100 ns pulse, J^2 t = 10^8 A^2 s/cm^4 (Murguia and Bernstein, "Short-Time Failure of Metal Interconnect Caused by Current Pulses", IEEE Electron Device Letters, vol. 14, no. 10, 1993, abstract), the weakest lines, the metal1 and metal2 straps along the diode stripes and the metal1 between the vss stripes, fail at 0.36 kV. The diodes' junction edge is sized for 1 kV on an assumed current per micron. Neither figure is a measured SKY130 rating (Design notes, "ESD discharge path of the RF pad"). The rail clamp is the chip's.

The model
---------

model/filcoil_lna.va is a small-signal Verilog-A model of the packaged amplifier from its RF pads, which OpenVAF compiles (``make model`` writes build/model/filcoil_lna.osdi). Its ports are rfin, rfout, tank and one ground. rfin and rfout are the pads, so the RF bond wires are not part of the model. It holds these elements:

- the input as c_pad from rfin to ground ahead of a series r_in, l_in and c_in, so S11 follows the frequency and the input's real part rises across the band as the transistors' does;
- the stage as gm times the voltage on c_in, driven into the tank;
- the tank as g_tank, c_tank and the load coil l_tank with its series loss r_coil, all in parallel, without the mixer, which your deck adds;
- the buffer as a_buffer times the tank voltage behind r_out and c_out;
- the buffer's reverse current, (g_rev - j w c_rev) times the voltage at rfout, drawn from the tank;
- the noise as an input noise voltage and current with their correlation (s_u, s_i, r_cor and x_cor at f_cor), and the buffer's own output noise (s_out).

c_pad stands for lna_pad's capacitance at its pin (88.6 to 99.8 fF over the corners, pad_cap bench, extracted) and Lg's substrate capacitance at its outer end (227 fF in the coil model), 316 to 327 fF in all. The model bench of the sign-off record fits 257 to 408 fF, the same as the cards under model/. What lies above that sum is the fit's share of the rest of the input network, which one series branch does not hold.

The reverse current makes the tank's loading depend on what hangs on rfout. The record's fit gives g_rev of 0.92 to 0.99 mS and c_rev of 100 to 145 fF, so at 2.44 GHz the follower draws 0.92 to 0.99 mS in phase and 1.53 to 2.22 mS in quadrature from the tank per volt at rfout. In a copy of the sparam deck at tt, run before the reverse current was modelled, the output's 1 nH bond wire moved the tank voltage by about 0.2 dB (Design notes, "Model on the bonded part"). g_tank is the tank's parallel conductance with rfout held at AC ground, and the record's fit makes it slightly negative (-0.46 to -0.99 mS). With rfout held, the tank loses less than the load coil's series loss alone would take.

Using the model
~~~~~~~~~~~~~~~

Each corner has a card under model/ (filcoil_lna_tt.inc, filcoil_lna_ss_hot.inc, filcoil_lna_ss_cold.inc and filcoil_lna_ff_cold.inc), and each card defines the same model name, filcoil_lna_fit. model/filcoil_lna.spice wraps the model in the top level's pinout (rfin rfout tank iref vdd vss_input vss_buffer vss_bias). Include the wrapper and one card, load build/model/filcoil_lna.osdi with ``pre_osdi`` in your .control section, and tie vss_input, vss_buffer and vss_bias to your board ground. The card's parameters already hold the package's ground wires, so a deck that adds its own ground wires counts them twice. The RF bond wires are not in the card, so your deck must add them between its ports and rfin and rfout, as the benches do. The model draws no bias, so vdd and iref can be left open. The wrapper returns iref to vss_bias through 10 kohm.

model/example.sp is a deck to copy. It drives rfin from 50 ohm and rfout into 50 ohm, each through a 1 nH, 0.5 ohm bond wire, loads the tank with the mixer's 150 fF, and prints S21 between the ports and the tank's gain at 2.44 GHz. Run it from the project's root after ``make model``::

    ngspice -b model/example.sp

With the typical card it prints s21_db = 19.47 and tank_db = 19.03 (run on commit cbf97ee), and the S21 equals the model bench's at tt in the sign-off record. The model holds no device of the kit, so the deck needs none of the kit's start-up lines. tests/test_model.py runs it without any .spiceinit and checks both figures against the card's equations.

A bare instance without a card takes the Verilog-A defaults, which are the typical card's values to three digits.

Fitting
~~~~~~~

The model bench (``python3 -m filcoil.model``) fits the parameters at each corner from block runs on the extracted netlists (benches/model_blocks.sp). The block deck reads every port at the pins of filcoil_lna, with the source elements on rfin and port 2 on rfout directly, and the RF wires of benches/conditions.inc hang idle from the ports. The ground and supply wires stay in place. The bench refuses a block deck that connects a wire's chip end, because the benches that compare the model add the RF wires to it, and a wire inside the fit would be counted twice.

.. list-table::
   :header-rows: 1

   * - Block run
     - Parameters
     - How
   * - Input impedance, tank and rfout voltages, driven from port 1 with the tank and the mixer in place
     - c_pad, r_in, l_in, c_in
     - least squares from 2.3 to 2.6 GHz, each point weighted by 1/abs(50 ohm + Zin)
   * - rfout driven, tank held
     - r_out, c_out, s_out
     - at 2.44 GHz
   * - rfout driven, tank held
     - g_rev, c_rev
     - least squares from 2.3 to 2.6 GHz on the current into the held tank
   * - Input run
     - a_buffer
     - at 2.44 GHz, from rfout's voltage per tank volt
   * - Tank admittance, tank driven, port 1 terminated, rfout on 50 ohm and the mixer taken off
     - g_tank, l_tank, r_coil, c_tank
     - least squares from 2.3 to 2.6 GHz on the admittance less the model's reverse current, each point weighted by the whole tank's impedance with the mixer on it
   * - Input run and the fitted networks
     - gm
     - at 2.44 GHz, so that the model gives the tank voltage of the block run exactly
   * - Noise at six source impedances
     - s_u, s_i, r_cor, x_cor
     - least squares at 2.44 GHz

a_buffer is taken with the amplifier driven from rfin, as the benches drive it. Driven from the tank with the mixer off, the buffer's gain came out 0.04 dB lower at tt, so rfout does not follow the tank voltage alone. The two runs differ in the drive and in the mixer's current, which returns through the bias pad's wire, and which of the two moves rfout was not traced.

The bench writes the card into its run folder (model_parameters.inc), then runs the sparam, nf and tank_peak decks on the model and on the transistors, prints the figures below and writes them beside the card (model_figures.txt). In the model's decks the ground pins are tied straight to board ground, for the reason given above.

Regenerating the cards
~~~~~~~~~~~~~~~~~~~~~~

Run ``make model-cards`` from a clean commit whenever the circuit changes. It runs the model bench at each corner in turn, prints a line for each corner with its S21 and noise figure errors and the time it took, and copies each card under model/ with a first line that names the command and the commit it was fitted on. It then writes the typical card's values into the Verilog-A defaults and compiles the model again. A row that the circuit misses at a corner does not stop it, but a bench that did not finish does. The four corners took 37 s on commit d64e5a5.

The figures below are from the model bench of the sign-off record (commit 110fdd9), model against extracted. Its fit is the one the cards under model/ hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 at 2.44 GHz, model against the transistors (dB)
     - at most 0.5
     - 0.000
     - 0.007
     - 0.006
     - 0.021
   * - Largest S21 distance from 2.400 to 2.4835 GHz (dB)
     - at most 0.5
     - 0.110
     - 0.068
     - 0.107
     - 0.190
   * - Frequency of that distance (GHz)
     -
     - 2.4835
     - 2.4835
     - 2.400
     - 2.4835
   * - S21 peak of the model (GHz)
     -
     - 2.411
     - 2.301
     - 2.362
     - 2.518
   * - S21 peak of the transistors (GHz)
     -
     - 2.440
     - 2.330
     - 2.385
     - 2.550
   * - Worst in-band S11, model against the transistors (dB)
     -
     - 0.002
     - 0.147
     - 0.005
     - 0.101
   * - Noise figure, model against the transistors (dB)
     -
     - 0.022
     - 0.042
     - 0.013
     - 0.005

Across the band the model's S21 falls faster than the transistors', so it peaks 23 to 32 MHz low. The tank current per volt on the model's c_in, worked from the block runs of the fit on commit 6adb99d, rises by 0.19 dB from 2.400 to 2.4835 GHz at tt and by 0.41 dB at ff_cold, while the model's gm is constant. On the circuit before the RF pads, a copy of the block deck with M2's gate held to vss_input by 1 F lowered that rise by 0.60 dB at ff_cold, so it comes from M2's gate loop, the vcas decoupling with its return through the bond wires (Design notes, "Cascode gate ringing with the package"). The model has no element for that loop.

Away from the band the model departs further from the transistors. ``make touchstone`` writes both as Touchstone files from 0.1 to 10 GHz under build/touchstone/ and prints the largest differences. On commit cbf97ee, whose circuit, benches and model are those of commit 110fdd9, the model lay within 0.07 to 0.19 dB of the extracted transistors in the band in S21, 0.06 to 0.13 dB in S11 at tt, ss_cold and ff_cold, and 0.07 to 0.24 dB in S22 (0.6 to 1.4 dB on commit bd91fb4, before the RF pads and the reverse current). At ss_hot the in-band S11 gap reads 7.67 dB at 2.412 GHz, because both S11 pass through a null there (-57.7 dB for the model and -65.3 dB for the transistors). Over 0.1 to 10 GHz the S21 gap grew to 13.7 to 18.4 dB at 10 GHz, where the model's S21 falls faster than the transistors', the S11 gap to 4.6 to 5.8 dB at 10 GHz and the S22 gap to 1.1 to 1.8 dB near 0.8 to 0.9 GHz, so use the model in the band only.

The model rows in the performance tables above come from the sign-off record's model bench as well, and the plot below is drawn from it (``make plots``).

.. image:: model.png

Layout
------

lna_core, lna_bias, lna_tank_cap and lna_pad are drawn by layout/lna_core.tcl (``make layout``) from the kit's generators. ``signoff run signoff/filcoil_lna_core.toml`` finds no DRC violation and an LVS match in each. The areas below are that run's figures (CELL.area_um2) in the sign-off record.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Contents
   * - lna_core
     - 6063 um2
     - M1 and M2 stacked, 90 fingers of 3.45 um, with M3 and M4 at the rows' ends, in one tapped ring with metal1 all round, and three 27.2 um Cin units over a tapped poly shield
   * - lna_bias
     - 38737 um2
     - the mirror's level shift, the poly resistors, the damped vcas and the damped supply decoupling, the sleep inverter and the pull-downs on ref and vcas
   * - lna_tank_cap
     - 373 um2
     - four 6.4 um MIM units in a 2 x 2 grid
   * - lna_pad
     - 4914 um2
     - top-metal pad under a 50 um opening, a res_generic_m5 link, two diode_pw2nd_05v5 stripes to vss and two diode_pd2nw_05v5 stripes to vdd, 0.45 x 16.5 um each; 88.6 to 99.8 fF at the pin over the corners (pad_cap bench, extracted)

.. image:: layout_lna_core.png

.. image:: layout_lna_pad.png

The picture of lna_pad starts at the pad's lower edge, because the plain pad metal above it would dwarf the discharge path.
