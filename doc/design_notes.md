# Design notes

Each note records a design failure met while building voutmixdac, its cause and its fix or present state.

## vcas of 2.0 V starves the quads

The plan put vcas at about 2.0 V, from a cascode Vgs of about 0.8 V. The kit's sg13_hv_nmos with its body at
ground and its source near 1 V needs 1.15 to 1.2 V of Vgs at the cascode's current density, so 2.0 V left the
quad drain near 0.85 V at ss_cold and the on quad device in triode. The mixing cell bench, with a bias that tracks
the hv threshold, asks for 2.11 V (tt), 2.20 V (ss_cold), 2.17 V (ss_hot) and 2.02 V (ff_hot). master_bias now
runs its upper hv diode (M52) at a higher current density, which gives 2.15 V, 2.14 V, 2.08 V and 2.03 V from its
block bench. The ss corners stay 60 to 90 mV short, because the pMOS source on vddo runs out of headroom at 2.25 V.

## Ccs over budget

Ccs of a weight-8 cell is 49 fF against the 45 fF budget (mixing_cell bench, all four corners). The data switch
drain (13 fF), the bleed drain (13 fF) and the two quad sources make it up. The quad was sized for Ccs near 0.65 V
and the off device 0.2 V below threshold at ss_cold, and the bleed unit is fixed at 2.5/2 um. A smaller bleed unit
or a shorter switch would bring it inside, at a cost in bleed matching or switch overdrive. It stays open.

## Source current set by the drain voltage

The master bias diode of the sources sits at about 0.47 V and the sources at 0.25 to 0.57 V, depending on the
corner. At L = 2 um the lv device's output conductance is about 10 % per volt, so the unit current moves with the
switch's source voltage: 6 % low at ss_cold (cell bench). The unit source also runs above its planned 0.18 V
overdrive (0.24 to 0.34 V as 2 Id / gm). A wider unit would meet the overdrive and the headroom together.

## Retiming lo8 against the LO

The switch transition must fall at least 30 ps from an LO crossing at the quad gates. With the kit's CMOS speed
(an inverter with a fan-out of four takes 70 ps at tt, 97 to 125 ps at ss_hot and 42 to 60 ps at ff_hot), the delay
from the re-timing LO edge to the switch transition is 0.7 to 1.1 ns, and it moves by far more than the 144 ps that
the window allows. A first divider re-timed lo8 with CMOS stages running at the LO rate, which gave no lo8 at all
at ss_hot. The divider now keeps every CMOS stage at 1.22 GHz or below: a CML divide-by-2, one converter to CMOS
(ck2), and single-phase flops on ck2. The margin at the four corners is inside the window, but the absolute delay
is not: it lands in different half periods of the LO at ss and at tt, so some supply and temperature between the
corners switches on an LO crossing. The row lo8_delay_window records this, and it stays open.

## ck2 at half swing at ss_hot

In the whole circuit at ss_hot the converter's output reached only part of its swing, and ck2, after one inverter,
stayed above 0.34 V. The flops then missed every other count, lo8 ran at half rate, the latches took every other
sample, and the spectrum showed lines at fs/2 +/- fin with the wanted sideband 2.4 dB low. The block bench, with an
ideal tail bias, had not shown it. The inverter after the converter is now skewed low (2 um pMOS, 4 um nMOS), which
gives a full ck2 at ss_hot.

## Capture phase

lo8 comes from a divider of the LO whose divide-by-2 starts in either phase, so lo8 can land in two places one LO
period apart, and the wake-up bench found the rising lo8 edge within 0.4 ns of the controller's launching clk edge.
The latches now capture on the falling lo8 edge, half a sample later, which puts both possible phases well away
from the launch.

## Operating point

Six of eight mismatch samples of the feedthrough bench, and the tone at ss_cold, found no operating point: gmin and
source stepping failed with a singular matrix in the cross-coupled level shifters of master_bias, and the transient
fallback either stopped with a time step too small or gave solutions that moved the controller's bridge inputs at
every analog and event-driven alternation. The whole-circuit decks now put a 1 Tohm shunt on every node
(rshunt, 1 pA per volt), with which dynamic gmin stepping converges at ss_cold directly, and they set the
fallback's ramp with optran in case it is needed.

## Two source edges at one instant

The first whole-circuit tone stopped at 100 ns with a time step too small. The code edges sat exactly on LO edges
(half a sample is four LO periods), and the two sources' breakpoints, computed apart, differed by a rounding error.
The code edges now come a quarter LO period after the clk fall, and the LO starts 25 ps after clk.

## Simulation speed beside the cosimulated controller

ngspice cuts trtol from 7 to 1 for the whole circuit once any XSPICE device is present, which shortens every
analog step. The whole-circuit decks set the control variable xtrtol to 7, run at the default reltol of 1e-3 and
use KLU. Even so the whole circuit, about 600 devices, runs at about 6.8 s per simulated ns (tone at tt: 1117 s of
analysis for 164 ns in the sign-off run of commit a0ba852), and `.ci/run` took 43 minutes against its 30-minute
aim. The wakeup bench is the longest path: its release run covers 321 ns and took 25 minutes. The table of every
run is in `runtimes.md`. The next steps are the benches' own: a shorter power-down time before the release, and a
coarser step limit where the record allows it.

## Gate bar of the source array on the dummies

