# mixing_array layout

mixing_array is the drawn core of voutmixdac: the source array and the ten mixing cells. It is drawn by one
Magic Tcl script, `layout/mixing_array.tcl`, from the kit's own device generators (`sg13g2::sg13_lv_nmos` and
`sg13g2::sg13_hv_nmos`), with a few loops and explicit wires. Everything else in voutmixdac stays schematic.

![mixing_array](mixing_array.png)

The picture is drawn by `make doc/mixing_array.png` from the GDS of commit b30c96e (drawn layout).

## Floorplan

The block is 246.0 um wide and 163.5 um high. From the bottom up it holds:

| Part | Contents |
|---|---|
| source array | 7 x 9 unit sources (20/2 um, two fingers; 20.28, 20.48 and 21.26 um wide in the weight-4, 2 and 1 cells) in a ring of 36 dummy units, 11 x 9 places at 5.76 x 12.63 um |
| channel | ten horizontal metal2 tracks, one for each cell's source node |
| cell row | ten cells at a 24 um pitch, each a column of six device rows |
| combs | metal4 buses for lop, lon, vbbleed, vcas, outp and outn across the cell row |

Every cell uses the same template, whatever its weight. Its device rows are, from the bottom: the data switch
pair (with the gate dummies outside it on the binary cells), bleed sink a, bleed sink b, quad half a (lop and lon
devices on csa), quad half b (on csb) and the two sg13_hv cascodes. Each row sits on a substrate tap whose metal1
is a vss rail across the whole block, tied to a 2 um metal2 trunk at each side.

Wiring keeps one direction to a layer:

| Layer | Use |
|---|---|
| metal1 | device strips, gate bars, vss rails |
| metal2 | source and drain straps across each device, channel tracks, vbsrc and vss trunks |
| metal3 | vertical tracks: column tracks of the array, csa, csb, xp, xn, output drops, gate jumpers |
| metal4 | combs, and the source trunk from the channel into each cell's switch pair |

The tracks inside a cell sit at fixed offsets from the cell's centre (csa at -2.0 um, csb at +2.0 um, xp and xn
at -3.6 and +3.6 um, output drops at -6.0 and +6.0 um), and a strap or gate bar is stretched to reach them when the
device is narrower than the weight-8 one. The common-source nodes sit on the odd (inner) strips of the switch,
bleed and quad devices, which keeps their diffusion shared between fingers. Where a device has two straps, they
sit 0.23 um in from the two ends of its contact strips, as far apart as the finger allows, which keeps the
common-source strap of the switch and quad away from the other terminal's strap.

## Matching

The source map at the top of the script places every unit. Each unit pairs with its mirror through the centre
place, and the weight-1 unit holds the centre, so the centroid of every cell falls on the array's centre and a
linear gradient in either direction cancels in every cell. The pattern repeats every eight places along the rows,
which spreads each weight-8 cell over all seven rows. The script prints each cell's unit count and centroid
(build/layout/magic.log). The weight-8 cells read 31.330, 57.250 um. The binary cells' units are wider (see below) and
share their top edge with the others, which puts the weight-4, 2 and 1 centroids 0.07, 0.12 and 0.32 um lower.

A unit drives its own metal3 column track from its drain strap up to its cell's channel track, one track place
for each array row, so that no two units share a wire before the channel. The gates of each active row share one
metal1 bar, fed from a vbsrc trunk at each side of the array. Dummies have their gate contacts at the bottom and
every terminal tied to the rail.

The LO and output buses are combs: every cell taps them at the same offset from its centre through the same
via stack, and the pins sit at the middle of each bus. The cells are ordered 0 2 4 6 8 9 7 5 3 1 from the left,
so the thermometer cells stand in pairs about the middle. The seven weight-8 cells give the same Ccs within
0.01 fF in the extracted netlist.

Every retimer drives the same gate load on its switch pair. On the binary cells a gate dummy outside each switch,
with its drain, source and bulk on vss, makes the gate up to the 16 um of the weight-8 switch, with the same
2 um finger:

| Weight | Switch, each side | Dummy, each side | Gate on dp and on dn |
|---|---|---|---|
| 8 | 16/0.13 um, 8 fingers | none | 16 um |
| 4 | 8/0.13 um, 4 fingers | 8/0.13 um, 4 fingers | 16 um |
| 2 | 4/0.13 um, 2 fingers | 12/0.13 um, 6 fingers | 16 um |
| 1 | 2/0.13 um, 1 finger | 14/0.13 um, 7 fingers | 16 um |

