| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SAE driver delay from the replica trip, with four amplifier loads | at most 350 | 336.3 | ps | slow | 97.3 | 336.3 | met |
