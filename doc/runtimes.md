Run times of the sign-off run of commit 45c481c (`bash .ci/run` on a clean clone, 8 cores). Other simulations ran on
the same machine during that run (load average up to 11 on 8 cores), and every whole-circuit run took about twice
its CPU time of the run of commit 3a38b74 (tone at tt 346 CPU-s there). The 'all' row, 12,388 CPU-s, is therefore
over the budget of 10,000 CPU-s and is not a measurement on an idle machine; the run of 3a38b74 took 6969 CPU-s
before the high_tone bench was added. signoff/pending lists the budget as open.

Written by `python3 -m measure.runtimes` from the ngspice logs of one `signoff run`. Every run is one
ngspice thread; signoff runs them side by side on the machine's cores. A run's CPU time is ngspice's
analysis time where its log gives one, and its wall time otherwise (the block benches).

The whole of `.ci/run` took 45 minutes of wall time and 12388 CPU-s, which the 'all' row gives.

| configuration | bench | corner or sample | CPU s | wall s |
|---|---|---|---:|---:|
| mixing_array | array_ccs | ff_hot | 29 | 29 |
| mixing_array | array_ccs | ss_cold | 30 | 30 |
| mixing_array | array_ccs | ss_hot | 28 | 28 |
| mixing_array | array_ccs | tt | 30 | 30 |
| voutmixdac | agreement | ff_hot | 364 | 385 |
| voutmixdac | agreement | ss_cold | 301 | 317 |
| voutmixdac | agreement | ss_hot | 363 | 382 |
| voutmixdac | agreement | tt | 290 | 308 |
| voutmixdac | controller | tt | 0 | 0 |
| voutmixdac | flow | tt | 172 | 172 |
| voutmixdac | high_tone | ff_hot | 551 | 566 |
| voutmixdac | high_tone | ss_cold | 588 | 603 |
| voutmixdac | high_tone | ss_hot | 585 | 602 |
| voutmixdac | high_tone | tt | 575 | 591 |
| voutmixdac | lo_buffer | ff_hot | 45 | 45 |
| voutmixdac | lo_buffer | ss_cold | 43 | 43 |
| voutmixdac | lo_buffer | ss_hot | 68 | 68 |
| voutmixdac | lo_buffer | tt | 46 | 46 |
| voutmixdac | lo_divider | ff_hot | 81 | 91 |
| voutmixdac | lo_divider | ss_cold | 102 | 112 |
| voutmixdac | lo_divider | ss_hot | 111 | 121 |
| voutmixdac | lo_divider | tt | 97 | 109 |
| voutmixdac | lo_feedthrough | tt_sample_1 | 258 | 264 |
| voutmixdac | lo_feedthrough | tt_sample_2 | 262 | 269 |
| voutmixdac | lo_feedthrough | tt_sample_3 | 263 | 268 |
| voutmixdac | lo_feedthrough | tt_sample_4 | 257 | 263 |
| voutmixdac | lo_feedthrough | tt_sample_5 | 303 | 310 |
| voutmixdac | lo_feedthrough | tt_sample_6 | 298 | 303 |
| voutmixdac | lo_feedthrough | tt_sample_7 | 281 | 285 |
| voutmixdac | lo_feedthrough | tt_sample_8 | 284 | 291 |
| voutmixdac | master_bias | ff_hot | 30 | 30 |
| voutmixdac | master_bias | ss_cold | 38 | 38 |
| voutmixdac | master_bias | ss_hot | 40 | 40 |
| voutmixdac | master_bias | tt | 45 | 45 |
| voutmixdac | mixing_cell | ff_hot | 74 | 74 |
| voutmixdac | mixing_cell | ss_cold | 81 | 81 |
| voutmixdac | mixing_cell | ss_hot | 142 | 142 |
| voutmixdac | mixing_cell | tt | 82 | 82 |
| voutmixdac | model | ff_hot | 47 | 79 |
| voutmixdac | model | ss_cold | 60 | 91 |
| voutmixdac | model | ss_hot | 56 | 92 |
| voutmixdac | model | tt | 57 | 88 |
| voutmixdac | power_down | ff_hot | 245 | 252 |
| voutmixdac | tone | ff_hot | 735 | 741 |
| voutmixdac | tone | ss_cold | 757 | 762 |
| voutmixdac | tone | ss_hot | 751 | 757 |
| voutmixdac | tone | tt | 746 | 752 |
| voutmixdac | wakeup | ff_hot | 819 | 829 |
| voutmixdac | wakeup | ss_cold | 840 | 850 |
| voutmixdac | wakeup | ss_hot | 885 | 893 |
| voutmixdac | wakeup | tt | 800 | 809 |
| all | | 51 runs | 12388 | 14462 |