The gate bar runs on to the dummies, so the binary cells carry 1.94 fF of wiring on sp and sn against 1.74 fF on
the weight-8 cells (extracted, commit b30c96e).

## Ports

The ports are labelled in the top cell, in the order of `spice/mixing_array.spice`:

| Port | Layer | Place |
|---|---|---|
| sp0 to sp9, sn0 to sn9 | metal1 | the gate bar of each cell's switch |
| lop, lon | metal4 | middle of the LO comb |
| vbsrc | metal2 | left trunk of the source array |
| vbbleed, vcas | metal4 | left end of their bus |
| outp, outn | metal4 | middle of the output comb |
| vss | metal2 | left vss trunk |

## Device sizes

The binary cells' units are wider than the 20 um unit (`binary_unit` at the top of the script), because those cells
lose more of their current at each LO edge than a weight-8 cell (design notes, section Binary cells short at the
LO). Their fingers are longer, so the array's row pitch follows the widest finger and every unit is placed with
its top edge on the row's, where one gate bar meets all the gate contacts.

Every device size is in the table `sizes` (and `unit` for the source unit) at the top of the script, as total
width, length and finger count from the schematics. When a mixing cell changes, the same numbers are entered
there and `make layout` is run again. LVS compares the layout with the netlists that `make netlists` writes, so a
size left behind fails the lvs check. The cell pitch (at least 24 um) and the row heights follow the widest device
of any weight, so larger devices widen or heighten the block. The switch row is as high as the widest finger of a
switch or gate dummy, and the two are placed with their tops aligned, because one gate bar joins their gate
contacts. A dummy may therefore have wider fingers than its switch, but the binary cells use the switch's 2 um
finger for both. With the weight-8 switch at 30/0.13 um (12 fingers), quad 14/0.13 um (10), bleed 15/2 um (6) and
cascode 160/0.45 um (16), the block grows to 312 um wide and stays DRC clean, and LVS lists each changed device
against the schematic.

Note that Magic's generator takes the width of one finger, so the script divides the schematic's width by the
finger count. The script reads each generated cell back for its geometry and takes the unit from the cell's
`magscale` line, because Magic leaves that line out (10 nm units) when every coordinate lies on the 10 nm grid, as
with the 1.75 um bleed finger.

## LVS schematic

LVS compares the layout with `build/layout/mixing_array.spice`, which `make layout` writes from
`spice/mixing_array.spice` and the leaf netlists with their cparasitic instances left out (Cwa and Cwb on each
common-source node, Cbus on vbsrc). These are wire-load estimates that extraction replaces. The leaf cells keep
them for their own testbench.

## How to run

| Command | Result |
|---|---|
| `make layout` | build/layout/mixing_array.gds (and .mag), its LVS schematic, the centroid report in build/layout/magic.log |
| `signoff run signoff/mixing_array.toml` | DRC in the kit's KLayout deck, LVS (Magic and Netgen), extraction with capacitance only, the array_ccs bench at four corners, the planted fault |
| `signoff extract signoff/mixing_array.toml mixing_array` | build/extracted/mixing_array.spice, in seconds |
| `make doc/mixing_array.png` | the picture above, from KLayout |

The array_ccs testbench (`layout/array_ccs.sp`) biases the array as the mixing cell bench biases one cell, holds
the LO at a peak through its rppd bias resistors and holds every node around the common-source nodes with 1 uF.
It drives a unit AC current into csa of each weight-8 cell with lop and the dp switches on, then into csb with lon
and dn on, and reports the capacitance as the imaginary part of the admittance at 1 GHz.

## Results

From `signoff run -j 2 signoff/mixing_array.toml` on commit b30c96e, extracted layout:

| Check or figure | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS | matched, 117 devices and 28 ports |
| area | 38,853 um² (246.0 x 157.9 um) |
| wiring capacitance, whole block | 2192 fF |
| planted fault (layout_unit_swap) | caught by lvs: XMt1 160 um in the schematic, 140 um in the layout |

With the binary units widened (`signoff run signoff/mixing_array.toml` on commit 14c28ab) DRC and LVS stay clean,
the area is 40,248 um² (246.0 x 163.5 um), the wiring capacitance 2207 fF and Ccs the same as below.
| run time | 165 CPU-s (161 s user, 4 s system, 95 s wall on 2 cores) |

Ccs of the weight-8 cells (array_ccs.ccs_ff, the larger half of the worst cell), against the 45 fF budget:

