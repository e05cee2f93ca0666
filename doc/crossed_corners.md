Written by `make crossed` from build/crossed/spec/table.md (schematic, run on commit ac0e80a).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 20 to 80 % LO edge at the quad gates, full quad load | at most 40 | 38.609 | ps | ff_hot_wcs | 33.116 | 38.609 | met on the schematic |
| LO amplitude per side at the quad gates, the smaller side, full quad load | at least 0.3 | 0.26255 | V | ss_hot_bcs | 0.26255 | 0.36835 | missed on the schematic |
| lowest CML tail Vds of the LO buffer | at least 0.15 | 0.14111 | V | ss_hot_bcs | 0.14111 | 0.30861 | missed on the schematic |
| every bias, the quad gate dc level included, within 6 % (0.5 dB) of its final value after a pd release | at most 45 | 39.831 | ns | ss_hot_bcs | 26.377 | 39.831 | met on the schematic |
| delivered vcas minus the vcas at which the on quad of a weight-8 cell leaves saturation at the LO peak | at least 0 | -0.017656 | V | ff_hot_wcs | -0.017656 | 0.1969 | missed on the schematic |
| capacitance on a quad common-source node of a weight-8 cell, wire included | at most 45 | 44.965 | fF | ff_hot_wcs | 43.072 | 44.965 | met on the schematic |
| worst setup or hold slack at the retiming latches' inputs on the lo8 fall, both divide-by-2 states, run sampled one ck2 cycle early or late | at least 150 | 593.7 | ps | ss_hot_bcs | 593.7 | 766.3 | met on the schematic |
| worst setup or hold slack at the retimers' inputs on the capturing ck2 edge | at least 100 | 64.41 | ps | ss_hot_bcs | 64.41 | 270.7 | missed on the schematic |
| switch transition inside the LO half period that tt uses (205 to 410 ps after the launching quad-gate LO crossing), distance to the nearer edge | at least 30 | 58.45 | ps | ff_hot_wcs | 58.45 | 97.55 | met on the schematic |
| retimer output crossing to the nearest LO crossing at the quad gates, block bench with the full quad load | at least 30 | 58.41 | ps | ff_hot_wcs | 58.41 | 97.53 | met on the schematic |
| fall of a weight-8 switch pair's common source during a data transition: the retimer's outputs cross high enough that the pair is never both off | at most 0.05 | 0.2087 | V | ss_cold_high | 0.0984 | 0.2087 | missed on the schematic |
| lo8 held until run, then full-width pulses a fixed number of ck2 cycles after run in every start case | at least 1 | 1 |  | ss_cold_high | 1 | 1 | met on the schematic |
| latches and retimers carry code 32 from the pd release until the first lo8 capture | at least 1 | 1 |  | ss_cold_high | 1 | 1 | met on the schematic |
