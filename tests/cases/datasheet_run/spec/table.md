| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain, every corner | at least 6 | 5.5 | dB | slow | 5.5 | 10 | missed on the schematic |
| IP2, worst of 3 samples | at least 40 | 41.2 | dBm | typical sample 2 | 41.2 | 47 | met on the schematic |
| IP2 without the fix (reference) | at least 40 | 40.2 | dBm | typical sample 3 | 40.2 | 44 | met on the schematic (stretch) |
| Model less transistors | at least -1, at most 1 | -0.95 | dB | fast | -0.95 | 0.9 | met on the schematic |
| Ripple; at the output | at most 2 | 2.5 | uV | fast | 1.234 | 2.5 | missed on the schematic (stretch) |
