| Row | Bound | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential peak amplitude in steady state | at least 0.6 | 0.839 | V | ss | 0.839 | 2.84 | met |
| amplitude_mc | at least 0.6 | 1.545 | V | tt sample 36 | 1.545 | 1.785 | met |
| Verilog-A frequency against the transistor sweep | at most 2 |  | % |  |  |  | not measured |
| band_low | at most 948 | 1016.4 | MHz | ff | 889.28 | 1016.4 | missed (stretch) |
