| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pattern read errors, whole macro, typical | at most 0 | 0 | count | typ | 0 | 0 | met on the schematic |
| Read access time, clock to data | at most 4 | 3.5 | ns | slow | 1.4 | met on the schematic |
| Supply current at 100 MHz, alternating read and write | at most 200 | 131.5 | uA | typ | 131.5 | 131.5 | met on the schematic |
| Read SNM at 1.08 V, mean, slow | at least 30 | 125.6 | mV | slow vdd=1.08, mean of 30 samples | 125.6 | 125.6 | met on the schematic |
| Model access time against the transistors | at most 10 |  | % |  |  |  | not measured |
| Standby leakage at fast, 1.32 V, 105 C | at most 2 | 7.5 | uA | fast temp=105 vdd=1.32 | 7.5 | 7.5 | missed on the schematic (stretch) |
| Wordlines at the wrong level over the 16 rows, with write timing | at most 0 | 0 | count | typ | 0 | 0 | met on the schematic |
