Run times of the sign-off run of commit 3a38b74 (`bash .ci/run` on a clean clone, 8 cores). The run of commit 308c098,
with the same figures, took 27 minutes and 8778 CPU-s.

Written by `python3 -m measure.runtimes` from the ngspice logs of one `signoff run`. Every run is one
ngspice thread; signoff runs them side by side on the machine's cores. A run's CPU time is ngspice's
analysis time where its log gives one, and its wall time otherwise (the block benches).

The whole of `.ci/run` took 22 minutes of wall time and 6969 CPU-s, which the 'all' row gives.

| configuration | bench | corner or sample | CPU s | wall s |
|---|---|---|---:|---:|
| mixing_array | array_ccs | ff_hot | 15 | 15 |
| mixing_array | array_ccs | ss_cold | 15 | 15 |
| mixing_array | array_ccs | ss_hot | 15 | 15 |
| mixing_array | array_ccs | tt | 15 | 15 |
| voutmixdac | agreement | ff_hot | 163 | 170 |
| voutmixdac | agreement | ss_cold | 231 | 237 |
| voutmixdac | agreement | ss_hot | 171 | 177 |
| voutmixdac | agreement | tt | 146 | 151 |
| voutmixdac | controller | tt | 0 | 0 |
| voutmixdac | flow | tt | 92 | 92 |
| voutmixdac | lo_buffer | ff_hot | 19 | 19 |
| voutmixdac | lo_buffer | ss_cold | 20 | 20 |
| voutmixdac | lo_buffer | ss_hot | 24 | 24 |
| voutmixdac | lo_buffer | tt | 23 | 23 |
| voutmixdac | lo_divider | ff_hot | 45 | 50 |
| voutmixdac | lo_divider | ss_cold | 42 | 47 |
| voutmixdac | lo_divider | ss_hot | 43 | 47 |
| voutmixdac | lo_divider | tt | 46 | 51 |
| voutmixdac | lo_feedthrough | tt_sample_1 | 119 | 121 |
| voutmixdac | lo_feedthrough | tt_sample_2 | 120 | 122 |
| voutmixdac | lo_feedthrough | tt_sample_3 | 119 | 121 |
| voutmixdac | lo_feedthrough | tt_sample_4 | 120 | 123 |
| voutmixdac | lo_feedthrough | tt_sample_5 | 131 | 133 |
| voutmixdac | lo_feedthrough | tt_sample_6 | 137 | 139 |
| voutmixdac | lo_feedthrough | tt_sample_7 | 140 | 143 |
| voutmixdac | lo_feedthrough | tt_sample_8 | 133 | 135 |
| voutmixdac | master_bias | ff_hot | 14 | 14 |
| voutmixdac | master_bias | ss_cold | 11 | 11 |
| voutmixdac | master_bias | ss_hot | 13 | 13 |
| voutmixdac | master_bias | tt | 16 | 16 |
| voutmixdac | mixing_cell | ff_hot | 35 | 35 |
| voutmixdac | mixing_cell | ss_cold | 43 | 43 |
| voutmixdac | mixing_cell | ss_hot | 70 | 70 |
| voutmixdac | mixing_cell | tt | 34 | 34 |
| voutmixdac | model | ff_hot | 9 | 28 |
| voutmixdac | model | ss_cold | 10 | 31 |
| voutmixdac | model | ss_hot | 11 | 30 |
| voutmixdac | model | tt | 10 | 32 |
| voutmixdac | power_down | ff_hot | 181 | 186 |
| voutmixdac | tone | ff_hot | 355 | 357 |
| voutmixdac | tone | ss_cold | 431 | 433 |
| voutmixdac | tone | ss_hot | 369 | 372 |
| voutmixdac | tone | tt | 346 | 348 |
| voutmixdac | wakeup | ff_hot | 495 | 499 |
| voutmixdac | wakeup | ss_cold | 637 | 643 |
| voutmixdac | wakeup | ss_hot | 510 | 515 |
| voutmixdac | wakeup | tt | 488 | 493 |
| all | | 47 runs | 6969 | 6406 |
