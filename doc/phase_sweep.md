# Data-to-LO phase sweep

Every data switch pair turns over on a ck2 edge, through its retimer, so the switch transition sits at one
phase of the LO at the quad gates. The sweep moves that phase over one LO period in eight steps of an eighth
of the period (51.2 ps) and runs the full-scale tone of CI at each step. Step 0 is the product as built.

## Swept netlist

ck2 comes from lo_divider inside voutmixdac, so the sweep clocks the divider from a second LO path.
`benches/phase_sweep_netlist.py` writes `build/spice/voutmixdac_swept.spice` from `spice/voutmixdac.spice`
with the divider's clock on two pins of its own (ckp, ckn), and with a second lo_divider, running but
unconnected at its outputs, on cp and cn as their load. The bench `benches/phase_sweep.sp` drives ckp and ckn
from a second lo_buffer on a master_bias of its own, fed by a copy of the bench's LO that runs
`phase` eighths of a period later, and loads that buffer's gp and gn with 176.4 um of quad gate and
100 fF each. Every block of the product thus runs as built, each lo_buffer carries the loads that it has in
the product, and the delay is exact. A delay cell in the product's ck2 path would have changed the blocks
under test, and an ideal delay between lo_buffer and lo_divider would have driven the divider with an edge
that no block of the product makes. The later divider also moves the capture of the latches on lo8, whose
slack (614 to 841 ps at the four corners, lo_divider bench) covers the 359 ps of the last step. The retimers
move with the latches, so their slack does not change.

## Results

Written by `make phase_sweep`, which ran `signoff sim signoff/long/voutmixdac_long.toml phase_sweep --corner tt
--at phase=0,1,2,3,4,5,6,7 -j 2 --out build/phase_sweep` at tt on the tree of commit 2a2a10f. The whole circuit
runs with its blocks from their schematics and mixing_array from its extracted layout
(`build/layout/mixing_array.merged.spice`, capacitance only), as the CI tone does. That run used an 8-sample
lead-in, a 10 ps step limit and pulse sources for both LO copies. The target now takes the CI tone's 5-sample
lead-in, 15 ps limit and LO written as a function of time (design notes, "Step limit of the tone and feedthrough
runs"), and the table has not been rerun with them. The delay is that of the divider's LO against the quad gates'
LO. The switch margin is the distance from a switch pair's crossing to the nearest LO crossing at the quad gates
(cells 0 and 9). The ideal 6-bit mixing DAC gives -8.43 dBm and -53.9 dBc on the same spectrum, and no LO line.

| Step | Delay (ps) | sb1 (dBm) | sb3 (dBc) | LO line (dBc) | Switch margin (ps) |
|---:|---:|---:|---:|---:|---:|
| 0 | 0.0 | -8.953 | -54.52 | -47.56 | 94.7 |
| 1 | 51.2 | -8.993 | -56.75 | -47.60 | 43.9 |
| 2 | 102.5 | -8.975 | -56.72 | -47.70 | 1.1 |
| 3 | 153.7 | -8.921 | -54.23 | -47.93 | 53.7 |
| 4 | 204.9 | -8.952 | -54.47 | -48.02 | 95.2 |
| 5 | 256.1 | -8.993 | -56.69 | -47.75 | 44.4 |
| 6 | 307.4 | -8.975 | -56.72 | -47.46 | 0.7 |
| 7 | 358.6 | -8.921 | -54.25 | -47.50 | 53.7 |

The LO line lies between -48.0 and -47.5 dBc over the period (0.6 dB), lowest at step 4 (205 ps), where step 0
reads 0.5 dB higher, 4 steps away. It meets the tone_lo_line row's -45 dBc at every step. The third sideband lies
between -56.7 and -54.2 dBc over the period (2.5 dB), lowest at step 1 (51 ps), where step 0 reads 2.2 dB higher, 1
step away. It meets the third_sideband row's -42 dBc at every step. The switch margin is widest at step 4 (95.2
ps), and step 0 has 94.7 ps. sb1 moves by 0.07 dB over the period.

![LO line and third sideband against the delay](phase_sweep.png)
