| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR of held samples | at least 50 | 81.0 | dB | ff_hot | 81.0 | 87.5 | met on the schematic |
| differential pedestal, mean and 3 sigma | at least -4.7, at most 4.7 | -0.53 | mV | tt, 3sigma of 30 samples | -0.53 | 0.45 | met on the schematic |
| model SFDR estimate | no limit |  | dB |  |  |  | not measured (stretch) |
| gate voltage margin below vdd | at least 0 | -91.2 | mV | ff_hot | -91.2 | -91.2 | missed on the schematic |
| error of the third sampling edge after enable | at most 4.7 |  | mV |  |  |  | not measured |
