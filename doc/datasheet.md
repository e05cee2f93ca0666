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

From the sign-off run of commit 308c098 (`bash .ci/run` on a clean clone, 27 minutes and 8778 CPU-s on 8 cores),
written by `python3 -m measure.results` from that run's values. The Source column says what each figure was
simulated on. "Extracted array" is the whole circuit in ngspice with mixing_array extracted from its layout
(capacitance only), every other analog block from its schematic and the burst controller cosimulated in Icarus,
except in power_down, where the controller's routed netlist runs at transistor level. "Schematic" is a block bench
on schematics, "model" the real-number model with its terms from the block benches at the same corner, and "routed
netlist" the controller after the kit's OpenROAD flow. lo_feedthrough gives the worst of eight fixed-seed mismatch
samples at tt. Corners: tt (1.2 V, vddo 2.5 V, 27 C), ss_cold (1.08 V, 2.25 V, -20 C, wcs passives), ss_hot (1.08 V,
2.25 V, 85 C, wcs), ff_hot (1.32 V, 2.75 V, 85 C, bcs). Rows below hold_slack_fast are the project's own.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---:|---:|---:|---:|---|
| sideband_typical | -9.5 to -7.5 dBm | -8.921 |  |  |  | extracted array |
| sideband | -10.5 to -7 dBm | -8.921 | -9.934 | -10.28 | -8.273 | extracted array |
| third_sideband | at most -42 dBc | -54.39 | -58.84 | -57.67 | -53.14 | extracted array |
| lo_feedthrough | at most -35 dBc | -45.47 |  |  |  | extracted array |
| wakeup | at most 250 ns | 85.25 | 85.25 | 85.25 | 85.25 | extracted array |
| wakeup_fast | at most 100 ns (stretch) | 85.25 | 85.25 | 85.25 | 85.25 | extracted array |
| power_down_current | at most 20 uA |  |  |  | 14.33 | extracted array |
| active_power | at most 60 mW | 55.33 |  |  |  | extracted array |
| imd3_model | at most -62.9 dBc | -68.08 | -68.7 | -68.24 | -67.34 | model |
| imd3_model_close | at most -64.9 dBc (stretch) | -68.08 | -68.7 | -68.24 | -67.34 | model |
| model_agreement | -0.5 to 0.5 dB | -0.07899 | -0.2625 | -0.1125 | -0.1183 | model against extracted array |
| controller_bench | at most 0 | 0 |  |  |  | RTL |
| flow_violations | at most 0 | 0 |  |  |  | routed netlist |
| setup_slack_slow | at least 0 ns | 0.1544 |  |  |  | routed netlist |
| hold_slack_slow | at least 0 ns | 0.2947 |  |  |  | routed netlist |
| setup_slack_fast | at least 0 ns | 0.5493 |  |  |  | routed netlist |
| hold_slack_fast | at least 0 ns | 0.1245 |  |  |  | routed netlist |
| switch_margin | at least 30 ps | 94.59 | 65.91 | 61.84 | 81.86 | extracted array |
| tone_lo_line | at most -45 dBc | -47.18 | -45.56 | -46.51 | -48.13 | extracted array |
| hold_lo_level | at most -35 dBm | -37.3 | -38.27 | -38.6 | -37.06 | extracted array |
| hold_length | at least 16 | 16 | 16 | 16 | 16 | extracted array |
| quad_drain | at most 1.32 V | 1.258 | 1.177 | 1.122 | 1.259 | extracted array |
| quad_drain_wakeup | at most 1.32 V | 1.258 | 1.186 | 1.116 | 1.258 | extracted array |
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
| ccs_extracted (mixing_array) | at most 45 fF | 55.17 | 55.24 | 54.59 | 55.02 | extracted array |

The rows not met are switch_source_dip (every corner), lo_tail_headroom at ss_hot (4 mV short) and ccs_extracted,
each after three recorded attempts, and `signoff/pending` gives their reasons. The ideal 6-bit mixing DAC gives
-8.43 dBm and -53.9 dBc on the tone and -65.9 dBc of IMD3 on the two-tone record, on the same spectrum.

Further figures of the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---:|---:|---:|---:|---|
| short-tone sb1, agreement bench (dBm) | -8.853 | -9.769 | -10.192 | -8.206 | extracted array |
| short-tone sb1, model (dBm) | -8.932 | -10.032 | -10.305 | -8.325 | model |
| two-tone, each tone (dBm) | -14.92 | -16.02 | -16.29 | -14.31 | model |
| weight-8 cell current (mA) | 1.005 | 0.890 | 0.891 | 1.087 | model term, schematic |
| bleed, one quad half of a weight-8 cell (uA) | 133.4 | 121.1 | 121.1 | 141.2 | model term, schematic |
| Ccs and cascode source capacitance, weight 8 (fF) | 43.4, 87.3 | 44.0, 87.4 | 44.7, 96.4 | 44.3, 90.3 | model term, schematic |
| LO at the quad gates, amplitude (V) and 20 to 80 % edge of lop - lon (ps) | 0.327, 32.7 | 0.322, 36.5 | 0.309, 36.7 | 0.302, 31.3 | model term, schematic |
| switch crossing after the LO's rising crossing, weight 8 and 1 (ps) | 318, 329 | 341, 352 | 340, 351 | 294, 304 | model term, schematic |
| controller cells, flip-flops | 87, 25 | | | | routed netlist |
| mixing_array area (um2) | 38,853 | | | | layout |

The wake-up time is 85.2 ns at every corner because the mid-code hold (2 synchroniser and 16 counter cycles)
and one 26.2 ns window set it, not the biases. The power-down current counts both rails with the routed
controller at transistor level and the code stream still running at the pins; the controller's cells add about
1.3 uA of it. The controller's setup slack at the slow corner is set by its outputs, which must be valid from 0.12
ns before to 1.0 ns after the clk rise at the pins so that the latches keep the capture slack of the table
(design notes, "Burst controller through the kit's flow").

## Plots

The tone at tt, whole circuit with the extracted array, beside the ideal 6-bit mixing DAC (run of commit 308c098):

![tone at tt](tone_spectrum_tt.png)

The two-tone record at tt on the model (run of commit 308c098):

![two-tone at tt](two_tone_model_tt.png)

The wake-up at tt, whole circuit with the extracted array: the output through power-down and the release, and
the sliding one-period sideband against the steady run's level (run of commit 308c098):

![wake-up at tt](wakeup_tt.png)

The tone at tt with the switch transition moved over one LO period in eighths (`make phase_sweep`, run on commit
2a2a10f with the bench settings of that commit, whole circuit with the extracted array; doc/phase_sweep.md):

![phase sweep](phase_sweep.png)

The drawn mixing_array, from the GDS of commit b30c96e (`make doc/mixing_array.png`; doc/layout.md):

![mixing_array](mixing_array.png)
