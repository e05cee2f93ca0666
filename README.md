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

Every figure below comes from the schematic (no layout is drawn yet), in the sign-off run of commit a0ba852
(`bash .ci/run` on a clean clone, 43 minutes on 8 cores). The whole circuit runs in ngspice with every analog
block at transistor level and the burst controller's RTL cosimulated in Icarus. The table was written by
`python3 -m measure.results build/signoff/voutmixdac/spec/values.csv` from that run; lo_feedthrough gives the
worst of its eight fixed-seed mismatch samples at tt. Rows below the controller's are the project's own.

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

The ideal 6-bit mixing DAC gives -8.43 dBm and -53.9 dBc on the same spectrum. The model, agreement and flow rows
of the specification have no bench yet. Every row that is not met, and every part that is not built, is listed
with its figure and reason in `signoff/pending`; the main misses are the wanted sideband at ss_hot (-10.70 dBm
against -10.5 dBm) and the switch margin at ss_hot (23 ps against 30 ps). The spectrum of the tone at tt is in
`doc/tone_spectrum_tt.png`.

![tone at tt](doc/tone_spectrum_tt.png)

## Use

On a fresh machine, from the project's root:

```
make test      # netlists, controller build, layout and extraction, and the measurement tests (pytest)
make tone      # the full-scale tone at tt, and its spectrum in doc/tone_spectrum_tt.png
```

Runs too long for CI are make targets whose results are recorded in `doc/`, failures too:

```
make reference # the tone with the first cut's 18-sample lead-in and 5 ps step, the reference for shorter runs
make crossed   # every block bench at the crossings of the supply, temperature and passive ranges
make mismatch  # lo_feedthrough's eight fixed-seed samples at ss_hot and ff_hot
```

`bash .ci/run` runs everything that CI runs: the tests, then `signoff run` on each configuration in `signoff/`,
then prints the open items of `signoff/pending`.

The project needs `signoff`, the sign-off command of this design environment, on the PATH. Its last line is the
verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
list of open items in `signoff/pending`. It also needs ngspice (with XSPICE and the Icarus `d_cosim` bridge),
xschem, Magic, Netgen, KLayout, Icarus Verilog, Python 3 with the packages of `requirements.txt`, and the IHP
SG13G2 kit under `$PDK_ROOT`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted to `build/netlists/` by `make netlists` |
| `spice/` | the levels above the leaf cells: `mixing_array` and `voutmixdac` |
| `layout/` | the Magic Tcl layout of `mixing_array` and its Ccs testbench (`doc/layout.md`), built by `make layout` |
| `rtl/` | `burst_controller`, synthesisable SystemVerilog |
| `benches/` | ngspice decks: block benches and whole-circuit benches |
| `measure/` | measurement code: stimuli, spectra, switch timing, wake-up envelope |
| `tests/` | pytest tests, the controller's Icarus testbench, planted faults, generated code records in `tests/cases/` |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items; `signoff/long/` holds the benches and crossings of the make targets above |
| `doc/` | datasheet, design review, design notes, run times |
