Run times of the sign-off run of commit bc1489b (`bash .ci/run` on a clean clone, 8 cores).

Written by `python3 -m measure.runtimes` from the ngspice logs of one `signoff run`. Every run is one
ngspice thread; signoff runs them side by side on the machine's cores. A run's CPU time is ngspice's
analysis time where its log gives one, and its wall time otherwise (the block benches).

The whole of `.ci/run` took 30 minutes of wall time and 8472 CPU-s, which the 'all' row gives.

| configuration | bench | corner or sample | CPU s | wall s |
|---|---|---|---:|---:|
| mixing_array | array_ccs | ff_hot | 19 | 19 |
| mixing_array | array_ccs | ss_cold | 21 | 21 |
| mixing_array | array_ccs | ss_hot | 20 | 20 |
| mixing_array | array_ccs | tt | 24 | 24 |
| voutmixdac | controller | tt | 0 | 0 |
| voutmixdac | lo_buffer | ff_hot | 36 | 36 |
| voutmixdac | lo_buffer | ss_cold | 47 | 47 |
| voutmixdac | lo_buffer | ss_hot | 56 | 56 |
| voutmixdac | lo_buffer | tt | 41 | 41 |
| voutmixdac | lo_divider | ff_hot | 72 | 81 |
| voutmixdac | lo_divider | ss_cold | 89 | 97 |
| voutmixdac | lo_divider | ss_hot | 78 | 88 |
| voutmixdac | lo_divider | tt | 81 | 90 |
| voutmixdac | lo_feedthrough | tt_sample_1 | 231 | 234 |
| voutmixdac | lo_feedthrough | tt_sample_2 | 239 | 242 |
| voutmixdac | lo_feedthrough | tt_sample_3 | 236 | 239 |
| voutmixdac | lo_feedthrough | tt_sample_4 | 238 | 241 |
| voutmixdac | lo_feedthrough | tt_sample_5 | 231 | 234 |
| voutmixdac | lo_feedthrough | tt_sample_6 | 237 | 241 |
| voutmixdac | lo_feedthrough | tt_sample_7 | 227 | 232 |
| voutmixdac | lo_feedthrough | tt_sample_8 | 227 | 230 |
| voutmixdac | master_bias | ff_hot | 38 | 38 |
| voutmixdac | master_bias | ss_cold | 25 | 25 |
| voutmixdac | master_bias | ss_hot | 30 | 30 |
| voutmixdac | master_bias | tt | 37 | 37 |
| voutmixdac | mixing_cell | ff_hot | 68 | 68 |
| voutmixdac | mixing_cell | ss_cold | 93 | 93 |
| voutmixdac | mixing_cell | ss_hot | 148 | 148 |
| voutmixdac | mixing_cell | tt | 77 | 77 |
| voutmixdac | power_down | ff_hot | 137 | 141 |
| voutmixdac | tone | ff_hot | 641 | 644 |
| voutmixdac | tone | ss_cold | 757 | 760 |
| voutmixdac | tone | ss_hot | 659 | 662 |
| voutmixdac | tone | tt | 611 | 614 |
| voutmixdac | wakeup | ff_hot | 835 | 843 |
| voutmixdac | wakeup | ss_cold | 1055 | 1064 |
| voutmixdac | wakeup | ss_hot | 875 | 884 |
| voutmixdac | wakeup | tt | 798 | 806 |
| all | | 38 runs | 8472 | 9450 |