| tt | ss_cold | ss_hot | ff_hot |
|---:|---:|---:|---:|
| 55.2 fF | 55.2 fF | 54.6 fF | 55.0 fF |

At tt, half a reads 54.2 fF and half b 55.2 fF in every weight-8 cell. The same bench on the schematic without
wire loads (`signoff sim signoff/mixing_array.toml array_ccs --schematic --corner tt`) gives 42.5 fF, so the
layout adds 12.6 fF. In the extracted netlist (`signoff extract`, same commit), csa of cell 0 carries 10.9 fF of
wiring capacitance and csb 11.8 fF. Placing the straps at the ends of the strips
took 0.9 fF off each, and 12.5 fF off each output bus, against commit 95aadbc. The weight-1 cell, whose tracks and
straps reach as far as those of a weight-8 cell but whose devices have one finger, carries 3.0 fF on csa, which
bounds what routing adds. The rest lies inside the generated devices, between the metal1 contact strips of the
common-source node and those of the source, quad drain and bleed gate beside them. The row stays open
(signoff/pending). The devices alone leave 2.5 fF of the 45 fF budget to the layout, less than routing alone adds
in the weight-1 cell.

On csa of cell 0 at tt, Magic's capacitors sum to 10.9 fF: 2.5 fF to src0, 2.0 fF each to xp and xn, 1.5 fF to
vss, 1.3 fF to vbbleed and 1.6 fF to csb and the gates. A bleed unit of 0.875u/0.7u in place of 1.75u/1.4u gave
49.7, 49.7, 49.0 and 49.6 fF at tt, ss_cold, ss_hot and ff_hot (`signoff run -j 2 signoff/mixing_array.toml` on an
uncommitted tree, DRC and LVS clean, 246.0 x 156.1 um). It was not kept because the shorter bleed carries 14 to
33 % less current from the same vbbleed. The breakdown and that attempt are in doc/design_notes.md under "Ccs
after extraction".

Other extracted node capacitances, with device strips included: outp 122.3 fF, outn 116.9 fF, lop 55.9 fF,
lon 52.6 fF, vbsrc 467 fF, vcas 216 fF, vbbleed 126 fF.

## Use in the whole circuit

signoff/voutmixdac.toml lists mixing_array among its [library] cells with its layout key (the GDS, the LVS
schematic above, `parasitics = "c"` and the merged netlist as `extracted`), so the whole-circuit testbenches
(tone, lo_feedthrough, wakeup and power_down) simulate the extracted array instead of the schematic one. The
deck's own copy from `spice/mixing_array.spice` is dropped. source_array and the four mixing cells stay listed as schematics for
the mixing_cell testbench, which instantiates them on their own and keeps their estimated wire loads. The
extracted array is flat, so none of their netlists enters the whole circuit. `signoff sim ... --schematic` runs the
whole circuit on the LVS schematic instead, which has no wire loads inside the array.

The estimates in `spice/voutmixdac.spice` now cover only wiring that is not drawn:

| Net | Estimate on the schematic array | Extracted in the array | Left in spice/voutmixdac.spice |
|---|---|---|---|
| gp, gn (lop, lon at the array) | 100 fF each | 55.9 fF, 52.6 fF | 44 fF each |
| outp, outn | 150 fF each | 122.3 fF, 116.9 fF | 28 fF each |
| lo8 | 60 fF | | 60 fF |
| csa, csb (Cwa, Cwb) and vbsrc (Cbus) | 5 fF per node, in the leaf netlists | extracted | none |

The leads from lo_buffer to the LO pins of the array and from the output comb to the pins of the IP keep what the
array leaves of the 100 fF and 150 fF budgets, taken against the heavier side and given to both sides, so that
the difference between the sides is the layout's own.

The whole circuit does not simulate Magic's netlist as it is, but the merged netlist described below. Its inner
nodes carry the schematic's hierarchical names (xc0.xp), so the quad drain probes of the tone and wakeup
testbenches, such as v(xdut.xarr.xc0.xp), name the same node on the schematic and on the extracted array.
measure/wakeup.py writes its own deck and drops from it every subcircuit that signoff's netlist defines, so the
merged mixing_array replaces the copy from `spice/mixing_array.spice`.

## Merged netlist

