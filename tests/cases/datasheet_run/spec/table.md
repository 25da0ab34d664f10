| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 140 GHz, 100 ohm differential load | at least 17 | 15.25 | dB | ss_hot code=8 | 15.25 | 31.75 | missed on the schematic |
| S21 at 140 GHz, typical aim | at least 20 | 26.5 | dB | tt code=8 | 26.5 | 26.5 | met on the schematic (stretch) |
| 3-dB bandwidth of S21 | at least 30 |  | GHz |  |  |  | not measured |
| least Rollett K, 1 to 300 GHz | at least 1 | 5.2 |  | ff_cold code=15 | 5.2 | 193.5 | met on the schematic |
| greatest \|Delta\|, 1 to 300 GHz | at most 1 |  |  |  |  |  | not measured |
