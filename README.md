# voutmixdac

voutmixdac is a 6-bit current-steering mixing DAC on IHP SG13G2 for the burst transmitter of a body-area-network
radio. It takes 6-bit codes at 305 MS/s and converts and up-converts them in one step to a differential sideband
around a 2.44 GHz LO, which runs at exactly eight times the sample clock. Full scale is 8 mA into 25 ohm per side.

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

Figures from the sign-off run of commit 308c098 (`bash .ci/run` on a clean clone, 27 minutes and 8778 CPU-s on
8 cores, against the budget of 10,000 CPU-s). The run of commit 3a38b74, which differs from it in documents, the
plot code and a rewrite of the model's step limit with the same output, gave the same figures in 22 minutes and
6969 CPU-s (`doc/runtimes.md`). The whole circuit runs in ngspice with every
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

The ideal 6-bit mixing DAC gives -8.43 dBm and -53.9 dBc on the tone and -65.9 dBc of IMD3 on the two-tone
record. Every row that is not met, and every planted fault that is not caught, stands in `signoff/pending` with
its figure and reason. The rows still missed are the dip of the switch pair's common source during a transition
(every corner), the LO buffer's tail headroom at ss_hot (4 mV short) and Ccs of the extracted array, each after
three recorded attempts. The planted fault with the bleed sinks at a tenth of their current is not caught by
imd3_model, on the model or on transistors (design notes, "Bleed sinks at a tenth of their current"). The datasheet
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