The first mixing_array layout failed LVS with vbsrc shorted to vss. Each active row of the source array gets one
metal1 gate bar, and the script took the bar's height from the last device placed in the row, which is the
right-hand dummy. Dummies have their gate contacts at the bottom, tied to the rail, so the bar ran along the
bottom contacts of the whole row. The bar now takes its height from the last active unit of the row.

## Bare metal3 at the LO taps

The first layout had 22 DRC errors of each of M3.c1, M3.d and V3.c1, at the quad gates whose bus runs at the
height of their own gate bar. The via stack there went from metal1 to metal3 and from metal3 to metal4 with no
metal3 of its own, so only the via landings remained. Every gate tap now paints a 0.4 um metal3 pad.

## vss trunk vias off the rails

The right-hand vss trunk took its via rows from the trunk's outer edge, so they landed past the end of the rails
(120 M1.b and V1.c errors). Both trunks now place their vias from the inner edge.

## Ccs after extraction

The extracted mixing_array gives 64.7 to 65.5 fF of Ccs on the weight-8 cells over the four corners (sign-off
run of commit ca6cd61), against the 45 fF budget and the 50.8 fF that the same bench reads on the schematic without
wire loads. The first layout gave 65.6 to 66.4 fF. Its metal2 straps ran 0.6 um apart near the bottom of each
device, and moving the second strap of each device to the far end of its contact strips took 0.9 fF off each
common-source node. Most of the remaining difference is coupling between neighbouring contact strips inside the
generated devices, which the schematic's models do not hold. The weight-1 cell, with the same tracks and straps,
carries 3.3 fF of wiring on csa, so routing alone can't bring the figure under the budget. The row ccs_extracted
stays open until the switch, bleed or quad drains shrink.

## Controller clock edges counted twice

With pd rising after time zero, the hold acted in the wakeup run at tt but ended two clock edges early: the first
code after the release left the controller 14 edges after the synchroniser instead of 16. A copy of the RTL that
printed its count at every clock edge showed single edges taken twice, 10 ps apart, both after the release and in
run. The input bridge had two thresholds (0.4 and 0.6 vdd) and passed an unknown state while an edge lay between
them, and Icarus takes 0 to x and x to 1 as two rising edges. It happened only where a time step fell inside the
band. The bridge now has one threshold at vdd/2, and the same run counts every edge once.

## Shorter lead-in

Two samples in reset and six in run cover the pipeline from the code pins to the switches. The tone at tt with this
8-sample lead-in gave -9.3631 dBm, -53.589 dBc and an LO line of -52.421 dBc, against -9.3631 dBm, -53.590 dBc and
-52.434 dBc with the first cut's 18 samples, in 629 s of ngspice time against 761 s. Both ran on the schematic of
the first cut's circuit, with the benches of commit f2e8b42 before its one-threshold bridge and a 5 ps step.

## Power-down current at ff_hot

The power_down testbench at ff_hot reads 72.6 uA with the extracted array and 73.9 uA with the schematic array
(`signoff sim` with and without `--schematic`, commit 619a295 for the extracted run), against the 20 uA limit and the 4.61 uA of the earlier sign-off run.
Of the 72.6 uA, 66.5 uA comes from vdd and 6.1 uA from vddo. The array is not the cause, since both arrays give
the same figure. The testbench changed in between (commit f2e8b42): pd now rises from run at 8 ns and both rails
are averaged from 25 ns to 60 ns, where the earlier testbench started in power-down. The row power_down_current
is open.

## Run time with the extracted array

Magic extracts every finger as a transistor of its own, so its netlist of mixing_array holds 924 transistors
(852 fingers and 72 shorted dummies) and 535 capacitors, where the flattened schematic has 116 devices. The
power_down testbench at ff_hot took 427 s of ngspice analysis time with it and 148 s with the schematic array, on
the same machine within the hour, beside other runs. The whole-circuit runs hold most of the CPU budget, so a
factor of about 2.9 there does not fit in it.

`layout/merge_fingers.py` now merges the fingers of each device of Magic's netlist, keeps every capacitor, and
the whole circuit simulates the result through the `extracted` key (doc/layout.md). On commit a58d54c the same
testbench took 164.3 s with the merged netlist, 439.0 s with Magic's and 184.5 s with the schematic array, and
the merged and Magic's netlists gave the same 72.607 uA. The extracted array now costs about as much as the
schematic one, so the whole-circuit runs need no more of the budget than they did on the schematic. Whether the
whole `.ci/run` fits in 10,000 CPU-s is read from the next CI run's own table.

## Fingers merged with m

The schematic gives each device its fingers with `ng`, but the merged netlist uses `m`. With the kit's PSP models a
device with `ng` fingers is not the same as that many separate fingers: on a weight-8 quad device (8 x 1.4/0.13 um)
the drain capacitance at 1 GHz read 6.27 fF with `ng=8` against 8.27 fF for Magic's eight fingers, and 51.50 fF
against 49.23 fF on a cascode (12 x 10/0.45 um). With `m` the merged device gave exactly the fingers' figures, and the
array_ccs testbench at tt reads 65.3874 fF on both the merged netlist and Magic's. netgen counts `m` as a
multiplier, and the merged netlist matches the schematic.

The merge drops the dummy units of the source array ring, whose four terminals are all on vss, because such a
device carries no current and LVS drops it too.
