# voutmixdac datasheet

voutmixdac is a 6-bit current-steering mixing DAC on IHP SG13G2. It converts a 305 MS/s offset-binary code
stream and up-converts it in one step to a differential sideband around a 2.44 GHz LO. Each of its ten unit
cells (seven of weight 8, one each of weight 4, 2 and 1) has its own data switch pair, an nMOS quad behind it,
a bleed sink on each quad half and two sg13_hv output cascodes. The outputs are open-drain currents into
external 25 ohm loads to vddo. A burst controller decodes the codes, holds mid code during wake-up, and starts
the LO divider. In every cell a CMOS latch takes the code on lo8 (LO/8), and a CML retimer clocked by ck2 (LO/2)
turns the data switch pair over at one phase of the LO at every corner. The mixing array is drawn in Magic and
simulated from its extracted netlist.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | core |
| vddo | supply | 2.25 to 2.75 V | output rail, vcas and vlo_cm generation |
| vss | ground | | |
| clk | input | CMOS, vdd | 305 MHz sample clock, clocks the controller only |
| code[5:0] | input | CMOS, vdd | offset binary, sampled on the rising edge of clk |
| rst_n | input | CMOS, vdd | asynchronous reset, active low; with pd low the controller leaves it in run |
| pd | input | CMOS, vdd | power-down, active high, asynchronous |
| lo_p, lo_n | input | 0.3 V amplitude per side, any DC level | 2.44 GHz LO from 50 ohm per side, terminated and AC-coupled on chip |
| iref | input | 100 uA into the pin | reference current; full scale is 80 x iref |
| outp, outn | output | near vddo | current outputs, 25 ohm to vddo on each side |

## Operating modes

| Mode | Condition | Output |
|---|---|---|
| run | pd low, after reset or after wake-up | the sideband of the code stream |
| reset | rst_n low, pd low | the last code; lo8 is held until run_enable |
| power-down | pd high | none; bias, LO and retimer tails and the vcas generator off, controller clock stopped, latches preset to code 32 |
| wake-up | WAKE_CYCLES = 16 clk cycles after the synchronised release of pd | mid code 32 (its +1 LSB LO line, about -38 dBm); lo8 starts two cycles before the end |

## Timing

| Item | Value |
|---|---|
| sample period | 3.279 ns (305 MHz) |
| LO period | 409.8 ps, exactly 8 per sample, phase-locked to clk |
| controller latency | two clk cycles from code to the latches' data inputs |
| latch capture | falling lo8 edge, in the middle of the controller's valid data (capture slack at least 150 ps) |
| retimer capture | falling ck2 edge (retimer slack at least 100 ps) |
| switch transition | one LO phase, at least 30 ps from every LO crossing at the quad gates |
| wake-up counter | 16 clk cycles; run_enable at 14 |

## Figures

From the schematic, in the sign-off run of commit a0ba852; the table was written by `python3 -m measure.results`
from that run's values. Corners: tt (1.2 V, vddo 2.5 V, 27 C), ss_cold (1.08 V, 2.25 V, -20 C, wcs passives),
ss_hot (1.08 V, 2.25 V, 85 C, wcs), ff_hot (1.32 V, 2.75 V, 85 C, bcs).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---:|---:|---:|---:|---|
| sideband_typical | -9.5 to -7.5 dBm | -9.363 |  |  |  | schematic |
| sideband | -10.5 to -7 dBm | -9.363 | -10.28 | -10.7 | -9.111 | schematic |
| third_sideband | at most -42 dBc | -53.59 | -52.39 | -53.62 | -53.57 | schematic |
| lo_feedthrough | at most -35 dBc | -49.54 |  |  |  | schematic |
| wakeup | at most 250 ns | 144.3 | 72.13 | 62.3 | 190.2 | schematic |
| wakeup_fast | at most 100 ns (stretch) | 144.3 | 72.13 | 62.3 | 190.2 | schematic |
| power_down_current | at most 20 uA |  |  |  | 4.613 | schematic |
| active_power | at most 60 mW | 38.91 |  |  |  | schematic |
| controller_bench | at most 0 | 0 |  |  |  | configured |
| switch_margin | at least 30 ps | 42.86 | 66.47 | 23.36 | 35.16 | schematic |
| capture_phase | 1.1 to 2.1 ns | 1.541 | 2.104 | 1.707 | 1.93 | schematic |
| quad_drain | at most 1.32 V | 1.275 | 1.211 | 1.181 | 1.281 | schematic |
| lo_edge | at most 40 ps | 37.27 | 39.78 | 40.09 | 34.57 | schematic |
| lo_tail_headroom | at least 0.15 V | 0.3038 | 0.1716 | 0.2116 | 0.4711 | schematic |
| bias_settling | at most 45 ns | 27.14 | 31.34 | 37.1 | 28.79 | schematic |
| ccs_budget | at most 45 fF | 48.91 | 49.28 | 49.33 | 49.46 | schematic |
| lo8_delay_window | 645 to 790 ps | 758.3 | 1098 | 1095 | 685.1 | schematic |

Further figures of that run, from the schematic:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|
| LO line, full-scale tone (dBc) | -52.0 | -52.1 | -36.4 | -55.2 |
| switch delay after the capturing lo8 edge (ps) | 254 | 406 | 490 | 169 |
| LO amplitude per side at the quad gates, lo_buffer bench (V) | 0.283 | 0.305 | 0.270 | 0.241 |
| weight-8 cell current, mixing_cell bench (uA, nominal 1016) | 1007 | 954 | 963 | 1043 |
| capture phase in a steady run (ns) | 1.95 | 2.11 | 1.71 | 1.52 |

The power-down current counts both rails, but not the controller's own cells, which run in Icarus and draw no
supply current in the simulation.

## Not yet characterised

The real-number model and its two-tone IMD3, the model's agreement with the transistors, the controller's
routed netlist and its timing, and the layout of mixing_array with its extracted figures do not exist yet.
They stand in `signoff/pending`.
