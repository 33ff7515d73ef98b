| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power fast | at most 650 | 407.982 | uW | tt | 407.982 | 407.982 | met |
| VDD minus V_BP, fast | at least 0, at most 250 | -3.5 | mV | slow | -3.5 | 177.1 | missed |
| Residual offset sigma | at most 2 |  | mV |  |  |  | not measured |
