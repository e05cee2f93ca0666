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
| iref | input | 100 uA into the pin | reference current; full scale is 80 x iref at tt, and lower at the slow corners (sideband row) |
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

From the sign-off run of commit 45c481c (`bash .ci/run` on a clean clone, 45 minutes and 12,388 CPU-s on 8 cores, with other simulations on the machine),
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
| sideband_typical | -9.5 to -7.5 dBm | -8.895 |  |  |  | extracted array |
| sideband | -10.5 to -7 dBm | -8.895 | -9.951 | -10.26 | -8.244 | extracted array |
| third_sideband | at most -42 dBc | -53.81 | -54.36 | -54.25 | -53.89 | extracted array |
| own_sb3_tone | at most -60 dBc | -65 | -66.88 | -69.15 | -67.66 | extracted array |
| own_sb3_high_tone | at most -60 dBc | -70.21 | -69.03 | -65.16 | -66.87 | extracted array, and model |
| lo_feedthrough | at most -35 dBc | -44.69 |  |  |  | extracted array |
| wakeup | at most 250 ns | 85.25 | 85.25 | 85.25 | 85.25 | extracted array |
| wakeup_fast | at most 100 ns (stretch) | 85.25 | 85.25 | 85.25 | 85.25 | extracted array |
| power_down_current | at most 20 uA |  |  |  | 14.62 | extracted array |
| active_power | at most 60 mW | 55.39 |  |  |  | extracted array |
| imd3_model | at most -62.9 dBc | -64.44 | -64.05 | -64.18 | -64.19 | model |
| imd3_model_close | at most -64.9 dBc (stretch) | -64.44 | -64.05 | -64.18 | -64.19 | model |
| model_agreement | -0.5 to 0.5 dB | -0.09894 | -0.1459 | -0.1166 | -0.1465 | model against extracted array |
| controller_bench | at most 0 | 0 |  |  |  | RTL |
| flow_violations | at most 0 | 0 |  |  |  | routed netlist |
| setup_slack_slow | at least 0 ns | 0.1544 |  |  |  | routed netlist |
| hold_slack_slow | at least 0 ns | 0.2947 |  |  |  | routed netlist |
| setup_slack_fast | at least 0 ns | 0.5493 |  |  |  | routed netlist |
| hold_slack_fast | at least 0 ns | 0.1245 |  |  |  | routed netlist |
| switch_margin | at least 30 ps | 94.52 | 66.64 | 61.78 | 81.85 | extracted array |
| tone_lo_line | at most -45 dBc | -47.09 | -46.77 | -46.68 | -48.03 | extracted array |
| hold_lo_level | at most -35 dBm | -39 | -40.08 | -40.15 | -38.78 | extracted array |
| hold_length | at least 16 | 16 | 16 | 16 | 16 | extracted array |
| quad_drain | at most 1.32 V | 1.259 | 1.178 | 1.126 | 1.258 | extracted array |
| quad_drain_wakeup | at most 1.32 V | 1.258 | 1.178 | 1.118 | 1.258 | extracted array |
| lo_edge | at most 40 ps | 35.34 | 37.95 | 37.9 | 33.63 | schematic |
| lo_amplitude | at least 0.3 V | 0.3268 | 0.3221 | 0.3086 | 0.3028 | schematic |
| lo_tail_headroom | at least 0.15 V | 0.2368 | 0.1668 | 0.1464 | 0.3096 | schematic |
| bias_settling | at most 45 ns | 24.43 | 30.82 | 35.84 | 21.91 | schematic |
| vcas_margin | at least 0 V | 0.07384 | 0.1554 | 0.09641 | 0.02733 | schematic |
| ccs_budget | at most 45 fF | 43.4 | 44.01 | 44.69 | 44.24 | schematic |
| capture_slack | at least 150 ps | 747.5 | 678 | 608.4 | 770.2 | schematic |
| retimer_slack | at least 100 ps | 246.6 | 162 | 113.3 | 104.2 | schematic |
| switch_delay_window | at least 30 ps | 83.11 | 57.44 | 52.66 | 83.53 | schematic |
| retimed_switch_margin | at least 30 ps | 83.08 | 57.42 | 52.63 | 82.9 | schematic |
| switch_source_dip | at most 0.05 V | 0.1757 | 0.1341 | 0.1157 | 0.1614 | schematic |
| lo8_start | at least 1 | 1 | 1 | 1 | 1 | schematic |
| latch_preset | at least 1 | 1 | 1 | 1 | 1 | schematic |
| model_own_product | at most 3 dB | -11.9 | -8.542 | -2.917 | -8.268 | extracted array, and model |
| settled_high_tone | at most 0.5 % | 0.07953 | 0.05019 | 0.0007755 | 0.06921 | extracted array, and model |
| settled_tone | at most 0.5 % | 0.003152 | 0.08272 | 0.05046 | 0.01258 | extracted array |
| settled_feedthrough | at most 0.5 % | 0.006333 |  |  |  | extracted array |
| settled_agreement | at most 0.5 % | 0.001128 | 0.09134 | 0.05411 | 0.008437 | model against extracted array |
| settled_wakeup | at most 0.5 % | 0.001128 | 0.09134 | 0.05411 | 0.008437 | extracted array |
| ccs_extracted (mixing_array) | at most 45 fF | 55.17 | 55.24 | 54.59 | 55.02 | extracted array |

