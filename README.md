# voutmixdac

voutmixdac is a 6-bit current-steering mixing DAC on IHP SG13G2 for the burst transmitter of a body-area-network
radio. It takes 6-bit codes at 305 MS/s and converts and up-converts them in one step to a differential sideband
around a 2.44 GHz LO, which runs at exactly eight times the sample clock. Full scale is 8 mA into 25 ohm per side
at tt, and lower at the slow corners.

Mixing is local. Every unit cell has its own nMOS quad behind its data switch pair, a bleed sink on each of the
quad's two common-source nodes, and its own sg13_hv output cascodes. The quad never carries data-dependent
current, and the output swing is kept off the common-source nodes. The data switches are retimed by a clock
divided from the LO (lo8), so every data transition falls between two LO crossings at every corner.

```
 code[5:0] ─► burst_controller ─► therm[6:0], bin[2:0] ─► retiming_latch x10 ─► data switch pairs
 clk ─► clock_gate ─► (controller clock)                    (capture on lo8)            │
 rst_n, pd ─► burst_controller ─► run_enable ─► lo_divider ─► lo8                        ▼
 lo_p/lo_n ─► (AC, 100 ohm) lo_buffer ─► (AC, vlo_cm) quad gates              mixing_cell x10 ◄── source_array
 iref ─► master_bias ─► vbsrc, vbbleed, vblo, vlo_cm, vcas                          │
                                                         hv cascodes ─► outp/outn ─► 25 ohm each to vddo
```

## Results

Figures from the sign-off run of commit 45c481c (`bash .ci/run` on a clean clone, 45 minutes and 12,388 CPU-s on
8 cores, over the budget of 10,000 CPU-s; other simulations shared the machine during that run, and
`doc/runtimes.md` says what that cost). The whole circuit runs in ngspice with every
analog block at transistor level, mixing_array taken from its extracted layout (capacitance only, with the
fingers of each device merged) and the other blocks from their schematics. The burst controller's RTL is
cosimulated in Icarus, except in power_down, which runs its routed netlist at transistor level. The model rows
come from the real-number model (`doc/model.md`), whose terms the block benches give at the same corner. The
Source column says which; signoff itself names every row but ccs_extracted "schematic", because only
mixing_array has a layout. The table was written by `python3 -m measure.results` from that run's values;
lo_feedthrough gives the worst of its eight fixed-seed mismatch samples at tt. Rows below hold_slack_fast are the
project's own.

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

The ideal 6-bit mixing DAC gives -8.43 dBm and -53.9 dBc on the tone and -65.9 dBc of IMD3 on the two-tone
record. Every row that is not met, and every planted fault that is not caught, stands in `signoff/pending` with
its figure and reason. The rows still missed are the dip of the switch pair's common source during a transition (every corner), the LO
buffer's tail headroom at ss_hot (4 mV short) and Ccs of the extracted array, each after three recorded attempts.
The circuit's own third-order product (own_sb3_tone and own_sb3_high_tone, the run less the ideal DAC on the same
codes, the larger of fLO + 3 fin and fLO + fs - 3 fin) stands right under the third sideband. The planted fault
with the bleed sinks at a tenth of their current is not caught by imd3_model (design notes, "Bleed sinks at a
tenth of their current"), and the tone at ss_cold was last compared with its reference before the source gate
bias got its decoupling (`doc/reference.md`, `signoff/pending`). The datasheet
(`doc/datasheet.md`) gives further figures and the plots.

The spectrum of the tone at tt, extracted array, from the same run:

![tone at tt](doc/tone_spectrum_tt.png)

## Use

On a fresh machine, from the project's root:

```
make test      # netlists, controller builds, model build, layout and extraction, and the tests (pytest)
make tone      # the full-scale tone at tt, and its spectrum in doc/tone_spectrum_tt.png
```

The real-number model (`model/voutmixdac_model.sv`, described in `doc/model.md`) is built by `make model`. Its
command bench takes its terms from two block benches at the corner and runs the two-tone record:

```
signoff sim signoff/voutmixdac.toml model --corner tt
```

Runs too long for CI are make targets whose results are recorded in `doc/`, failures too:

```
make reference   # the tone beside its reference (18-sample lead-in, 5 ps step) at the four corners, doc/reference.md
make crossed     # every block bench at the crossings of the supply, temperature and passive ranges
make mismatch    # lo_feedthrough's eight fixed-seed samples at ss_hot and ff_hot
make phase_sweep # the tone at tt with the switch transition moved over one LO period in eighths
```

`bash .ci/run` runs everything that CI runs: the tests, then `signoff run` on each configuration in `signoff/`,
then prints the open items of `signoff/pending`.

The project needs `signoff`, the sign-off command of this design environment, on the PATH. Its last line is the
verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
list of open items in `signoff/pending`. It also needs ngspice (with XSPICE and the Icarus `d_cosim` bridge),
xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts and its
ihp-sg13g2 platform under `$FLOW_HOME`, Python 3 with the packages of `requirements.txt`, and the IHP SG13G2 kit
under `$PDK_ROOT`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted to `build/netlists/` by `make netlists` |
| `spice/` | the levels above the leaf cells: `mixing_array`, `voutmixdac` and the cosimulated `burst_controller` |
| `layout/` | the Magic Tcl layout of `mixing_array` and its Ccs testbench (`doc/layout.md`), built by `make layout` |
| `rtl/` | `burst_controller`, synthesisable SystemVerilog |
| `model/` | the real-number model of the whole IP, SystemVerilog for Verilator |
| `flow/` | the OpenROAD flow of `burst_controller` and its timing (`flow/run.sh`), and the converter of the routed netlist to the kit's transistor netlists, built by `make controller` into `build/flow/` |
| `benches/` | ngspice decks: block benches and whole-circuit benches |
| `measure/` | measurement code: stimuli, spectra, switch timing, wake-up envelope, the model's terms and runs |
| `tests/` | pytest tests, the controller's Icarus testbench, planted faults, generated code records in `tests/cases/` |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items; `signoff/long/` holds the benches and crossings of the make targets above |
| `doc/` | datasheet, design review, design notes, run times |
