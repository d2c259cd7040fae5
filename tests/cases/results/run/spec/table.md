| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| decision time | at most 1.5 | 1.4 | ns | ss | 1.2 | 1.4 | met on the schematic |
| sampler SFDR | at least 68 | 66 | dB | ss | 66 | 70.5 | missed on the schematic |
| comparator noise | at most 0.5 | 0.55 | mV rms | ss | 0.45 | 0.55 | missed (stretch) |
| model SNDR | at least 56 | 57.1 | dB | ss | 57.1 | 58.2 | met |
| setup slack | at least 0 | 0.8 | ns | tt | 0.8 | 0.8 | met |
| model against transistors | at most 1 |  | LSB |  |  |  | not measured |
| DC error | at most 3 | 0.4 | LSB | tt | 0.4 | 0.4 | met on the schematic |
