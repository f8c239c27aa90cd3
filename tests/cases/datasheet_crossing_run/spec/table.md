| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.41 GHz | at least 6 | 7.26 | dB | ss_low_cold | 7.26 | 10.2 | met on the schematic |
| Supply current with EN low | at most 2 | 1.84 | uA | ff_high_hot | 0.0261 | 1.84 | met on the schematic (stretch) |
