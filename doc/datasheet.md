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
| rst_n | input | CMOS, vdd | asynchronous reset, active low; with pd low and at least one clk rise inside it, the controller leaves it in run |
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

From the sign-off run of commit c443aac (`bash .ci/run` on a clean clone), written by `python3 -m measure.results`
from that run's values. The whole-circuit rows (sideband to hold_length, quad_drain and quad_drain_wakeup) come
from the whole circuit with mixing_array extracted from its layout and every other block from its schematic. The
block-bench rows come from the schematics, and ccs_extracted from the extracted array alone. Corners: tt (1.2 V,
vddo 2.5 V, 27 C), ss_cold (1.08 V, 2.25 V, -20 C, wcs passives), ss_hot (1.08 V, 2.25 V, 85 C, wcs), ff_hot
(1.32 V, 2.75 V, 85 C, bcs).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---:|---:|---:|---:|---|
| sideband_typical | -9.5 to -7.5 dBm | -8.921 |  |  |  | schematic |
| sideband | -10.5 to -7 dBm | -8.921 | -9.934 | -10.28 | -8.273 | schematic |
| third_sideband | at most -42 dBc | -54.39 | -58.84 | -57.67 | -53.14 | schematic |
| lo_feedthrough | at most -35 dBc | -45.47 |  |  |  | schematic |
| wakeup | at most 250 ns | 85.25 | 85.25 | 85.25 | 85.25 | schematic |
| wakeup_fast | at most 100 ns (stretch) | 85.25 | 85.25 | 85.25 | 85.25 | schematic |
| power_down_current | at most 20 uA |  |  |  | 13.06 | schematic |
| active_power | at most 60 mW | 55.33 |  |  |  | schematic |
| controller_bench | at most 0 | 0 |  |  |  | configured |
| switch_margin | at least 30 ps | 94.59 | 65.91 | 61.84 | 81.86 | schematic |
| tone_lo_line | at most -45 dBc | -47.18 | -45.56 | -46.51 | -48.13 | schematic |
| hold_lo_level | at most -35 dBm | -37.3 | -38.27 | -38.6 | -37.06 | schematic |
| hold_length | at least 16 | 16 | 16 | 16 | 16 | schematic |
| quad_drain | at most 1.32 V | 1.258 | 1.177 | 1.122 | 1.259 | schematic |
| quad_drain_wakeup | at most 1.32 V | 1.258 | 1.186 | 1.116 | 1.258 | schematic |
| lo_edge | at most 40 ps | 35.3 | 37.92 | 37.91 | 33.58 | schematic |
| lo_amplitude | at least 0.3 V | 0.3266 | 0.322 | 0.3085 | 0.3028 | schematic |
| lo_tail_headroom | at least 0.15 V | 0.2368 | 0.1667 | 0.1464 | 0.3096 | schematic |
| bias_settling | at most 45 ns | 26.4 | 33.74 | 40.37 | 25.32 | schematic |
| vcas_margin | at least 0 V | 0.07403 | 0.1553 | 0.09574 | 0.02796 | schematic |
| ccs_budget | at most 45 fF | 43.41 | 44.01 | 44.69 | 44.24 | schematic |
| capture_slack | at least 150 ps | 747.5 | 678 | 608.4 | 770.9 | schematic |
| retimer_slack | at least 100 ps | 246.6 | 162 | 113.4 | 104.2 | schematic |
| switch_delay_window | at least 30 ps | 83.13 | 57.47 | 52.69 | 83.53 | schematic |
| retimed_switch_margin | at least 30 ps | 83.1 | 57.44 | 52.66 | 82.9 | schematic |
| switch_source_dip | at most 0.05 V | 0.1758 | 0.1344 | 0.1163 | 0.1612 | schematic |
| lo8_start | at least 1 | 1 | 1 | 1 | 1 | schematic |
| latch_preset | at least 1 | 1 | 1 | 1 | 1 | schematic |
| ccs_extracted (mixing_array) | at most 45 fF | 55.17 | 55.24 | 54.59 | 55.02 | extracted |

Further figures of the run of commit c443aac:

| Figure | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---:|---:|---:|---:|---|
| settled short-tone sideband, wakeup steady run (dBm) | -8.85 | -9.77 | -10.19 | -8.21 | extracted array |
| mixing_array area (um2) | 38,853 | | | | layout |

The wake-up time is 85.2 ns at every corner because the mid-code hold (2 synchroniser and 16 counter cycles)
and one 26.2 ns window set it, not the biases. The power-down current in the table counts both rails, but not
the controller's own cells, which ran in Icarus there. With the routed controller at transistor level in the
power_down testbench it reads 14.33 uA at ff_hot (schematic array, `signoff sim` on commit dc5704a), with the code
stream still running at the pins.

The burst controller is routed by the kit's OpenROAD flow on sg13g2_stdcell (87 cells, 25 of them flip-flops),
with no routing violation. With a 5 % derate its worst setup slack is 0.154 ns at the slow corner and 0.549 ns at
the fast one, and its worst hold slack 0.295 ns and 0.125 ns, with the codes arriving 1.75 to 1.9 ns after the
clk rise at the pins, as in the testbenches, and every output held valid from 0.12 ns before to 1.0 ns after it.

## Not yet characterised

The real-number model and its two-tone IMD3 and the model's agreement with the transistors do not exist yet.
They stand in `signoff/pending`, with every row that is still missed.