Magic writes one transistor for every finger. On commit ca6cd61 its netlist holds 924 transistors (852 fingers
and the 72 of the dummy ring, whose terminals are all on vss) and 535 capacitors, where the flattened schematic
has 116 devices. Simulated as it is, it made the power_down testbench 2.4 to 2.9 times slower than on the
schematic. `make layout` therefore runs `signoff extract signoff/mixing_array.toml mixing_array` and then
`layout/merge_fingers.py`, which writes `build/layout/mixing_array.merged.spice`. The mixing_array entry of
signoff/voutmixdac.toml names this file in its `extracted` key, and signoff checks that it matches the schematic
and holds at least half of Magic's capacitance before any testbench uses it.

The script works on whatever the extraction holds, so it follows any change of the device sizes:

- Transistors with the same model, gate, bulk, drain and source nets (in either order), finger width and other
  parameters become one device with `m` set to the number of fingers.
- Drain and source areas and perimeters are summed per net over the fingers and divided by `m`, so the device
  keeps the total junction of its fingers.
- Transistors with all four terminals on one net are dropped. LVS drops such dummies as well.
- Every capacitor is kept as Magic wrote it.
- Nets that Magic named after an instance of the top cell of the LVS schematic (xsrc and xc0 to xc9) get a dot in
  place of the first underscore (xc0_xp becomes xc0.xp). ngspice accepts such names inside a subcircuit.

The script stops on a line it can't read, a missing `.ends`, an element other than a four-terminal transistor, a
capacitor or a resistor, and a finger that already has `m`. `tests/test_merge_fingers.py` covers these cases.

The fingers are merged with `m` and not with `ng` as in the schematic, because the kit's PSP models treat the two
differently. A hand-run ngspice comparison at tt (drain 0.6 V, gate 0.9 V, source 0.2 V, bulk 0 V) on devices of
cell 0 of the extracted netlist gave the following drain capacitance, from the admittance at 1 GHz:

| Device | Fingers as extracted | Merged with m | Merged with ng |
|---|---:|---:|---:|
| quad xc0 lop side, 8 x 1.4/0.13 um | 8.27 fF | 8.27 fF | 6.27 fF |
| cascode xc0 outp side, 12 x 10/0.45 um | 49.23 fF | 49.23 fF | 51.50 fF |

The drain currents of the three agree within 1e-8 in relative terms from 0.5 V of gate voltage up, and within
4.4 fA with the gate at 0 V. With `ng` the model shares fringe and gate
contacts between the fingers, which moves the capacitance of the common-source and quad drain nodes against
Magic's netlist, whereas `m` reproduces it. netgen multiplies the width by `m`, so the merged netlist matches the
schematic's `ng` devices. The array_ccs testbench at tt, run by hand on the merged netlist with the cell sizes
before commit a3c8b9c, read the same Ccs as on Magic's netlist (65.3874 fF for half b of the worst cell, with every cell's halves equal to 0.1 aF).

signoff/mixing_array.toml keeps Magic's own netlist. Its array_ccs testbench instantiates the array at the top
level, where signoff renames probes such as xdut.xc0.csa to Magic's flat names (xdut.xc0_csa), and these do not
exist in the merged netlist.

## Run time in the whole circuit

The power_down testbench at ff_hot (60 ns, in its form before commit 3e7c44c, which raises pd from run at 8 ns)
gave these ngspice analysis times with `signoff sim signoff/voutmixdac.toml power_down --corner ff_hot` on commit
a58d54c. The runs took place within 20 minutes, two at a time beside other work on the machine, so the times
compare only with each other:

| Array netlist | Analysis time | ipd_ua |
|---|---:|---:|
| schematic (`--schematic`) | 184.5 s | 74.821 |
| Magic's, one transistor per finger (without the `extracted` key) | 439.0 s | 72.607 |
| merged (`extracted` key) | 164.3 s | 72.607 |

A second run of the merged deck by hand, beside the one with Magic's netlist, took 177 s and gave the same
figure. The earlier pair, 427 s with Magic's netlist and 148 s with the schematic (commit 619a295), was taken the
same way. The merged array thus costs about as much as the schematic one, where Magic's netlist cost 2.4 to 2.9
times as much.

The tone testbench at tt, stopped at 5 ns and run by hand from the deck that `signoff sim` writes, took 40.3 s
with the merged array and 35.4 s with the schematic array. All 20 quad drain probes resolved on both, with the
drains between 1.05 and 1.29 V on the merged array and between 1.04 and 1.30 V on the schematic one.

## Not covered

Electromigration on the output combs is not checked: a 1.6 um metal4 bus carries up to 9 mA at its middle. The
switch gate pins are metal1 bars inside the cell row, which a retimer layout will have to reach from above or
below. The source array's rails run the full width of the block, past empty area beside the array.
