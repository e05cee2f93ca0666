Written by `python3 -m measure.runtimes` from the ngspice logs of one `signoff run`. Every run is one
ngspice thread; signoff runs them side by side on the machine's cores.

The whole of `.ci/run` took 43 minutes of wall time.

| configuration | bench | corner or sample | analysis s | wall s |
|---|---|---|---:|---:|
| voutmixdac | controller | tt | - | 0 |
| voutmixdac | lo_buffer | ff_hot | - | 7 |
| voutmixdac | lo_buffer | ss_cold | - | 5 |
| voutmixdac | lo_buffer | ss_hot | - | 8 |
| voutmixdac | lo_buffer | tt | - | 5 |
| voutmixdac | lo_divider | ff_hot | - | 279 |
| voutmixdac | lo_divider | ss_cold | - | 347 |
| voutmixdac | lo_divider | ss_hot | - | 345 |
| voutmixdac | lo_divider | tt | - | 376 |
| voutmixdac | lo_feedthrough | tt_sample_1 | 562 | 564 |
| voutmixdac | lo_feedthrough | tt_sample_2 | 581 | 583 |
| voutmixdac | lo_feedthrough | tt_sample_3 | 542 | 545 |
| voutmixdac | lo_feedthrough | tt_sample_4 | 558 | 561 |
| voutmixdac | lo_feedthrough | tt_sample_5 | 609 | 613 |
| voutmixdac | lo_feedthrough | tt_sample_6 | 596 | 599 |
| voutmixdac | lo_feedthrough | tt_sample_7 | 593 | 596 |
| voutmixdac | lo_feedthrough | tt_sample_8 | 585 | 588 |
| voutmixdac | master_bias | ff_hot | - | 12 |
| voutmixdac | master_bias | ss_cold | - | 11 |
| voutmixdac | master_bias | ss_hot | - | 10 |
| voutmixdac | master_bias | tt | - | 18 |
| voutmixdac | mixing_cell | ff_hot | - | 11 |
| voutmixdac | mixing_cell | ss_cold | - | 17 |
| voutmixdac | mixing_cell | ss_hot | - | 9 |
| voutmixdac | mixing_cell | tt | - | 12 |
| voutmixdac | power_down | ff_hot | 271 | 274 |
| voutmixdac | tone | ff_hot | 1009 | 1012 |
| voutmixdac | tone | ss_cold | 1079 | 1083 |
| voutmixdac | tone | ss_hot | 1011 | 1014 |
| voutmixdac | tone | tt | 1117 | 1121 |
| voutmixdac | wakeup | ff_hot | 1907 | 1429 |
| voutmixdac | wakeup | ss_cold | 1975 | 1479 |
| voutmixdac | wakeup | ss_hot | 1937 | 1439 |
| voutmixdac | wakeup | tt | 2020 | 1490 |
| all | | 34 runs | 16952 | 16464 |

A dash marks a deck that prints no analysis time (the block benches).
