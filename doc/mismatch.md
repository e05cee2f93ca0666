Written by `make mismatch` from build/mismatch/spec/table.md (schematic, seeds 1 to 8).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LO feedthrough, no trim, fixed-seed mismatch | at most -35 | -19.233 | dBc | ss_hot sample 8 | -51.754 | -19.233 | missed on the schematic |
