# Reference tone

The tone of CI takes its record after a 5-sample lead-in with a 15 ps step limit. The tone_reference bench runs the
same circuit and codes with the first cut's 18-sample lead-in and a 5 ps step limit. At every corner the shorter
run must read sb1 within 0.1 dB of the reference, and sb3 and the LO line within 1 dB.

## Results

Written by `make reference`, which ran `signoff sim signoff/long/voutmixdac_long.toml tone_reference tone --corner
tt,ss_cold,ss_hot,ff_hot --out build/reference` on the tree of commit d1fc49e. The whole circuit runs with its
blocks from their schematics and mixing_array from its extracted layout (capacitance only), as in CI. The shorter
run holds the reference within the allowed differences at tt, ss_hot and ff_hot. It does not at ss_cold (sb3 by
1.69 dB).

| Corner | Figure | Tone | Reference | Difference | Allowed | Result |
|---|---|---:|---:|---:|---:|---|
| tt | sb1 (dBm) | -8.921 | -8.978 | +0.057 | 0.1 | within |
| tt | sb3 (dBc) | -54.392 | -54.284 | -0.109 | 1.0 | within |
| tt | LO line (dBc) | -47.179 | -47.238 | +0.059 | 1.0 | within |
| ss_cold | sb1 (dBm) | -9.966 | -10.039 | +0.073 | 0.1 | within |
| ss_cold | sb3 (dBc) | -58.970 | -60.663 | +1.692 | 1.0 | outside |
| ss_cold | LO line (dBc) | -46.777 | -46.809 | +0.032 | 1.0 | within |
| ss_hot | sb1 (dBm) | -10.278 | -10.312 | +0.034 | 0.1 | within |
| ss_hot | sb3 (dBc) | -57.814 | -58.168 | +0.354 | 1.0 | within |
| ss_hot | LO line (dBc) | -46.599 | -46.739 | +0.140 | 1.0 | within |
| ff_hot | sb1 (dBm) | -8.273 | -8.321 | +0.048 | 0.1 | within |
| ff_hot | sb3 (dBc) | -53.124 | -53.129 | +0.004 | 1.0 | within |
| ff_hot | LO line (dBc) | -48.123 | -48.214 | +0.090 | 1.0 | within |

The LO amplitude at the quad gates, the last sample period of each record against its first (lo_drift_pct, at most
0.5 % in every whole-circuit bench):

| Corner | Tone (%) | Reference (%) |
|---|---:|---:|
| tt | 0.003 | 0.021 |
| ss_cold | 0.085 | 0.022 |
| ss_hot | 0.054 | 0.016 |
| ff_hot | 0.010 | 0.000 |
