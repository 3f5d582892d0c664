| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohm at the top table entry, after trim (extracted core) | at least 12 | 15.955 | dBm | tt | 15.955 | 15.955 | met on the schematic |
| Output power at the top table entry at typical, about 15 dBm (main function, typical alone) | at least 14, at most 16 | 15.955 | dBm | tt | 15.955 | 15.955 | met on the schematic |
| Power-down current from all supplies, drive and decoder clock running, decoder as its synthesised cells | at most 10 | 0.45787 | uA | ff_hot | 0.45787 | 0.45787 | met on the schematic |
| Smallest margin of any device voltage to its rating over enable, top entry and entry steps at 1.98 V | at least 0 | -0.0634 | V | ff_hot | -0.0634 | -0.0634 | missed on the schematic |
