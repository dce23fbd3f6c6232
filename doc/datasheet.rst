filcoil-lna datasheet
=====================

filcoil-lna amplifies 2.400 to 2.4835 GHz from a 50 ohm antenna port into a mixer's input capacitance. The cascode input stage is matched to 50 ohm by its gate coil, its source coil and its own coil loss, and the tank at its drain is tuned to 2.44 GHz. A source-follower buffer, which you can leave unconnected in a receiver, copies the tank into 50 ohm for measurement.

Every figure on this page comes from the schematic netlists of the first circuit, before the package model and the layout, with estimated wire loads and ideal grounds. They no longer describe this revision: the circuit now has three ground ports (vss_input, vss_buffer, vss_bias), 135 fingers in M1 and a drawn core. The README's results table gives this revision's figures, extracted, and this page is rewritten from the sign-off record together with the model.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rfin
     - input
     - RF input, 50 ohm, DC-blocked on chip. It sits at 0 V DC through the gate coil.
   * - rfout
     - output
     - test buffer output into 50 ohm, DC-blocked on chip
   * - tank
     - output
     - LNA output at vdd DC, for a mixer's input of about 150 fF
   * - iref
     - input
     - 100 uA reference current, sunk into the chip. The pin sits near 1.3 V.
   * - vdd
     - supply
     - 1.7 to 1.9 V
   * - vss
     - supply
     - ground and substrate

Operating conditions
--------------------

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

Performance
-----------

The source and load are 50 ohm, vdd comes through a 1 nH, 0.5 ohm bond wire, and the tank carries 150 fF. The noise figure is taken at rfout and includes the test buffer's noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Noise figure at 2.44 GHz (dB)
     - at most 5.5 (4.5 at tt, stretch)
     - 3.54
     - 4.71
     - 2.35
     - 2.22
   * - Worst S11 in the band (dB)
     - at most -10
     - -22.2
     - -25.7
     - -22.2
     - -15.3
   * - S21 at 2.44 GHz (dB)
     - at least 10
     - 19.7
     - 16.9
     - 23.7
     - 23.3
   * - Least S21 of 30 mismatch samples (dB)
     - at least 10
     - 19.0
     - 16.1
     - 22.9
     - 22.8
   * - Least Rollett K, 0.1 to 10 GHz
     - above 1
     - 31.2
     - 85.7
     - 14.4
     - 4.64
   * - Greatest abs(delta), 0.1 to 10 GHz
     - below 1
     - 0.959
     - 0.946
     - 0.953
     - 0.974
   * - Transient gain after power-up (dB)
     - at least 10
     - 19.6
     - 16.8
     - 23.1
     - 23.1
   * - Change of M1's current across the gain window (%)
     - at most 1
     - 0.04
     - 0.16
     - 0.15
     - 0.02
   * - Least vds - vdsat of any transistor (V)
     - at least 0.1
     - 0.26
     - 0.20
     - 0.24
     - 0.31

At tt the total power, buffer and reference included, is 16.9 mW against 22 mW. The co-design tool predicts 3.32 dB for the input stage with its cascode and tank, 0.22 dB under the schematic's 3.54 dB through the buffer. The two-tone IIP3 at tt is -13.1 dBm at rfout, which misses the -10 dBm stretch goal, and -8.1 dBm at the tank, where the mixer sees it. The test buffer sets the figure at rfout.

Bias
----

iref enters a wide-swing mirror. M3 and M1 have 2 and 90 fingers of the same 4.7 um finger, and M4 replicates the cascode M2, so M3's drain and M1's drain sit at the same voltage. M1 draws 4.65 mA at tt and 4.64 to 4.94 mA over the corners. The buffer sink mirrors M3's gate with 90 fingers. It draws 4.55 mA at tt and 4.2 to 5.6 mA over the corners, which is wider than the 10 % that the bias budget allows.

.. image:: sparam.png
