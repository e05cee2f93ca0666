Run times of the sign-off run of commit da816e9 (`bash .ci/run` on a clean clone, 8 cores).

Written by `python3 -m measure.runtimes` from the ngspice logs of one `signoff run`. Every run is one
ngspice thread; signoff runs them side by side on the machine's cores. A run's CPU time is ngspice's
analysis time where its log gives one, and its wall time otherwise (the block benches).

The whole of `.ci/run` took 32 minutes of wall time and 10059 CPU-s, which the 'all' row gives.

| configuration | bench | corner or sample | CPU s | wall s |
|---|---|---|---:|---:|
| mixing_array | array_ccs | ff_hot | 27 | 27 |
| mixing_array | array_ccs | ss_cold | 26 | 26 |
| mixing_array | array_ccs | ss_hot | 26 | 26 |
| mixing_array | array_ccs | tt | 27 | 27 |
| voutmixdac | controller | tt | 0 | 0 |
| voutmixdac | lo_buffer | ff_hot | 33 | 33 |
| voutmixdac | lo_buffer | ss_cold | 31 | 31 |
| voutmixdac | lo_buffer | ss_hot | 39 | 39 |
| voutmixdac | lo_buffer | tt | 26 | 26 |
| voutmixdac | lo_divider | ff_hot | 61 | 69 |
| voutmixdac | lo_divider | ss_cold | 70 | 79 |
| voutmixdac | lo_divider | ss_hot | 63 | 71 |
| voutmixdac | lo_divider | tt | 70 | 79 |
| voutmixdac | lo_feedthrough | tt_sample_1 | 311 | 315 |
| voutmixdac | lo_feedthrough | tt_sample_2 | 309 | 314 |
| voutmixdac | lo_feedthrough | tt_sample_3 | 311 | 315 |
| voutmixdac | lo_feedthrough | tt_sample_4 | 307 | 311 |
| voutmixdac | lo_feedthrough | tt_sample_5 | 308 | 312 |
| voutmixdac | lo_feedthrough | tt_sample_6 | 307 | 310 |
| voutmixdac | lo_feedthrough | tt_sample_7 | 294 | 297 |
| voutmixdac | lo_feedthrough | tt_sample_8 | 307 | 311 |
| voutmixdac | master_bias | ff_hot | 18 | 18 |
| voutmixdac | master_bias | ss_cold | 20 | 20 |
| voutmixdac | master_bias | ss_hot | 25 | 25 |
| voutmixdac | master_bias | tt | 31 | 31 |
| voutmixdac | mixing_cell | ff_hot | 58 | 58 |
| voutmixdac | mixing_cell | ss_cold | 59 | 59 |
| voutmixdac | mixing_cell | ss_hot | 97 | 97 |
| voutmixdac | mixing_cell | tt | 54 | 54 |
| voutmixdac | power_down | ff_hot | 170 | 173 |
| voutmixdac | tone | ff_hot | 686 | 690 |
| voutmixdac | tone | ss_cold | 708 | 712 |
| voutmixdac | tone | ss_hot | 700 | 705 |
| voutmixdac | tone | tt | 749 | 753 |
| voutmixdac | wakeup | ff_hot | 865 | 874 |
| voutmixdac | wakeup | ss_cold | 907 | 916 |
| voutmixdac | wakeup | ss_hot | 914 | 924 |
| voutmixdac | wakeup | tt | 949 | 959 |
| all | | 38 runs | 10059 | 10084 |