The rows still missed are the dip of the switch pair's common source during a transition (every corner), the LO
buffer's tail headroom at ss_hot (4 mV short) and Ccs of the extracted array, each after three recorded attempts.
The circuit's own third-order product (own_sb3_tone and own_sb3_high_tone, the run less the ideal DAC on the same
codes, the larger of fLO + 3 fin and fLO + fs - 3 fin) stands right under the third sideband. The planted fault
with the bleed sinks at a tenth of their current is not caught by imd3_model (design notes, "Bleed sinks at a
tenth of their current"), and the tone at ss_cold was last compared with its reference before the source gate
bias got its decoupling (`doc/reference.md`, `signoff/pending`).
The ideal 6-bit mixing DAC gives -8.43 dBm and -53.9 dBc on the tone, -9.36 dBm and -62.3 dBc (fLO + 3 fin) or
-46.9 dBc (fLO + fs - 3 fin) on the high tone, and -65.9 dBc of IMD3 on the two-tone record, on the same spectrum.

Further figures of the same run. The model's terms at each corner are printed by its bench (`doc/model.md`).

| Figure | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---:|---:|---:|---:|---|
| tone, sb3 at fLO + 3 fin (dBc) | -53.81 | -54.36 | -54.25 | -53.89 | extracted array |
| tone, own product at fLO + 3 fin (dBc) | -72.66 | -72.16 | -69.21 | -76.53 | extracted array |
| tone, own product at fLO + fs - 3 fin (dBc) | -65.00 | -66.88 | -69.15 | -67.66 | extracted array |
| high tone, sb1 (dBm) | -9.71 | -10.76 | -11.07 | -9.03 | extracted array |
| high tone, sb3 at fLO + 3 fin (dBc) | -59.40 | -58.49 | -60.37 | -60.68 | extracted array |
| high tone, LO line (dBc) | -46.27 | -46.18 | -45.87 | -47.25 | extracted array |
| high tone, own product at fLO + 3 fin (dBc) | -70.21 | -69.03 | -69.25 | -73.53 | extracted array |
| high tone, own product at fLO + fs - 3 fin (dBc) | -74.82 | -70.63 | -65.16 | -66.87 | extracted array |
| high tone, model's own product at fLO + 3 fin (dBc) | -69.11 | -63.88 | -64.38 | -70.90 | model |
| high tone, model's own product at fLO + fs - 3 fin (dBc) | -58.30 | -60.49 | -62.24 | -58.61 | model |
| short-tone sb1, agreement bench (dBm) | -8.81 | -9.86 | -10.16 | -8.16 | extracted array |
| short-tone sb1, model (dBm) | -8.90 | -10.00 | -10.28 | -8.31 | model |
| two-tone, each tone (dBm) | -14.90 | -16.00 | -16.27 | -14.30 | model |
| controller cells, flip-flops | 87, 25 | | | | routed netlist |
| mixing_array area (um2) | 40,231 | | | | layout |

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
