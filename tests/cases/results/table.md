| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential gain | at least 19.8, at most 20.2 | 19.5 |  | ss_cold | 19.5 | 20.1 | missed on the schematic |
| Sequencer testbench errors | at most 0 | 0 |  |  | 0 | 0 | met |
| A row not measured | at least -0.5, at most 0.5 |  | % |  |  |  | not measured |
