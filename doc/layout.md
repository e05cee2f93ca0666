# mixing_array layout

mixing_array is the drawn core of voutmixdac: the source array and the ten mixing cells. It is drawn by one
Magic Tcl script, `layout/mixing_array.tcl`, from the kit's own device generators (`sg13g2::sg13_lv_nmos` and
`sg13g2::sg13_hv_nmos`), with a few loops and explicit wires. Everything else in voutmixdac stays schematic.

![mixing_array](mixing_array.png)

## Floorplan

The block is 246.0 um wide and 159.9 um high. From the bottom up it holds:

| Part | Contents |
|---|---|
| source array | 7 x 9 unit sources (20/2 um, two fingers) in a ring of 36 dummy units, 11 x 9 places at 5.76 x 12.0 um |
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
bleed and quad devices, which keeps their diffusion shared between fingers.

## Matching

The source map at the top of the script places every unit. Each unit pairs with its mirror through the centre
place, and the weight-1 unit holds the centre, so the centroid of every cell falls on the array's centre and a
linear gradient in either direction cancels in every cell. The pattern repeats every eight places along the rows,
which spreads each weight-8 cell over all seven rows. The script prints each cell's unit count and centroid
(build/layout/magic.log); every cell reads 31.330, 54.100 um.

A unit drives its own metal3 column track from its drain strap up to its cell's channel track, one track place
for each array row, so that no two units share a wire before the channel. The gates of each active row share one
metal1 bar, fed from a vbsrc trunk at each side of the array. Dummies have their gate contacts at the bottom and
every terminal tied to the rail.

The LO and output buses are combs: every cell taps them at the same offset from its centre through the same
via stack, and the pins sit at the middle of each bus. The cells are ordered 0 2 4 6 8 9 7 5 3 1 from the left,
so the thermometer cells stand in pairs about the middle. The seven weight-8 cells give the same Ccs within
0.01 fF in the extracted netlist.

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

Every device size is in the table `sizes` (and `unit` for the source unit) at the top of the script, as total
width, length and finger count from the schematics. When a mixing cell changes, the same numbers are entered
there and `make layout` is run again. LVS compares the layout with the netlists that `make netlists` writes, so a
size left behind fails the lvs check. The cell pitch (at least 24 um) and the row heights follow the widest device
of any weight, so larger devices widen or heighten the block. A gate dummy must keep the finger width of its
switch, because one gate bar joins both at one height, and the script stops if it does not. With the weight-8
switch at 30/0.13 um (12 fingers), quad 14/0.13 um (10), bleed 15/2 um (6) and cascode 160/0.45 um (16), the
block grows to 312 um wide and stays DRC clean, and LVS lists each changed device against the schematic.

Note that Magic's generator takes the width of one finger, so the script divides the schematic's width by the
finger count.

## LVS schematic

LVS compares the layout with `build/layout/mixing_array.spice`, which `make layout` writes from
`spice/mixing_array.spice` and the leaf netlists with their cparasitic instances left out (Cwa and Cwb on each
common-source node, Cbus on vbsrc). These are wire-load estimates that extraction replaces. The leaf cells keep
them for their own benches and for the whole circuit while it simulates the schematic array.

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

From `signoff run signoff/mixing_array.toml` on commit 95aadbc, extracted layout:

| Check or figure | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS | matched, 28 ports |
| area | 39,345 um² (246.0 x 159.9 um) |
| wiring capacitance, whole block | 2297 fF |
| planted fault (layout_unit_swap) | caught by lvs: XMt1 160 um in the schematic, 140 um in the layout |
| run time | 110 CPU-s (107 s user, 3 s system, 32 s wall on 8 cores), of which each array_ccs run takes 17 to 18 s of wall time |

Ccs of the weight-8 cells (array_ccs.ccs_ff, the larger half of the worst cell), against the 45 fF budget:

| tt | ss_cold | ss_hot | ff_hot |
|---:|---:|---:|---:|
| 66.3 fF | 66.4 fF | 65.6 fF | 66.1 fF |

At tt, half a reads 65.4 fF and half b 66.3 fF in every weight-8 cell. The same bench on the schematic without
wire loads gives 50.8 fF, so the layout adds 15.5 fF. The extracted netlist puts 13.1 fF of coupling on csa of
cell 0, of which about 7 fF lies inside the generated devices (metal1 contact strips beside the source strips of
the switch, the drain strips of the quad and the bleed gates) and about 6 fF in the straps and tracks. The rest is
the extracted junction geometry. The row stays open (signoff/pending), because the devices alone exceed 45 fF.

Other extracted node capacitances, with device strips included: outp 135 fF, outn 129 fF, lop 55 fF, lon 52 fF,
vbsrc 467 fF, vcas 214 fF, vbbleed 183 fF.

## Use in the whole circuit

signoff/voutmixdac.toml still simulates the schematic array. To simulate the extracted one, mixing_array is
listed in its [library] cells with `layout = "build/layout/mixing_array.gds"` and the schematic
`build/layout/mixing_array.spice`, in place of source_array and the four mixing cells. The cells' own wire loads
(Cwa, Cwb, Cbus) then drop out with their netlists. The output bus (150 fF per side) and LO distribution (100 fF
per phase) estimates in spice/voutmixdac.spice cover wire that the combs now hold, so they drop to the wire from
the array to the pins and to lo_buffer, which is not drawn.

## Not covered

Electromigration on the output combs is not checked: a 1.6 um metal4 bus carries up to 9 mA at its middle. The
switch gate pins are metal1 bars inside the cell row, which a retimer layout will have to reach from above or
below. The source array's rails run the full width of the block, past empty area beside the array.
