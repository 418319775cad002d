| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at the reset code | at least 580, at most 620 | 599.41 | mV | ss_cold_3v6 temp=27 vdd=3.3 | 599.41 | 599.41 | met on the schematic |
| phase margin of the loop | at least 45 | 38.2 | deg | ff_hot_2v2 tsel=3 | 38.2 | 61.0 | missed on the schematic |
| sigma of VREF at the reset code | at most 13.33 | 25.208 | mV | tt, sigma of 30 samples | 25.208 | 25.208 | missed on the schematic (stretch) |
