Run times of the sign-off run of commit b2bd779 (`bash .ci/run` on a clean clone, 8 cores).

Written by `python3 -m measure.runtimes` from the ngspice logs of one `signoff run`. Every run is one
ngspice thread; signoff runs them side by side on the machine's cores. A run's CPU time is ngspice's
analysis time where its log gives one, and its wall time otherwise (the block benches).

The whole of `.ci/run` took 32 minutes of wall time and 10202 CPU-s, which the 'all' row gives.

| configuration | bench | corner or sample | CPU s | wall s |
|---|---|---|---:|---:|
| mixing_array | array_ccs | ff_hot | 27 | 27 |
| mixing_array | array_ccs | ss_cold | 28 | 28 |
| mixing_array | array_ccs | ss_hot | 27 | 27 |
| mixing_array | array_ccs | tt | 27 | 27 |
| voutmixdac | controller | tt | 0 | 0 |
| voutmixdac | lo_buffer | ff_hot | 32 | 32 |
| voutmixdac | lo_buffer | ss_cold | 33 | 33 |
| voutmixdac | lo_buffer | ss_hot | 37 | 37 |
| voutmixdac | lo_buffer | tt | 30 | 30 |
| voutmixdac | lo_divider | ff_hot | 62 | 71 |
| voutmixdac | lo_divider | ss_cold | 73 | 81 |
| voutmixdac | lo_divider | ss_hot | 64 | 72 |
| voutmixdac | lo_divider | tt | 69 | 77 |
| voutmixdac | lo_feedthrough | tt_sample_1 | 342 | 346 |
| voutmixdac | lo_feedthrough | tt_sample_2 | 335 | 339 |
| voutmixdac | lo_feedthrough | tt_sample_3 | 343 | 347 |
| voutmixdac | lo_feedthrough | tt_sample_4 | 332 | 336 |
| voutmixdac | lo_feedthrough | tt_sample_5 | 332 | 336 |
| voutmixdac | lo_feedthrough | tt_sample_6 | 319 | 324 |
| voutmixdac | lo_feedthrough | tt_sample_7 | 318 | 323 |
| voutmixdac | lo_feedthrough | tt_sample_8 | 313 | 317 |
| voutmixdac | master_bias | ff_hot | 17 | 17 |
| voutmixdac | master_bias | ss_cold | 19 | 19 |
| voutmixdac | master_bias | ss_hot | 24 | 24 |
| voutmixdac | master_bias | tt | 28 | 28 |
| voutmixdac | mixing_cell | ff_hot | 55 | 55 |
| voutmixdac | mixing_cell | ss_cold | 54 | 54 |
| voutmixdac | mixing_cell | ss_hot | 106 | 106 |
| voutmixdac | mixing_cell | tt | 59 | 59 |
| voutmixdac | power_down | ff_hot | 135 | 140 |
| voutmixdac | tone | ff_hot | 743 | 747 |
| voutmixdac | tone | ss_cold | 753 | 758 |
| voutmixdac | tone | ss_hot | 749 | 754 |
| voutmixdac | tone | tt | 810 | 813 |
| voutmixdac | wakeup | ff_hot | 893 | 902 |
| voutmixdac | wakeup | ss_cold | 928 | 938 |
| voutmixdac | wakeup | ss_hot | 939 | 948 |
| voutmixdac | wakeup | tt | 964 | 974 |
| all | | 38 runs | 10202 | 10548 |
