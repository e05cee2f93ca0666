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

RESULTS_TABLE

## Use

On a fresh machine, from the project's root:

```
make tone      # the full-scale tone at tt on the schematic, and its spectrum in doc/tone_spectrum_tt.png
make test      # netlists, controller build and the measurement tests (pytest)
```

`bash .ci/run` runs everything that CI runs: the tests, then `signoff run` on each configuration in `signoff/`,
then prints the open items of `signoff/pending`.

The project needs `signoff`, the sign-off command of this design environment, on the PATH. Its last line is the
verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
list of open items in `signoff/pending`. It also needs ngspice (with XSPICE and the Icarus `d_cosim` bridge),
xschem, Icarus Verilog, Python 3 with the packages of `requirements.txt`, and the IHP SG13G2 kit under
`$PDK_ROOT`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted to `build/netlists/` by `make netlists` |
| `spice/` | the levels above the leaf cells: `mixing_array` and `voutmixdac` |
| `rtl/` | `burst_controller`, synthesisable SystemVerilog |
| `benches/` | ngspice decks: block benches and whole-circuit benches |
| `measure/` | measurement code: stimuli, spectra, switch timing, wake-up envelope |
| `tests/` | pytest tests, the controller's Icarus testbench, planted faults, generated code records in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design notes, run times |
