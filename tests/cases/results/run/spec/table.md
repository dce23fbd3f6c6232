| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 10 | 12.5 | dB | ss_hot | 12.5 | 14.25 | met on the schematic |
| S21 at 2.44 GHz under mismatch | at least 10 | 11.75 | dB | tt sample 2 | 11.75 | 13.5 | met on the schematic |
| Model S21 against the transistors | at most 0.5 |  | dB |  |  |  | not measured |
| Least vds - vdsat | at least 0.1 | 0.125 | V | tt | 0.125 | 0.125 | met on the schematic |
