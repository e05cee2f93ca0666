Written by `make mismatch` from build/mismatch/spec/table.md (seeds 1 to 8, run on commit 1b969b5; the whole circuit with the extracted mixing_array, which signoff labels schematic).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LO feedthrough, no trim, fixed-seed mismatch | at most -35 | -43.27 | dBc | ss_hot sample 7 | -51.689 | -43.27 | met on the schematic |
