Run times of the sign-off run of commit c443aac (`bash .ci/run` on a clean clone, 8 cores).

Written by `python3 -m measure.runtimes` from the ngspice logs of one `signoff run`. Every run is one
ngspice thread; signoff runs them side by side on the machine's cores. A run's CPU time is ngspice's
analysis time where its log gives one, and its wall time otherwise (the block benches).

The whole of `.ci/run` took 22 minutes of wall time and 6748 CPU-s, which the 'all' row gives.

| configuration | bench | corner or sample | CPU s | wall s |
|---|---|---|---:|---:|
| mixing_array | array_ccs | ff_hot | 20 | 20 |
| mixing_array | array_ccs | ss_cold | 23 | 23 |
| mixing_array | array_ccs | ss_hot | 22 | 22 |
| mixing_array | array_ccs | tt | 21 | 21 |
| voutmixdac | controller | tt | 0 | 0 |
| voutmixdac | lo_buffer | ff_hot | 19 | 19 |
| voutmixdac | lo_buffer | ss_cold | 21 | 21 |
| voutmixdac | lo_buffer | ss_hot | 35 | 35 |
| voutmixdac | lo_buffer | tt | 27 | 27 |
| voutmixdac | lo_divider | ff_hot | 45 | 50 |
| voutmixdac | lo_divider | ss_cold | 45 | 51 |
| voutmixdac | lo_divider | ss_hot | 49 | 55 |
| voutmixdac | lo_divider | tt | 53 | 60 |
| voutmixdac | lo_feedthrough | tt_sample_1 | 179 | 182 |
| voutmixdac | lo_feedthrough | tt_sample_2 | 178 | 182 |
| voutmixdac | lo_feedthrough | tt_sample_3 | 178 | 180 |
| voutmixdac | lo_feedthrough | tt_sample_4 | 175 | 179 |
| voutmixdac | lo_feedthrough | tt_sample_5 | 168 | 171 |
| voutmixdac | lo_feedthrough | tt_sample_6 | 180 | 182 |
| voutmixdac | lo_feedthrough | tt_sample_7 | 170 | 172 |
| voutmixdac | lo_feedthrough | tt_sample_8 | 163 | 166 |
| voutmixdac | master_bias | ff_hot | 19 | 19 |
| voutmixdac | master_bias | ss_cold | 17 | 17 |
| voutmixdac | master_bias | ss_hot | 18 | 18 |
| voutmixdac | master_bias | tt | 16 | 16 |
| voutmixdac | mixing_cell | ff_hot | 34 | 34 |
| voutmixdac | mixing_cell | ss_cold | 52 | 52 |
| voutmixdac | mixing_cell | ss_hot | 76 | 76 |
| voutmixdac | mixing_cell | tt | 47 | 47 |
| voutmixdac | power_down | ff_hot | 82 | 85 |
| voutmixdac | tone | ff_hot | 462 | 465 |
| voutmixdac | tone | ss_cold | 539 | 542 |
| voutmixdac | tone | ss_hot | 458 | 462 |
| voutmixdac | tone | tt | 457 | 460 |
| voutmixdac | wakeup | ff_hot | 521 | 526 |
| voutmixdac | wakeup | ss_cold | 737 | 744 |
| voutmixdac | wakeup | ss_hot | 584 | 590 |
| voutmixdac | wakeup | tt | 533 | 539 |
| all | | 38 runs | 6748 | 6509 |
