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
corners switches on an LO crossing. The CMOS path no longer sets the switch timing: a CML retimer on ck2 in each cell
does (see the notes on the retimer below), and the rows lo8_delay_window and capture_phase have gone.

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

## Power-down current after entering from run

A power_down testbench that raised pd from run at 8 ns and averaged both rails from 25 ns read 72.6 uA at ff_hot
with the extracted array and 73.9 uA with the schematic array (commit 619a295), where the testbench that starts in
power-down reads 4.61 uA. Of the 72.6 uA, 66.5 uA came from vdd. Which node still moved was not traced, but an
average that starts 17 ns after pd rises is not of a settled state, since the bias nodes and AC couplers discharge
through clamps over tens of ns. The testbench starts in power-down again, and reads 4.61 uA at ff_hot on the schematic. The wakeup testbench keeps the entry from run, because there
the sequence itself is under test.

## Run time with the extracted array

Magic extracts every finger as a transistor of its own, so the extracted mixing_array holds 1134 transistors and
535 capacitors, where the schematic array has 57 devices with fingers. The power_down testbench at ff_hot took
427 s of ngspice analysis time with it and 148 s with the schematic array, on the same machine within the hour,
beside other runs. The whole-circuit runs hold most of the CPU budget, so a factor of about 2.9 there does not fit in it. A
netlist of the project's own, with the fingers of each device merged, can replace Magic's through the extracted
key, which signoff accepts when it matches the schematic and keeps at least half of Magic's capacitance.

## Retimer clocking without tail sources

A CML flip-flop with a tail source, a clock pair and a data pair needs about 1.05 V at ss_cold, so it has no room at
vdd 1.08 V. The retimer has no tail source. Each clock device is the tail of its pair, and the clock reaches its
gates through 1 pF couplers from the ck2 buffer in lo_divider, with a DC level from a diode that copies half a tail
unit of vblo. The stack is then a clock device and a data pair. vblo is clamped in power-down, so the retimers carry
no current there. At the ck2 crossing both clock devices carry little current, so both outputs rise for a moment
and the pair crosses above its midpoint at tt and ff_hot.

The first retimer in the block bench gave a switch gate swing of 0.27 V at some points of the ck2 cycle. The
couplers' bias resistors made a 10 ns time constant, the bench started with the couplers charged to one state of
the divider, and the clock amplitude was low, so the tail current drifted and rippled. The bias time constant is
now about 3 ns (short enough to follow vblo through a release), the bench starts the buffer's outputs at their
mid level, the bias copies twice the current, and the slave loads are 30 % larger. The swing is now 0.61 to 0.74 V (lo_divider bench on the schematic, signoff sim at the four corners).

## Switch transition on an LO crossing

With one ck2 buffer stage the switch transition came 193 ps after the launching LO crossing at the quad gates,
12 ps before the next one. The path from cp through the divide-by-2, the buffer and the retimer can't be made
113 ps shorter within the current budget, so the transition moves into the next half period: the ck2 buffer has
two stages, the first with one tail unit and a 3 kohm load. The transition now lies 269 to 335 ps after the
launching crossing over the four corners, inside the tt window of 205 to 410 ps (lo_divider bench, schematic).

## Retimer setup at the ss corners

With the CMOS ck2 taken from the divide-by-2's slave latch, the retiming latches' outputs reached the retimers
8 ps before the capturing ck2 edge at ss_hot and 26 ps at ss_cold, where tt left 286 ps (lo_divider bench, schematic). The CMOS path from ck2 to
the latch outputs is about 300 ps slower at the ss corners than at tt. The converter now takes the master latch,
205 ps earlier, and the retimer's master runs at 1.5 times the current with a smaller load.

## Retimer hold at the high supply

A falling lo8 edge gave latch outputs whose differential crossing came 90 ps earlier in one polarity than in the
other, because the slave's strong pull-downs and weak pull-ups let q and qb change at different times. With the
fast polarity, the retimer's hold slack was 107 ps at ff_hot and 85 ps with slow transistors at -20 C and 1.32 V (lo_divider bench on the schematic, the second figure from a crossed-corner run by hand).
The latch's clock inverter pMOS and its output inverters are now smaller, which moves the outputs later: the hold
slack is 135 ps at ff_hot and 155 ps at the crossing above. With fast transistors at 85 C against wcs resistors and
capacitors it is still 43 ps, because the slower rppd loads delay the ck2 edge while the CMOS path stays fast. That
crossing stays open; balancing the two latch output polarities would recover about 90 ps.

## Run sampled on the same ck2 edge in both cases

In the first lo_divider bench, the early and late run edges of one divide-by-2 state started lo8 at the same
time: the late run arrived within the synchroniser's aperture, which the TSPC flop resolves after the clock edge.
The bench now places the early run half-way between two sampling edges at tt, with clk two LO periods later in
the second state, so that each state gives two lo8 starts exactly one ck2 cycle apart.

## Block bench run time

With gear integration and a 10 ps step limit the lo_divider bench took 71 to 106 s of ngspice time per corner.
Trapezoidal integration, a 20 ps limit and source stepping for the operating point give the same figures within
2 ps in about half the time (46 to 54 s in signoff sim runs on the schematic, with other simulations sharing the machine).

## Switch pair crossing at the ss corners

The retimer's outputs cross at 0.85 V at tt and 0.95 V at ff_hot, but at 0.76 V at both ss corners (vdd 1.08 V,
swing 0.61 to 0.65 V), close to their midpoint. At the crossing both data switches of a weight-8 cell run below the
current that the source sinks, and the common source falls from about 0.3 V to 0.12 V at ss_cold (0.22 V at tt), so
the source leaves saturation for part of each transition. The dip at the ck2 crossing is too short at 1.08 V to lift
the crossing. It stays open; a pull-up on each slave output that acts only during the clock crossing, or a smaller
swing with a higher low level, are the candidates.

## Latch output dip while lo8 is high

At ff_hot one latch output dips by about 0.5 V while lo8 is high and the master follows new data. The slave's
evaluation node, left low by the previous capture, shares its charge with the held output node when the master
turns the series device on. The retimer's master sees at least 0.8 V of differential input through the dip, so no
capture is lost, but the latch should precharge that node or hold it with the clock.

## CMOS ck2 with slow transistors and low resistors

With slow transistors at -20 C, vdd 1.08 V and bcs resistors and capacitors (a crossed corner run by hand on the
schematic), lo8 never starts in the lo_divider bench. The divide-by-2's swing follows its rppd loads down, the
converter to CMOS then reaches only 0.16 to 0.72 V, and ck2 after its skewed inverter stays above 0.28 V with a 36 %
duty cycle. The run synchroniser glitches and the divide-by-4 never leaves its reset state. The converter needs more
gain or a tail current that tracks the rppd loads; it stays open.
