Run times of the sign-off run of commit 308c098 (`bash .ci/run` on a clean clone, 8 cores).

Written by `python3 -m measure.runtimes` from the ngspice logs of one `signoff run`. Every run is one
ngspice thread; signoff runs them side by side on the machine's cores. A run's CPU time is ngspice's
analysis time where its log gives one, and its wall time otherwise (the block benches).

The whole of `.ci/run` took 27 minutes of wall time and 8778 CPU-s, which the 'all' row gives.

| configuration | bench | corner or sample | CPU s | wall s |
|---|---|---|---:|---:|
| mixing_array | array_ccs | ff_hot | 24 | 24 |
| mixing_array | array_ccs | ss_cold | 23 | 23 |
| mixing_array | array_ccs | ss_hot | 24 | 24 |
| mixing_array | array_ccs | tt | 23 | 23 |
| voutmixdac | agreement | ff_hot | 163 | 183 |
| voutmixdac | agreement | ss_cold | 266 | 287 |
| voutmixdac | agreement | ss_hot | 189 | 197 |
| voutmixdac | agreement | tt | 165 | 173 |
| voutmixdac | controller | tt | 0 | 0 |
| voutmixdac | flow | tt | 108 | 108 |
| voutmixdac | lo_buffer | ff_hot | 25 | 25 |
| voutmixdac | lo_buffer | ss_cold | 20 | 20 |
| voutmixdac | lo_buffer | ss_hot | 33 | 33 |
| voutmixdac | lo_buffer | tt | 40 | 40 |
| voutmixdac | lo_divider | ff_hot | 39 | 45 |
| voutmixdac | lo_divider | ss_cold | 45 | 50 |
| voutmixdac | lo_divider | ss_hot | 51 | 57 |
| voutmixdac | lo_divider | tt | 45 | 50 |
| voutmixdac | lo_feedthrough | tt_sample_1 | 195 | 199 |
| voutmixdac | lo_feedthrough | tt_sample_2 | 197 | 201 |
| voutmixdac | lo_feedthrough | tt_sample_3 | 191 | 195 |
| voutmixdac | lo_feedthrough | tt_sample_4 | 191 | 195 |
| voutmixdac | lo_feedthrough | tt_sample_5 | 202 | 206 |
| voutmixdac | lo_feedthrough | tt_sample_6 | 213 | 217 |
| voutmixdac | lo_feedthrough | tt_sample_7 | 201 | 206 |
| voutmixdac | lo_feedthrough | tt_sample_8 | 201 | 206 |
| voutmixdac | master_bias | ff_hot | 17 | 17 |
| voutmixdac | master_bias | ss_cold | 14 | 14 |
| voutmixdac | master_bias | ss_hot | 15 | 15 |
| voutmixdac | master_bias | tt | 16 | 16 |
| voutmixdac | mixing_cell | ff_hot | 43 | 43 |
| voutmixdac | mixing_cell | ss_cold | 49 | 49 |
| voutmixdac | mixing_cell | ss_hot | 88 | 88 |
| voutmixdac | mixing_cell | tt | 45 | 45 |
| voutmixdac | model | ff_hot | 11 | 36 |
| voutmixdac | model | ss_cold | 13 | 38 |
| voutmixdac | model | ss_hot | 14 | 39 |
| voutmixdac | model | tt | 14 | 39 |
| voutmixdac | power_down | ff_hot | 224 | 233 |
| voutmixdac | tone | ff_hot | 559 | 562 |
| voutmixdac | tone | ss_cold | 643 | 647 |
| voutmixdac | tone | ss_hot | 564 | 569 |
| voutmixdac | tone | tt | 535 | 540 |
| voutmixdac | wakeup | ff_hot | 580 | 603 |
| voutmixdac | wakeup | ss_cold | 756 | 779 |
| voutmixdac | wakeup | ss_hot | 601 | 623 |
| voutmixdac | wakeup | tt | 604 | 628 |
| all | | 47 runs | 8778 | 8609 |
