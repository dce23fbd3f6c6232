# filcoil-lna

filcoil-lna is a 2.44 GHz inductively degenerated cascode LNA for SKY130 Bluetooth and Zigbee receivers, designed at transistor level and simulated in ngspice. It runs from 1.7 to 1.9 V at -40 to 85 C and drives a mixer's input capacitance at its tuned load. A source-follower test buffer copies that node into 50 ohm for measurement.

The gate coil is sized by co-design with its own loss. Every coil belongs to a family with Q_L = (23.8 nH - L)/4.6 nH at 2.44 GHz, so a larger Lg buys a better resonance only at the price of more series resistance. The co-design tool counts that resistance in both the noise factor and the 50 ohm match, on the small-signal network of the whole input stage, and the netlist carries its numbers.

```
              Lg (coil)         Cin                         Lload (coil) to vdd
 rfin ──50Ω───LLL────Rgate──┤├──┬── gate ─┤M1├─┤M2├──┬── tank ──┬── mixer (150 fF)
                                │          │     vcas│          ├─ lna_tank_cap
                          Rbias (res_high_po) Ls (coil)         └─ lna_buffer ── rfout ──50Ω
                                │          │
 iref ──────────────── lna_bias (wide-swing mirror M3/M4, decoupling)
```

## Results

All figures come from the schematic netlists with estimated wire loads. No layout is drawn yet, so no figure is extracted, and the Verilog-A model is not built yet. Each figure is the worst over the corners of its row, from `signoff run signoff/filcoil_lna.toml` on the netlists of this commit (the run's table is build/signoff/filcoil_lna/spec/table.md). The datasheet in doc/datasheet.rst gives every corner.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Noise figure at 2.44 GHz, through the buffer | at most 5.5 dB | 4.71 dB | ss_hot | schematic |
| Noise figure at 2.44 GHz, typical (stretch) | at most 4.5 dB | 3.54 dB | tt | schematic |
| Worst S11, 2.400 to 2.4835 GHz | at most -10 dB | -15.3 dB | ff_cold | schematic |
| S21 at 2.44 GHz through the buffer | at least 10 dB | 16.9 dB | ss_hot | schematic |
| S21 under mismatch, 30 samples a corner | at least 10 dB | 16.1 dB | ss_hot | schematic |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 4.64 | ff_cold | schematic |
| Greatest abs(delta), 0.1 to 10 GHz | below 1 | 0.974 | ff_cold | schematic |
| Transient gain after power-up | at least 10 dB | 16.8 dB (19.6 dB at tt) | ss_hot | schematic |
| Total power, buffer and reference included | at most 22 mW | 16.9 mW | tt | schematic |
| Co-design prediction against .noise | within 1.0 dB | 0.22 dB | tt | schematic |
| Model S21 against the transistors | within 0.5 dB | not built | | model |
| IIP3 through the buffer (stretch) | at least -10 dBm | -13.1 dBm, missed | tt | schematic |
| IIP3 at the tank, the mixer's input | (for information) | -8.1 dBm | tt | schematic |

![S-parameters at the four corners](doc/sparam.png)

## Co-design point

`python -m filcoil.codesign` prints the point below. It solves the input network at 27 C from a device table (filcoil/data/nfet_01v8_tt_27c.csv), which `python -m filcoil.characterise` generates with the kit's models.

| Quantity | Value |
|---|---|
| M1 and M2 | 90 fingers of 4.7 um (423 um), L = 0.15 um |
| M3 and M4 | 2 fingers of 4.7 um, a ratio of 45 |
| Gate-source voltage, overdrive | 0.77 V, about 0.12 V |
| Lg | 6.25 nH, Q 3.82, 25.1 ohm |
| Ls | 0.705 nH, Q 5.02, 2.15 ohm |
| Lload | 4.0 nH, Q 4.30 |
| Predicted noise figure (input stage, cascode and tank) | 3.32 dB |

The closed form of the hand analysis, which counts Cgs alone, would choose 1430 um and Lg = 3.85 nH. On the real network that width has no 50 ohm match at all, because Cgd, Cgb and the coil-end capacitances lower the real part that Ls can make.

## Blocks

| File | Block | Ports |
|---|---|---|
| circuit/lna_core.spice | Cin (4 x 1.5 pF MIM), input device M1 and cascode M2 | rf gate src out vcas vss |
| circuit/lna_bias.spice | wide-swing mirror M3/M4 with its level shift, Rbias, damped supply decoupling | iref gate vcas vsink vdd vss |
| circuit/lna_tank_cap.spice | MIM grid that tunes Lload | top bottom |
| circuit/lna_buffer.spice | coupling cap, follower with its own divider, mirrored sink, output DC block | in out vsink vdd vss |
| circuit/coil.spice | lumped coil of the family, with aluminium's tc1 and substrate capacitance | a b sub |
| circuit/wires.spice | wire-load estimate of each leaf, on its port nets | as its leaf |
| circuit/filcoil_lna.spice | the level above: coils, gate path estimate, leaves and wire estimates | rfin rfout tank iref vdd vss |

Port rf of lna_core takes the inner end of Lg, so Cin sits between the coil and M1's gate. The coils stay lumped models outside every block that will be drawn.

## Set-up and test

You need the machine image's ngspice 45, the kit under $PDK_ROOT (sky130A) and the `signoff` command. Set up with:

```
apt-get install -y make patch rsync python3-venv
make venv
```

The test command is `make check`. It runs pytest and then `signoff run` on each configuration in signoff/. `signoff` is the project's sign-off tool and the project needs it. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make check` prints.

Other targets:

| Target | What it does |
|---|---|
| `make design` | prints the co-design point and the nf, sparam and function figures at tt |
| `make iip3` | runs the two-tone bench on the schematic at tt |
| `make crossings` | runs the short benches at three crossings of the ranges, outside CI |
| `make characterise` | regenerates the device table |
| `make plots` | redraws doc/sparam.png from the last signoff run |

## Benches

Every bench feeds the input from 50 ohm, takes iref from a 100 uA source with 1 pF beside it, feeds vdd through a 1 nH, 0.5 ohm bond wire, loads the tank with 150 fF and the buffer with 50 ohm.

| Bench | What it runs | Figures |
|---|---|---|
| nf | .noise at 2.44 GHz at rfout, with noiseless source and load | nf_db |
| sparam | two .ac excitations, a log sweep and the band in 0.5 MHz steps | s11_max_db, s21_db, k_min, delta_max |
| sparam_schematic | the same on the leaf schematics with every wire estimate | k_min, delta_max |
| function | supply ramp, then a -30 dBm tone at least seven gate time constants later | gain_db, power_mw, M1's current at both ends of the window |
| codesign | the co-design tool, then .noise on the schematic | nf_gap_db and the netlist's gaps to the tool |
| iip3 | two -35 dBm tones at 2.40 and 2.48 GHz | iip3_dbm at rfout, iip3_tank_dbm at the tank |
| headroom | operating point | vds - vdsat of every transistor |

F is taken as 1 + inoise^2/(4 k 290 K 50 ohm) at every corner, because an instance temperature on the source resistor does not give 290 K in ngspice 45. The measurement code (filcoil/rfmeasure.py, filcoil/twotone.py) is tested on an attenuator, a matched resistor, a bare matched source and damaged inputs.

The buffer's sink current is not held to 10 % at every corner (4.2 to 5.6 mA), and the other open items are listed in signoff/pending. doc/design_review.rst holds the review of the plan, doc/design_notes.rst the design failures met on the way, and doc/corner_crossings.rst the crossing runs.
