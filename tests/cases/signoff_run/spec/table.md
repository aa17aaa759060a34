| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance, midband | at least 66 | 79.073 | dBohm | ff_hot | 79.073 | 83.425 | met on the schematic |
| Upper -3 dB bandwidth | at least 250 | 436.79 | MHz | tt | 436.79 | 484.23 | met on the schematic |
| Lower -3 dB cutoff | at most 50 | 14.603 | kHz | tt | 10.677 | 14.603 | met on the schematic |
| Residual differential output offset before trim, every mismatch sample | at most 5 | 0.88793 | mV | tt sample 1 | 0.3226 | 0.88793 | met on the schematic |
| Power-down supply current, bench reference excluded | at most 5 | 2.2528 | uA | ff_hot | 0.24231 | 2.2528 | met on the schematic (stretch) |
| Dark output offset with its sign, mean and three standard deviations over the mismatch samples | at least -5, at most 5 | 1.8045 | mV | tt, 3sigma of 2 samples | -0.59399 | 1.8045 | met on the schematic |
