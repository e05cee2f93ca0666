# Design notes

Each note records a design failure met while building voutmixdac, its cause and its fix or present state.

## LO amplitude and edge under the full quad load

The first lo_buffer bench loaded each LO phase with 63 um of gate, where the array has 176 um. With the full load
(the four quad devices of the array on their common sources, the 100 fF wire and lo_divider on cp and cn) the first
cut gave 0.24 to 0.27 V per side and a 52 to 57 ps edge. Two causes added up. The tails came from a fixed mirror
of iref, so the swing followed the rppd corner, and the 4u/0.5u tail unit at 200 uA sat in its knee at a tail Vds
of 0.2 V, which lost 20 to 30 % of the current at ss_hot. The stage 2 load of 112 ohm with about 0.3 pF on each
output is slower than the edge allows.

lo_buffer now takes a bias of its own, vbtail, on a 16u/0.5u unit at 200 uA (tt). master_bias makes it from two
shares: a third is a fixed copy of iref, two thirds come from the iref diode against 14 degenerated units on an
rppd resistor. The second share follows 1/R and rises with temperature, which makes up for the weaker switching of
the pairs at 85 C. Replica bias (a pair finger at its balance density on an rppd) sets each stage's input common
mode so that the tails sit near 0.2 V at every corner, and a 2.4 pF capacitor on each tail node holds it through
the LO crossings. Stage 2 has 62 tail units and a 6.6u/1.45u load, and couples through 3.7 pF.

| Corner | lo_amp_v (V) | lo_edge_ps | lo_tail_vds_v (V) | lo_buffer current (mA) |
|---|---:|---:|---:|---:|
| tt | 0.328 | 34.9 | 0.237 | 16.6 |
| ss_cold | 0.323 | 37.1 | 0.167 | 13.8 |
| ss_hot | 0.309 | 37.3 | 0.146 | 14.2 |
| ff_hot | 0.303 | 33.3 | 0.310 | 19.5 |

These come from `signoff sim ... lo_buffer` on the schematic at commit 2343fae and later, with the retimers absent
from the bench. The buffer draws twice its planned 8 mA at tt, which adds about 10 mW to the active power. The
stage 2 tail at ss_hot is 4 mV short of its 0.15 V row. A CMOS last stage would need less current, but its delay
would not track the CML retimers over the corners.

## Stage 2 tail headroom at ss_hot

The stage 2 tail dips at the LO crossings and reaches 0.146 V at ss_hot against the 0.15 V row. The
replica resistor Rrep2 sets the tail's mean level, but the smallest LO amplitude, at ff_hot, falls as Rrep2 rises,
and both rows sit within a few mV of their limits (lo_buffer bench, schematic, with this branch's benches).

| Rrep2 length | Ct2 | lo_tail_vds_v at ss_hot (V) | lo_amp_v at ff_hot (V) |
|---|---|---:|---:|
| 7 um | 40 x 40 um | 0.146 | 0.304 |
| 7 um | 56 x 56 um | 0.150 | 0.304 |
| 7.5 um | 40 x 40 um | 0.148 | not run |
| 8.5 um | 40 x 40 um | 0.152 | 0.298 |
| 9 um | 40 x 40 um | 0.154 | not run |
| 10 um | 40 x 40 um | 0.157 | 0.294 |

Doubling the tail capacitor gains about 4 mV, so most of the dip is not the tail node's charge. Rrep2 stays
at 7 um and the row stays open. A stage 2 with more gain at ff_hot, or a tail bias that rises with the supply, would
let the mean level go up without the amplitude loss.

## vcas against the quad's saturation

The mixing cell bench takes vcas, vlo_cm and the source and bleed biases from master_bias, and the LO from
lo_buffer, and prints vcas_margin_v: the smallest drain-source voltage of the on quad device within 10 % of its LO
peak, less the model's own saturation voltage (vdss). The cells need about vlo_cm + 0.79 to 0.81 V at every corner.
In the first cut vlo_cm came from two long lv diodes at 28.6 uA, which run in strong inversion, so vlo_cm was
1.33 V at ff_hot as at tt while vcas, two hv diodes from ground, fell with the hv threshold. ff_hot missed by 89 mV.

A generator referenced to vlo_cm, about vlo_cm + 0.84 V, does not fit at ff_hot with that vlo_cm. The quad drain
rises to vcas - 0.75 V at ff_hot when its cascode carries only the bleed, and the tone bench read 1.281 V there
against the 1.32 V row with vcas at 2.031 V, so vcas must stay under about 2.07 V at ff_hot. That caps vlo_cm at
ff_hot near 1.25 V whatever the generator. The vlo_cm replica is now one long diode (1u/2u) and one short diode
(2u/0.5u) in series with a 9 um rppd, at 57 uA, and the follower's load repeats it. The short diode follows the lv
threshold, which brings vlo_cm 30 mV below tt at ff_hot. The vcas stack stays ground referenced, at twice its
current. At the ss corners the replica runs out of room on vddo 2.25 V, as before, which holds vlo_cm at 1.10 to 1.15 V.

| Corner | vlo_cm (V) | vcas (V) | need (V) | vcas_margin_v (V) | quad drain, cell bench (V) | vsrc (V) |
|---|---:|---:|---:|---:|---:|---:|
| tt | 1.229 | 2.121 | 2.050 | +0.071 | 1.254 | 0.382 |
| ss_cold | 1.145 | 2.098 | 1.942 | +0.155 | 1.155 | 0.236 |
| ss_hot | 1.098 | 2.000 | 1.905 | +0.095 | 1.100 | 0.247 |
| ff_hot | 1.197 | 2.031 | 2.011 | +0.020 | 1.257 | 0.483 |

These come from `signoff sim` of the mixing_cell bench on the schematic at commit f57eb8b. Ccs reads 43.4 to
44.7 fF over the corners, because the common-source node sits lower. vcas still exceeds vddo - 0.2 V at ss_cold
(2.098 V against 2.05 V), where the pMOS source of the stack is in triode. The cascodes keep their 120 um per side
on a weight-8 cell. Narrower cascodes would raise the output pole (C8 of the design review), but they widen the
quad drain's swing between the bleed current and the full cell current, which the ff_hot window above can't take.

## Ccs

Ccs of a weight-8 cell was 49 fF against 45 fF, with 26 fF in the switch and bleed drains. The data switches are
now 16 um (from 20 um) and the bleed unit 1.75u/1.4u (from 2.5u/2u, same W/L), which gives 42.7 to 43.7 fF over
the four corners. The switch loses a fifth of its width, which raises its overdrive by roughly a tenth. The bleed unit has
half the gate area, so its current mismatch rises by about 1.4 times; no mismatch run has checked it against the
5 %/sqrt(weight) budget yet.

## Bias settling after a release

The quad gate DC level used to be the slowest bias. The gates charge from vlo_cm through the 2.4 kohm gate
resistors into the 3.7 pF couplers, and the follower that drives vlo_cm had about 1 kohm of output resistance at
57 uA, so the gate current held vlo_cm itself low and the two time constants added. The stage 2 outputs also fall
by I R / 2 as their tails start, which pulls the gates down by about 0.3 V through the couplers.

Two changes bring every bias inside 45 ns. The follower now runs at 228 uA on four times the devices, and its
replica at 114 uA, so the vlo_cm level is unchanged and the follower's output resistance is a quarter. In
lo_buffer, a 16 um lv pMOS switch across each gate resistor ties the gate to vlo_cm after a release. Its gate
(preb) is held at ground in power-down and charges to vlo_cm through a 18 um rhigh into 0.6 pF, so the switches
open about 20 ns after vlo_cm rises, past the fall of the stage 2 outputs. The switch wells sit on vlo_cm, so no
vddo-level gate is needed. In operation preb equals vlo_cm and the switch sees at most the LO amplitude as
source-gate voltage. L is 0.2 um to keep it off there; at 0.13 um the held-LO operating point of the mixing_cell
bench did not converge at tt.

| Bias | tt (ns) | ss_cold (ns) | ss_hot (ns) | ff_hot (ns) |
|---|---:|---:|---:|---:|
| vbsrc | 20.9 | 19.9 | 26.2 | 25.3 |
| vbbleed | 15.8 | 21.2 | 26.1 | 10.7 |
| vblo | 2.3 | 2.6 | 2.8 | 2.1 |
| vbtail | 12.7 | 13.1 | 15.1 | 12.1 |
| vlo_cm | 18.1 | 23.7 | 33.6 | 19.2 |
| vcas | 17.5 | 22.8 | 27.4 | 15.3 |
| quad gates | 26.4 | 33.6 | 40.3 | 23.2 |

These are the 6 % settling times after the release in `signoff sim` of the master_bias bench on the schematic
(`--schematic`, all four corners). At ss_hot preb is still about 0.3 V under vlo_cm 100 ns after the release, so
the switches are not fully open there yet. The tone and wakeup benches have not been run with the switches, so
their effect on the first codes of a burst is not known. The extra follower and replica current costs 0.17 to
0.22 mA from vddo. Power-down current at ff_hot is 13.0 uA (power_down bench, schematic, with the switches at
0.13 um). lo_tail_headroom is unchanged at 0.146 V at ss_hot and lo_amplitude at ff_hot is 0.303 V.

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

With the narrower switches and bleeds of commit a3c8b9c, the sign-off run of commit 8f33134 reads 54.6 to 55.2 fF
over the corners. The same bench on the schematic without wire loads now reads 42.5 fF at tt, under the budget,
and the layout adds 12.6 fF, of which 10.9 fF (csa) and 11.8 fF (csb) of cell 0 is Magic's wiring and strip
capacitance. The devices now leave 2.5 fF for the layout, less than the 3.0 fF that routing alone puts on csa of
the weight-1 cell, so the row stays open until the coupling inside the cell shrinks as well.

For the third attempt, Ccs of csa in cell 0 at tt (array_ccs, half a) was split by its source on commit c7bc1fe.
A zero-volt source between csa and each device on it gives that device's share of the admittance, and the
capacitors of Magic's netlist on csa, summed by the net at their other end, give the wiring:

| Share of Ccs at tt | Schematic (fF) | Extracted (fF) |
|---|---:|---:|
| switch drain (Mswa) | 15.95 | 17.00 |
| on quad source (Mqap) | 10.45 | 9.40 |
| off quad source (Mqan) | 7.48 | 7.56 |
| bleed drain (Mbla) | 8.63 | 9.38 |
| wiring to src0 | | 2.53 |
| wiring to xp and xn | | 1.98 each |
| wiring to vss | | 1.46 |
| wiring to vbbleed | | 1.31 |
| wiring to csb, sp0, lop, lon | | 0.63, 0.39, 0.35, 0.29 |
| total | 42.51 | 54.25 |

The bleed was the largest share outside the signal path, so its unit went from 1.75u/1.4u to 0.875u/0.7u (same
W/L, a quarter of the gate area) in the four schematics, the layout table and the bleed loads of the block
benches. The sign-off run of `signoff/mixing_array.toml` on that tree (not committed) passed DRC, LVS and the
planted fault, and read 49.7 fF at tt, 49.7 fF at ss_cold, 49.0 fF at ss_hot and 49.6 fF at ff_hot (extracted).
vbbleed coupling fell from 1.31 to 0.78 fF. The mixing_cell bench at the four corners met ccs_budget (39.0 to
40.0 fF) and vcas_margin (0.029 V at ff_hot), but the bleed current fell by 23 % at tt, 33 % at ss_cold, 23 % at
ss_hot and 14 % at ff_hot, because the 0.7 um bleed no longer shares the threshold of the 2 um reference in
master_bias. A lower bleed lets the quad drains of the off half rise (6 mV at ff_hot on that bench), against rows
that the cell bench does not hold (quad_drain at 1.281 V against 1.32 V), so the change was not kept. Moving the lop
jumper of Mqbp from 2.8 to 4.8 um right of the cell centre took only 0.13 fF off csb and was not kept either.

Even with the smaller bleed, the row misses by 4.7 fF. The switch and quad shares (34 fF extracted) sit in the
signal path, and a narrower switch needs more gate swing, which switch_source_dip can't give. The next step is a
bleed of the same current at a shorter length, sized against the reference over the corners (about 1.1u/0.7u at tt,
more at ss_cold), or a unit near 1.25u/1.0u with a smaller gain, together with a check of the whole-circuit quad
drain rows.

## Gate dummies wider than the narrowed switches

With the switches narrowed to 2 um fingers on commit a3c8b9c, the gate dummies of the binary cells kept their
2.5 um fingers (10/0.13 um on weight 4, 15/0.13 um on weight 2, 17.5/0.13 um on weight 1), and the layout script
stopped, because it required a dummy to share its switch's finger width. The switch row now takes its height from
the widest finger of either device, and both are placed with their tops aligned, so that one metal1 bar still meets
the gate contacts of both. The dummies then no longer gave the binary cells the dp load of a weight-8 cell
(18 um of gate on weight 4, 19 um on weight 2 and 19.5 um on weight 1, against 16 um).

On commit b30c96e the dummies take the switch's 2 um finger and make up the 16 um of the weight-8 switch on each
side: 8/0.13 um (4 fingers) on weight 4, 12/0.13 um (6) on weight 2 and 14/0.13 um (7) on weight 1. The block
loses 0.5 um of height with the shorter switch row, and Ccs of the weight-8 cells is unchanged (54.6 to 55.2 fF
over the corners, extracted). The switch_binary pairs of benches/lo_divider.sp
carry the same dummies, 16 um of gate per side on the weight-1 retimer.

## Magic's scale on the 1.75 um bleed finger

The first build with the 1.75/1.4 um bleed unit failed LVS with vbbleed shorted to vss. Magic writes a generated
cell at 10 nm units and leaves out the `magscale 1 2` line when every coordinate lies on that grid, which the
1.75 um finger does. The script read every cell at 5 nm units, so it took the bleed devices at half their size and
drew the gate bars and tie-downs in the wrong place. The unit is now read from each cell's own file.

## Controller clock edges counted twice

With pd rising after time zero, the hold acted in the wakeup run at tt but ended two clock edges early: the first
code after the release left the controller 14 edges after the synchroniser instead of 16. A copy of the RTL that
printed its count at every clock edge showed single edges taken twice, 10 ps apart, both after the release and in
run. The input bridge had two thresholds (0.4 and 0.6 vdd) and passed an unknown state while an edge lay between
them, and Icarus takes 0 to x and x to 1 as two rising edges. It happened only where a time step fell inside the
band. The bridge now has one threshold at vdd/2, and the same run counts every edge once.

## Shorter lead-in

Two samples in reset and three in run cover the pipeline from the code pins to the switches: the first switch
transition comes 3.9 samples after the start, and lo8 starts at 3.1 samples. The first cut's 18-sample lead-in came
down to 8 samples in an earlier run (-9.3631 dBm, -53.589 dBc and an LO line of -52.421 dBc against -9.3631 dBm,
-53.590 dBc and -52.434 dBc on the first cut's circuit, commit f2e8b42), and then to 5 samples, with the figures in
"Step limit of the tone and feedthrough runs".

## Power-down current after entering from run

A power_down testbench that raised pd from run at 8 ns and averaged both rails from 25 ns read 72.6 uA at ff_hot
with the extracted array and 73.9 uA with the schematic array (commit 619a295), where the testbench that starts in
power-down reads 4.61 uA. Of the 72.6 uA, 66.5 uA came from vdd. Which node still moved was not traced, but an
average that starts 17 ns after pd rises is not of a settled state, since the bias nodes and AC couplers discharge
through clamps over tens of ns. The testbench starts in power-down again, and reads 4.61 uA at ff_hot on the schematic. The wakeup testbench keeps the entry from run, because there
the sequence itself is under test.

## Run time with the extracted array

Magic extracts every finger as a transistor of its own, so its netlist of mixing_array holds 924 transistors
(852 fingers and 72 shorted dummies) and 535 capacitors, where the flattened schematic has 116 devices. The
power_down testbench at ff_hot took 427 s of ngspice analysis time with it and 148 s with the schematic array, on
the same machine within the hour, beside other runs. The whole-circuit runs hold most of the CPU budget, so a
factor of about 2.9 there does not fit in it.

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
slack was 135 ps at ff_hot and 155 ps at the crossing above, with 43 ps left with fast transistors at 85 C against
wcs resistors and capacitors.

With master_bias in the testbench, the faster converter to CMOS (see the note on CMOS ck2 below) moved every latch
output earlier against the CML ck2, and the two polarities now differ by 7 ps at ff_hot and 22 ps at ss_hot. The
latch outputs change 37 ps after the previous capturing edge at ff_hot and 634 ps after it at ss_hot, where
the retimer's setup slack is 116 ps. The CMOS path from the master latch through the converter, the divide-by-4
and the latch is about 600 ps slower at ss_hot than at ff_hot, and the 820 ps ck2 cycle less the two 100 ps
limits and the retimer master's delay leaves about 560 ps for it. Capacitance on the converter output delays the
CMOS path by nearly the same time at every corner. With 37 fF, and the latch's clock and output inverters back to
twice their size, the hold slack at ff_hot_wcs rose from 9 to 165 ps, but at ss_hot lo8 no longer fell. With 24 fF
it was 72 ps at ff_hot_wcs and the setup slack at ss_hot fell to 1 ps. The converter is therefore left without a
load. retimer_slack was met later by a slow inverter pair ahead of the lo8 buffer (section Divide-by-4 under
mismatch at ss_hot).

| Corner | retimer_setup_ps | retimer_hold_ps |
|---|---:|---:|
| tt | 326.2 | 164.8 |
| ss_cold | 233.6 | 514.3 |
| ss_hot | 116.0 | 633.9 |
| ff_hot | 334.7 | 36.9 |
| ss_cold_high | 318.2 | 105.5 |
| ff_hot_low | 340.2 | 196.1 |
| ss_cold_bcs | 201.9 | 554.0 |
| ss_hot_bcs | 366.8 | 69.3 |
| ff_hot_wcs | 315.6 | 8.9 |

The figures come from `signoff sim` of lo_divider at commit f8ce46f on the schematic, the crossings from
signoff/long/voutmixdac_long.toml. The two capacitor trials were runs of the testbench of commit 352a29a with the
netlist edited. A retimer clocked from the CMOS ck2 path, or a latch output stage whose delay follows the CML clock, would
take the spread out of the window.

## Run sampled on the same ck2 edge in both cases

In the first lo_divider bench, the early and late run edges of one divide-by-2 state started lo8 at the same
time: the late run arrived within the synchroniser's aperture, which the TSPC flop resolves after the clock edge.
The bench now places the early run half-way between two sampling edges at tt, with clk two LO periods later in
the second state, so that each state gives two lo8 starts exactly one ck2 cycle apart.

## Block bench run time

With gear integration and a 10 ps step limit the lo_divider bench took 71 to 106 s of ngspice time per corner.
It now runs trap with a 30 ps step limit and a 0.1 pC charge tolerance, and of the retimers of cells 1 to 8, which
hold their data, it keeps only the clock devices as the load on ck2p and ck2n. A 20 ps limit moves the switch
crossings by 0.2 ps. Against the bench with all ten retimers the slacks move by up to 6 ps (retimer setup at ss_hot
118.9 against 116.0 ps). One start case takes 7.5 s on a quiet machine. The four cases took 58 to 68 s per corner
in the signoff sim runs of commit f8ce46f (schematic), with two of them and four to six other simulations sharing
the machine.

## Switch pair crossing

The common source of a switch pair (src0 for weight 8) falls during a data transition while both switches carry
less than the source current. The lo_divider testbench prints that fall as switch_source_dip_v, which is the mean
of src0 over the ck2 cycle before the latch output changes, less its lowest point from that change to 0.2 ns after
the switch crossing. The row switch_source_dip allows 0.05 V.

The bench first took its reference level 0.15 to 0.45 ns before the crossing. That window lies inside an early
movement of the gates, which is seen at every corner. When the retimer's master takes the new data, the slave's
data pair draws charge from the high switch gate into its tail node, and the gate sags by about 0.1 V at tt and
ff_hot. At ss_hot_bcs the gates move in a step half a ck2 cycle early (see the note on the retimer hold with low
resistors). Measured from the settled level, the fall is larger at every corner.

| Corner | Level 0.15 to 0.45 ns before (V) | Settled level (V) |
|---|---:|---:|
| tt | 0.122 | 0.176 |
| ss_cold | 0.123 | 0.133 |
| ss_hot | 0.112 | 0.116 |
| ff_hot | 0.103 | 0.161 |
| ss_cold_high | 0.171 | 0.209 |
| ff_hot_low | 0.064 | 0.131 |
| ss_cold_bcs | 0.111 | 0.118 |
| ss_hot_bcs | 0.025 | 0.098 |
| ff_hot_wcs | 0.127 | 0.180 |

The settled-level figures come from `signoff sim` of lo_divider on commit fa40428 (schematic), the crossings from
signoff/long/voutmixdac_long.toml. The circuit is that of commit a401afa, whose runs gave the first column at the
four corners. The crossings in that column are those of the crossed-corner table.

The slave is a CML latch with rppd loads, and its tail current changes little through the handover, so the common
mode of q and qb stays near vdd less half the swing. The gates cross 0.21 to 0.28 V under their top (0.78 V under
1.00 V at ss_cold, 0.87 V under 1.12 V at tt). Near the crossing both switches conduct and src0 settles where they
share the current. It falls by about the depth of the crossing under the top, less the difference between the
gate-source voltages at the full and at half the current (about 0.1 V at ss_cold). A sharper ck2 shortens the
handover but moves the crossing toward the midpoint, since the dip in the sum of the two tail currents at the ck2
crossing is what lifts it now. In hand runs of start case 00 on the netlists of those runs, edited, a ck2 buffer
at twice the current with half the load resistance gave 0.136 V at ss_cold and 0.168 V at ff_hot, and an ideal
sharp clock at the slave's tails gave 0.198 V at tt.

Three changes were tried, and none is kept.

| Change | tt (V) | ss_cold (V) | ss_hot (V) | ff_hot (V) |
|---|---:|---:|---:|---:|
| none (8.5 um slave loads) | 0.176 | 0.133 | 0.116 | 0.161 |
| 6 um slave loads | 0.105 | 0.089 | 0.074 | 0.080 |
| hold tail on a phase-led clock, 7 um slave loads | 0.102 | 0.094 | 0.081 | 0.074 |

A cross-coupled pMOS pair on the slave outputs (2 um and 4 um, single ss_cold and ff_hot runs of the netlist,
earlier measure) shortened the transition to about 150 ps but left the crossing at 0.78 V at ss_cold, and at ff_hot
it gave 0.96 V with a 0.13 V fall.

Shorter slave loads (6 um instead of 8.5 um) lower the swing at the switch gates, so the same midpoint crossing
lies nearer the top. The swing became 0.57, 0.51, 0.48 and 0.60 V at tt, ss_cold, ss_hot and ff_hot, and the
crossing 0.97, 0.87, 0.87 and 1.07 V. At its worst point in the ck2 cycle the off switch carried 0.09, 0.01, 0.12
and 0.41 % of the on switch's current, against 0.00 % with the 8.5 um loads (hand runs of start case 00 with the
device currents saved). The transition came 21 to 27 ps earlier, and every other row was met at the four corners.
retimer_slack read 168.2, 235.0, 117.8 and 36.62 ps against 168.7, 233.6, 115.9 and 36.66 ps, since the ck2 edges
moved by 0.4 ps under the changed slave. At ss_hot_bcs, however, the transition came 57 to 81 ps earlier, 213 ps
after the launching LO crossing, and switch_delay_window and retimed_switch_margin fell from 80 ps to 8.5 and 7.9 ps.
There the gates have already moved part of the way in the early step, which is a larger part of a smaller swing.
The figures come from `signoff sim` of lo_divider on commit 1219433 (schematic), the crossings from
signoff/long/voutmixdac_long.toml, where the fall was 0.115, 0.082, 0.076, 0.073 and 0.091 V at ss_cold_high,
ff_hot_low, ss_cold_bcs, ss_hot_bcs and ff_hot_wcs.

The third change gives the slave's hold tail a clock that leads ckp. Its gate takes ckp through 40 fF and ckn
through 16 kohm of rppd, a lattice that keeps the clock's amplitude and by calculation leads it by about 20
degrees. The hold pair then lets go before the data pair takes the current at the switching edge, and it holds
earlier at the other edge, where the master opens. With the lattice on the two full retimers of the bench only
(hand runs, ideal resistor and capacitor), the crossing at ss_cold rose from 0.78 to 0.83 V with the 8.5 um loads,
and with 7 um loads the fall was 0.097, 0.087, 0.076 and 0.074 V with at most 0.25 % in the off switch, hardly
better than the 6 um loads alone. With a lattice in every retimer (the bench's eight clock-only retimers carry
theirs too), the ten 16 kohm resistors between ck2p and ck2n cut the ck2 amplitude at tt from 0.39 to 0.24 V
(differential peak) and moved its edges 30 ps earlier. retimer_slack fell to 68.9 ps at ss_hot and 195.6 ps at
ss_cold, and at ff_hot the transition came 9 ps from the edge of its window (`signoff sim` of lo_divider on commit
7107691, schematic).

Every change tried moves along one line, on which the crossing comes nearer the top only as the low level of the
switch gates comes nearer the source. 4.5 um loads, for example, gave 0.044 V at ss_hot and 0.034 V at ff_hot, but
the off switch then carried up to 1.8 and 5.3 % of the current (hand runs). The row needs the gates to cross
within about 0.15 V of their top while the swing stays at 0.5 V or more. That takes a dead time at the slave's
switching edge alone, which the near-sine ck2 does not give. The candidates are a lattice like the one above fed
from a ck2 buffer with about twice its current, or a separate hold clock from lo_divider. A smaller swing also
needs the early step at ss_hot_bcs removed first (crossed_retimer_slack in `signoff/pending`).

The dip also kicked vbsrc through the sources' gate-drain capacitance, and that kick made most of the circuit's
own third-order product on large code steps. Decoupling on vbsrc now absorbs it (section Large code steps), and the
retimer is unchanged, so the dip is too: 0.176, 0.134, 0.116 and 0.161 V at tt, ss_cold, ss_hot and ff_hot
(`signoff sim` of lo_divider on commit df9a032, schematic). On two trees between, whose master_bias differed only
in the wake-up boost, which is idle in this testbench, it read 0.189 V at tt and 0.183 V at ff_hot, with the gates
crossing 25 and 33 mV lower and retimer_slack at tt 3.5 ps lower. The testbench's figures therefore also depend on
the operating point that its solver finds, by up to about 20 mV here.

## Large code steps

Large code steps raised the circuit's own third-order product (the run's spectrum less that of the ideal 6-bit
mixing DAC on the same codes, `measure/own.py`) to -50.5 dBc on the high tone. The figures below come from copies
of the tone testbench with more probes and the tone or the high tone's code record, on commit 8b1ba16 with the
extracted array. Each is the product at fLO + 3 fin and at its image fLO + fs - 3 fin, in dBc.

| Corner | tone, fLO + 3 fin | tone, image | high tone, fLO + 3 fin | high tone, image |
|---|---:|---:|---:|---:|
| tt | -64.8 | -59.7 | -62.0 | -53.4 |
| ss_cold | -58.3 | -54.4 | -54.5 | -50.5 |
| ss_hot | -60.7 | -55.3 | -56.5 | -50.5 |
| ff_hot | -83.7 | -65.9 | -74.8 | -59.1 |

Two mechanisms make most of it. They were told apart by the run's error against the fitted ideal, demodulated
with the LO at the quad gates and averaged over each LO period, and by holding one node at a time with an ideal
capacitor in the copies. The first sits in the LO periods around each transition and grows with the number of
cells that switch, the second sits in every LO period and follows the binary bits.

### Source gate kicked by the switch pairs

While a switch pair changes state its common source falls (switch_source_dip, 0.12 to 0.18 V), and with it the
drain of its source. The source units sit near the edge of saturation (0.38 V at tt, 0.25 V at ss_hot), where the
gate-drain capacitance of a 20/2 um unit rises steeply: 11 fF at 0.45 V, 35 fF at 0.25 V and 81 fF at 0.2 V at
tt, and 72 fF at 0.25 V and 148 fF at 0.15 V at ss_hot. The falling drains pull charge from the shared gate bus,
so vbsrc falls in a pulse that follows the dip and the current of every cell falls with it. The error is then the
number of switching cells times each cell's own current and data, a third-order product. The pulse per switching
weight-8 cell, from vbsrc regressed on that number point by point over the record:

| Corner | peak | width at half the peak | peak after the crossing |
|---|---:|---:|---:|
| tt | -1.6 to -1.7 mV | 160 ps | 45 ps |
| ss_cold | -2.8 mV | 200 ps | 60 ps |
| ss_hot | -3.1 to -3.4 mV | 240 ps | 55 ps |
| ff_hot | -0.8 mV | 150 ps | 30 ps |

After the pulse vbsrc rises 0.02 to 0.05 mV above its level per switching cell, and the diode takes that back
with a time constant of about 9 ns. An ideal 2 nF on vbsrc took the pulse to 0.015 mV and moved the high tone's
own product at tt from -62.0 and -53.4 dBc to -67.0 and -59.3 dBc, and at ss_hot from -56.5 and -50.5 dBc to
-68.1 and -57.4 dBc. The same on vbbleed changed nothing (-67.1 and -59.3 dBc at tt), nor did outputs held by
1 uF to vddo (-59.5 dBc at the image).

vbsrc now carries 97 pF of lv nMOS gate in master_bias (40u/1u, 8 fingers, m = 220, 8,800 um²). The short length
lets the channel follow a 200 ps pulse. When master_bias is drawn it belongs beside the array's vbsrc trunks,
because the extraction has no wire resistance and a distant capacitor would do less than it does here. The pulse
is now 0.29 mV per switching weight-8 cell at tt and 0.60 mV at ss_hot (high tone, copy of the extracted array
with the widened units applied, and the new master_bias).

With 130 pF on the bus the mirror's 381 uA would have taken about 150 ns to wake vbsrc. A boost leg therefore
charges it after each pd release. A copy of the pbias leg drives twelve times the bus current into 36 source
units, whose gate and drain join vbsrc through a 160 um switch while boost = nor(pdi, tmr) is high, tmr charging
through rhigh into 0.6 pF. Its diode runs at the density of the bus's own diode, so the bus hardly moves when the
switch opens: 0.5 % at tt, ss_cold and ss_hot and 4 % at ff_hot, where the boost is shortest. The boost stays on
for 29, 48, 37 and 18 ns after the release at tt, ss_cold, ss_hot and ff_hot and draws about 4.6 mA from vdd
meanwhile. When the leg is cut it kicks vblo by at most 2.8 % (ff_hot). The first leg ran at four times the
pbias current and kicked iref, and vblo with it, by 5 to 7 %. With the boost's pmos at l = 0.13 um the power_down
testbench read 15.30 uA at ff_hot, from their leakage, and at l = 0.26 um it reads 14.62 uA (14.33 uA before).

| Bias settling (master_bias, commit df9a032) | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|
| vbsrc, before | 20.9 ns | 19.9 ns | 26.2 ns | 25.3 ns |
| vbsrc, now | 14.3 ns | 18.9 ns | 22.0 ns | 14.2 ns |
| settle_ns, the slowest bias | 26.2 ns | 33.6 ns | 40.2 ns | 23.8 ns |

At the crossings of `make crossed` the slowest bias settles in 26.1 to 39.9 ns (ss_hot_bcs), and vbsrc in 12.9 to
27.1 ns (`signoff sim` of master_bias in signoff/long/voutmixdac_long.toml, commit df9a032).

With the new master_bias the mixing_cell testbench lost its operating point at tt with the sparse solver, whichever
of the decoupling or the boost was left out, while the other corners converged. It now runs KLU, as lo_buffer
does, and gives vcas_margin 0.0740 V and ccs_ff 43.40 fF at tt, as before.

### Binary cells short at the LO

The error in the middle of each sample, LO periods 2 to 5 after the transition, regressed on the thermometer
count and the three binary bits, shows each binary cell short by 0.03 to 0.045 LSB at every corner (0.040, 0.036
and 0.045 LSB for weights 1, 2 and 4 at tt with vbsrc held, 0.039, 0.035 and 0.037 LSB at ss_hot, 0.043, 0.032
and 0.038 LSB at ff_hot). It is lost in the conversion and not in the current. With ammeters on the cascodes of
cells 0 and 9 in a copy of the extracted array, both cells carry the same DC current per LSB within 0.1 %, but the
fundamental at fLO per LSB is 151.5 uA in the weight-8 cell and 147.1 uA in the weight-1 cell (tt). An ideal DAC
with these weights reads -61.6 dBc at the high tone's image line, because an error held for the whole sample puts
14 dB more there than at fLO + 3 fin. The schematic array shows the loss too, smaller (0.034, 0.015 and
0.024 LSB), and a static test of each cell with ideal switch drive gives 0.015, 0.011 and 0.015 LSB on the extracted
array. Each capacitance of a cell that does not scale with its weight (the template's wiring, the src track
across the array, single-finger devices) costs a small cell more of its charge at every LO edge. Extra capacitance
on src raises a cell's conversion instead: 300, 120 and 18 fF on the src nodes of the weight-8, 4 and 2 cells
widened the binary deficit (0.068 LSB at weight 1).

The binary units are now wider: 20.28 um for weight 4, 20.48 um for weight 2 and 21.26 um for weight 1, against
20 um. A binary cell's fundamental grows by only about 55 % of the current added to it, so the widths come from two
runs at tt and ff_hot, without and with 1, 2 and 4 % more width, and from the slope between them. With them the
deficits for weights 1, 2 and 4 are -0.002, 0.002 and 0.003 LSB at tt and 0.006, 0.007 and 0.006 LSB at ss_hot
(copy of the extracted array with the widths applied, and the new master_bias). The array is 246.0 x 163.5 um, DRC and LVS clean, and its Ccs
is unchanged (`signoff run signoff/mixing_array.toml` on commit 14c28ab).

The model takes each weight's current from its block testbench and has no such loss, so it now sees the binary
cells 1.4, 2.4 and 6.3 % heavy. imd3_model reads -65.8, -66.1, -66.1 and -65.4 dBc at tt, ss_cold, ss_hot and
ff_hot (`signoff sim` of model on commit df9a032), against -68.1, -68.7, -68.2 and -67.3 dBc before, and
model_agreement -0.11, -0.15, -0.13 and -0.15 dB (`signoff sim` of agreement, same commit). The model needs the
loss as a term of its own: before the widening the binary cells converted 0.96 (weight 1), 0.98 (weight 2) and
0.99 (weight 4) of the weight-8 cell's fundamental per LSB.

### Crossing skew

ck2 crosses 0.2 to 0.4 ps later per switching weight-8 cell, so every cell's transition moves with the code step,
and the binary cells cross 1.6 to 2.1 ps after the thermometer cells. A model of the shift alone (a delay of
0.33 ps per switching cell on each code step) gives -78 dBc on the tone and -70 dBc on the high tone. It is left
as it is.

### Attempts

High tone, own product at fLO + 3 fin and at the image, dBc. The first three rows are copies of the extracted array
with the change in the netlist and ideal elements, on commit 8b1ba16; the last is the design as committed.

| Change | tt | ss_hot | Kept |
|---|---|---|---|
| none | -62.0 / -53.4 | -56.5 / -50.5 | |
| an ideal resistor from the bus to each cell's source gates, 2 kohm times 8 over the weight (about 5 ns) | -66.0 / -55.4 | not run | no |
| the same with 20 pF on the bus | -64.9 / -56.3 | not run | no |
| 97 pF and the boost on vbsrc, binary units wider | -70.2 / -74.8 | -69.1 / -64.3 | yes |

The resistors keep each cell's kick on its own gates, but there it is eight times the bus pulse, and the part that
leaks through the resistor returns over 5 ns, cell by cell and not in proportion to weight, because the binary
cells' dips are 10 to 20 mV shallower.

With the design as committed, own product at fLO + 3 fin and at the image in dBc, and the tone's rows (tone
testbench and a copy of it with the high tone's code record, commit df9a032, extracted array):

| Corner | tone | high tone | sb1 | sb3 | LO line | switch margin |
|---|---|---|---:|---:|---:|---:|
| tt | -72.6 / -65.0 | -70.2 / -74.8 | -8.90 dBm | -53.81 dBc | -47.09 dBc | 94.5 ps |
| ss_cold | -72.4 / -67.0 | -68.9 / -70.3 | -9.95 dBm | -54.32 dBc | -46.73 dBc | 66.6 ps |
| ss_hot | -69.5 / -69.0 | -69.1 / -64.3 | -10.26 dBm | -54.11 dBc | -46.67 dBc | 61.8 ps |
| ff_hot | -76.6 / -67.5 | -73.7 / -66.6 | -8.24 dBm | -53.88 dBc | -47.96 dBc | 81.9 ps |

The largest left is the high tone's image at ss_hot, where the pulse on vbsrc is still 0.6 mV per switching cell.
The tone's sb3 at ss_cold now reads -54.3 dBc, near the ideal quantizer's, where the own product had cancelled
part of it (-60.4 dBc before on the same tree). active_power at tt is 55.39 mW (55.33 mW before).

## Latch output dip while lo8 is high

At ff_hot one latch output dips by about 0.5 V while lo8 is high and the master follows new data. The slave's
evaluation node, left low by the previous capture, shares its charge with the held output node when the master
turns the series device on. The retimer's master sees at least 0.8 V of differential input through the dip, so no
capture is lost, but the latch should precharge that node or hold it with the clock.

## CMOS ck2 with slow transistors and low resistors

With slow transistors at -20 C, vdd 1.08 V and bcs resistors and capacitors, lo8 never started in the lo_divider
bench. With master_bias in the bench the same failure appeared at ss_hot. The converter's pMOS mirror (2 um) needed
about 0.75 V at 1.08 V, which left the 4 um pair about 0.1 V between drain and source, so cv_o reached only 0.2 to 0.63 V and
ck2 never fell below 0.52 V. At ss_cold with bcs resistors the divide-by-2 also fell from its preset state into
balance and needed 2 ns to start, because its hold pair no longer regenerated on the lower load resistance.

The converter now has an 8 um pair and a 4 um to 6 um mirror, and its inverter is balanced (3 um pMOS, 1.5 um nMOS).
cv_o swings 0.2 to 1.0 V at ss_hot. The mirror gives 1.5 times its input, so a balanced or stalled divider leaves
ck2 low, as power-down does. The divide-by-2 loads are 9 um long (from 7 um), which raises the swing by 28 % and lets
the divider start from its preset state at every corner. lo8 now starts 3.7 to 4.1 ck2 cycles after run at all nine
corners (lo8_ok and preset_ok are 1, signoff sim runs of commit f8ce46f, schematic). The faster converter moved the
latch outputs earlier against the CML ck2, which is the cause of the hold misses in the note on the retimer hold.

The testbench starts the synchroniser and the divide-by-4 in the state that power-down leaves them in. With ck2
high at the operating point their dynamic nodes floated, and at ss_cold with bcs resistors lo8 sat high before run.

## Biases of the lo_divider testbench

The lo_divider bench fed lo_buffer's tail from a 4u/0.5u diode at 200 uA, the density of a vblo unit. lo_buffer
now takes vbtail on a 16u/0.5u unit, so the bench ran its tails at about four times their current. The bench now
takes vbtail, vblo, vbsrc and vlo_cm from master_bias as built (iref 100 uA, pd low), and its data switches are
drawn at 16 um as in the weight-8 cell. This change is what exposed the converter failure at ss_hot described above.

## Operating point of the block benches

With master_bias in the lo_buffer and mixing cell benches, gmin and source stepping failed at some corners with
the same singular matrix as in the whole circuit. These benches now carry the 1 Tohm node shunt as well.

## Power-down leakage of the LO buffer tails

The power_down bench at ff_hot read 16.1 uA (schematic, commit a3c8b9c), against 4.6 uA for the first cut and a
budget of 8 uA. The rise came from vdd: the 1.4 mm of lo_buffer tail devices leak at 85 C while their pairs' gates
sat near 0.3 V on the replica bias. lo_buffer now grounds both replica bias nodes in power-down. It has no pd pin,
so a small inverter on vlo_cm, which master_bias holds at ground in power-down, drives the two pull-downs. The
bench then reads 13.0 uA at ff_hot (schematic, commit f57eb8b).

Most of what remains is stage 1 conducting on the LO at the pins. The input couplers still pass the LO to the pair
gates, which swing 0.28 V above ground, and the 416 um of stage 1 tails leak under them: the lo_buffer bench at
ff_hot with pd high reads 15.5 uA from the buffer's supply with the LO running and 2.0 uA without it. Shunting
the pair gates in power-down would need switches well under the couplers' 160 ohm at the LO, whose drains would
load the LO input in run, so it is not done. The planted fault tests/faults/lo_tail_clamp_off.patch, which leaves
vbtail without its power-down, reads 1.14 mA in the same bench.

## Fingers merged with m

`layout/merge_fingers.py` now merges the fingers of each device of Magic's netlist, keeps every capacitor, and
the whole circuit simulates the result through the `extracted` key (doc/layout.md). On commit a58d54c the same
testbench took 164.3 s with the merged netlist, 439.0 s with Magic's and 184.5 s with the schematic array, and
the merged and Magic's netlists gave the same 72.607 uA. The extracted array now costs about as much as the
schematic one, so the whole-circuit runs need no more of the budget than they did on the schematic.

The schematic gives each device its fingers with `ng`, but the merged netlist uses `m`. With the kit's PSP models a
device with `ng` fingers is not the same as that many separate fingers: on a weight-8 quad device (8 x 1.4/0.13 um)
the drain capacitance at 1 GHz read 6.27 fF with `ng=8` against 8.27 fF for Magic's eight fingers, and 51.50 fF
against 49.23 fF on a cascode (12 x 10/0.45 um). With `m` the merged device gave exactly the fingers' figures, and the
array_ccs testbench at tt reads 65.3874 fF on both the merged netlist and Magic's. netgen counts `m` as a
multiplier, and the merged netlist matches the schematic.

The merge drops the dummy units of the source array ring, whose four terminals are all on vss, because such a
device carries no current and LVS drops it too.

## Step limit of the tone and feedthrough runs

Once the retimer held the capture slack (lo_divider bench, 700 to 840 ps against 150 ps at the four corners), the
step limit of the tone run went from 5 ps to 10 ps. At tt on the schematic with the retimers in place, the tone
gave -9.0652 dBm, -53.637 dBc and an LO line of -83.3 dBc at 10 ps, against -9.0801 dBm, -53.588 dBc and -83.9 dBc
at 5 ps, in 561 s of ngspice time against 920 s (signoff sim on the tree of commit 01b2b8c, with only the step of
benches/tone.sp changed for the second run). A 20 ps limit moved sb1 by 0.14 dB and sb3 by 1.7 dB, and was refused.

At 10 ps most steps were still set by the LO sources, not by the limit. A pulse source puts a breakpoint at each of
its four corners in every LO period, and ngspice shortens the steps that follow a breakpoint, so the tone averaged
one point per 6.8 ps. The testbench LO is now the same 40 ps trapezoid written as a function of time, which sets no
breakpoints. With it the benches' lead-in went to 5 samples and the step limit to 15 ps. The tone at tt, each run by
`signoff sim` on the tree of commit a401afa with the extracted array and six to eight other runs on the machine:

| Run | sb1 (dBm) | sb3 (dBc) | LO line (dBc) | ngspice time (s) |
|---|---:|---:|---:|---:|
| reference: 18-sample lead-in, 5 ps, pulse LO (`make reference`) | -8.9724 | -54.480 | -47.523 | 1734 |
| 8-sample lead-in, 10 ps, pulse LO (sign-off run of commit b2bd779) | -8.956 | -54.50 | -47.57 | 810 |
| 5-sample lead-in, 10 ps, pulse LO | -8.9560 | -54.523 | -47.555 | 801 |
| 5-sample lead-in, 10 ps, LO as a function of time | -8.9744 | -54.511 | -47.546 | 733 |
| 5-sample lead-in, 15 ps, LO as a function of time | -8.9206 | -54.537 | -47.437 | 531 |

The last row is within 0.06 dB of the reference on sb1 and sb3 and within 0.09 dB on the LO line. The same settings
gave -44.402 dBc of LO feedthrough on mismatch sample 1 at tt, against -44.541 dBc with an 8-sample lead-in, a 10 ps
step and the pulse LO, and the wakeup bench at tt gave the same wake-up time (85.25 ns), hold LO level (-37.31 dBm
against -37.37 dBm) and quad drain peak (1.393 V) as with a 10 ps step, in 716 s against 820 s. The tone,
lo_feedthrough and wakeup benches all take the 15 ps limit, the 5-sample lead-in and the LO written as a function of
time. The reference keeps its 18 samples and 5 ps.

## lo_divider at ss_hot on the LO buffer's own tail bias

The lo_divider testbench fed lo_buffer's vbtail from the 4u/0.5u vblo diode at 203 uA, so the buffer's 16u/0.5u
tail units ran at about four times their current. With vbtail from a 16u/0.5u diode at 200 uA, the tt value of
master_bias, the bench meets every row at tt, ss_cold and ff_hot, but at ss_hot lo8 never falls and no row is
measured. master_bias itself in that bench gives the same result at ss_hot and no operating point at ss_cold. The
divider needs a larger clock from the buffer, or more gain of its own, at ss_hot. Each corner takes 60 to 77 s of
ngspice time for the four start cases (`signoff sim` on the schematic, with other runs on the machine).

## Quad drains at power-down entry

In power-down vcas is clamped to vdd, so that the lv quad drains stay below vdd while the cascodes are idle. The
clamp (M55, a 20 um hv nMOS from vdd to vcas) is driven from pdi through a level shifter of its own (M29 to M32)
and an hv inverter on the shifter's fast edge (clamphb). It comes on 0.2 to 0.3 ns after pdi at tt and ff_hot, and
vcas then falls while the cell currents still flow, so the drains follow it down. The other pull-downs (vbsrc,
vbbleed, vblo and vlo_cm) and the switch at the foot of the vcas stack (M54) wait for biasoff, the AND of pdi and
the delayed pdd, which comes 0.7 to 0.8 ns after pdi at tt and ff_hot. The stack therefore sinks the generator's
143 uA until the clamp has taken over. The LO buffer tails (vbtail) still stop at once with pdi, which does not
raise the drains. After a release biasoff falls at once and the generator restarts with run after the delay. The
clamp lets go about 1 ns after pdi, 0.3 ns after run, because the shifter's pull-up on clamphb is weak.

The first cut raised the quad drains to 1.394 V at tt and 1.402 V at ff_hot about 2 ns after pdi. At pdi, run
opened the foot of the vcas stack, but the stack's pMOS source (M51) kept its current for about 4 ns, until the
1 um pull-up M50 had lifted hbias. vcas rose from 2.12 to 2.29 V at tt. The 2 um clamp came on 1.2 to 1.4 ns after
pdi, behind the delay chain and the shifter, and could not pull vcas down against M51. Meanwhile the bleed
pull-down on pdi had stopped the bleeds. The off-side drain of each cell carries only its bleed current, so it rose
to vcas less a subthreshold Vgs.

A second effect showed once the clamp was fast. vcas is a high-impedance node whose capacitance is mostly the
cascodes' Cgs, so a common-mode rise of the quad drains lifts vcas with it. With vlo_cm pulled down at once, the
quad gates' DC level fell, the common-source nodes discharged into the sources, the cell currents dipped, and every
drain rose by about 0.1 V together with vcas. The clamp's gate edge also kicks vcas up as it turns on, by more with
a wider clamp.

| Attempt | Change | tt (V) | ff_hot (V) |
|---|---|---:|---:|
| first cut | clamp (2 um) and(pdi, pdd) through the shifter, every other pull-down on pdi | 1.394 | 1.402 |
| 1 | clamp (20 um) on pdi through its own shifter and the inverter, vbsrc and vbbleed pull-downs on biasoff | 1.290 | 1.334 |
| 1a | as 1, with the vbsrc and vbbleed pull-downs left on pdi | | 1.357 |
| 2 | as 1, with the vblo, vlo_cm and vbtail pull-downs on biasoff too | 1.287 | 1.284 |
| 2a | as 2, with a 40 um clamp | | 1.298 |
| 3 | as 2, with the stack held until biasoff and the clamp shifter at 8 um and 1 um | 1.260 | 1.257 |
| 3a | as 3, with vbtail back on pdi | 1.2595 | 1.2562 |
| 3b | as 3a, with the stack switch on run | 1.274 | 1.259 |

The figures are the highest quad drain from the pd rise in release runs of the wakeup testbench cut at 25 ns, each
with the attempt's master_bias netlist in the deck that `signoff sim signoff/voutmixdac.toml wakeup` wrote at
commit 9559e2b (extracted array). Attempt 3a is built, with vbtail on pdi as before, so the LO buffer's power-down
and the planted fault tests/faults/lo_tail_clamp_off.patch are unchanged. Its stack switch first hung on biasoffb,
the NAND that drives biasoff, and the mixing_cell testbench then found no operating point at tt (commit 590b71b).
It now hangs on an inverter of its own on biasoff (stackon), which converges at all four corners as before (source
stepping at ss_hot, as with the first cut).

| Corner | quad_drain_max_v (V) | wake_ns (ns) | hold_cycles | hold_lo_dbm (dBm) |
|---|---:|---:|---:|---:|
| tt | 1.2595 | 85.246 | 16 | -37.359 |
| ss_cold | 1.1771 | 85.246 | 16 | -38.268 |
| ss_hot | 1.1170 | 85.246 | 16 | -38.644 |
| ff_hot | 1.2594 | 85.246 | 16 | -37.097 |

These come from `signoff sim signoff/voutmixdac.toml wakeup` at each corner at commit b347d54, with the extracted
array. At tt, ss_hot and ff_hot the highest drain now comes in run, before pd rises or after the release, at the
level that the tone gives. At ss_cold it comes at the entry, 5 mV above the run level. In power-down the drains
follow vcas down to about 0.5 V at tt and 0.6 V at ff_hot within 3 ns. At the ss corners the clamp has only 1.17 V
of gate drive, so the drains are still falling at the release and reach their lowest, about 0.3 V, 8 to 9 ns after
it. After a release vcas settles 0.2 to 0.5 ns later than in the table under "Bias settling after a release" (17.9,
23.2, 27.9 and 15.5 ns at tt, ss_cold, ss_hot and ff_hot), and the slowest bias is still the quad gate DC level,
40.3 ns at ss_hot. Power-down current at ff_hot is 13.153 uA, against 13.149 uA before the change (power_down bench
on commit 9559e2b). The run biases are unchanged (vcas 2.1208 V at tt), and vcas_margin is 0.074, 0.155, 0.096 and
0.028 V at tt, ss_cold, ss_hot and ff_hot. The master_bias, power_down and mixing_cell figures come from
`signoff sim` at commit b347d54 on the schematic.

## CPU budget with the retimers and the extracted array

The retimers and the extracted array made each whole-circuit run slower: the sign-off run of commit 0af7eba took
10,749 CPU-s for the whole of `.ci/run` (its own `times`), over the 10,000 CPU-s budget, with the tone at 750 to
903 s a corner and the wakeup bench at 1272 to 1394 s. Three cuts followed. The wakeup release run raises pd at
16.4 ns and releases it at 23 ns, and it ends 92 ns after the release, where the wake-up figure is 85 ns (a shorter
run is a stricter check, because the bench fails whenever its last window is not settled). The wakeup bench runs
its steady and release runs one after the other, so that it holds one core, as signoff assumes for every bench.
power_down averages from 10 to 30 ns, since it starts in power-down from a settled operating point. A 20 ps step
limit was tried on the tone at tt and refused: sb1 moved by 0.14 dB and sb3 by 1.7 dB against the 10 ps step.
After these cuts the sign-off run of commit b2bd779 took 10,202 CPU-s, still over the budget, as the run-to-run
spread is as large as the cuts; the miss stands in `signoff/pending`.

The LO written as a function of time, the 5-sample lead-in and the 15 ps step (section Step limit of the tone and
feedthrough runs) then brought the sign-off run of commit c443aac to 6748 CPU-s and 22 minutes on 8 cores
(doc/runtimes.md): 457 to 539 s for each tone corner, 521 to 737 s for each wakeup corner and about 180 s for each
mismatch sample of lo_feedthrough.
The run of commit bc1489b, which writes the LO trapezoid as one `.func` and gives the same figures to the last
digit, took 8472 CPU-s and 30 minutes (doc/runtimes.md). A 10 ns lo_feedthrough run with either form of the LO
took 58.0 s of ngspice time side by side on an otherwise idle machine, so the difference between the two sign-off
runs is the machine's load, and the margin to the budget should be read from the larger figure.

## Crossed corners

The block benches ran once at the five crossings of `signoff/long/voutmixdac_long.toml` (`make crossed` on the tree
of commit b5629b4, schematic). doc/crossed_corners.md holds the table it writes. Every block works at every
crossing. Each bench found its operating point, the LO buffer and the divider switch on every cycle, lo8 starts 3.7
to 4.1 ck2 cycles after run in all four start cases, master_bias brings every bias to its level within 39.7 ns of a
release, and clock_gate passes the clock in run and holds it low in power-down. No schematic was changed. Five rows
are missed, and each stands in `signoff/pending` under a key that starts with crossed.

A second `make crossed` on commit ac0e80a, after the divider change (section Divide-by-4 under mismatch at ss_hot)
and the vcas clamp (section Quad drains at power-down entry), gave the same five misses. lo_amplitude reads 0.263 V
at ss_hot_bcs, lo_tail_headroom 0.141 V there and vcas_margin -0.018 V at ff_hot_wcs as before. retimer_slack rose
from 9.4 to 68.9 ps at ff_hot_wcs and moved from 69.7 to 64.4 ps at ss_hot_bcs, and the common-source dip reads
0.098 to 0.209 V under its measure from the settled level. doc/crossed_corners.md holds that run's table, and the
table below is the first run's.

| Figure | ss_cold_high | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs | Limit |
|---|---:|---:|---:|---:|---:|---|
| lo_amp_v (V) | 0.368 | 0.265 | 0.282 | 0.263 | 0.322 | at least 0.3 |
| lo_tail_vds_v (V) | 0.309 | 0.178 | 0.160 | 0.141 | 0.303 | at least 0.15 |
| lo_edge_ps | 38.2 | 33.1 | 33.5 | 33.8 | 38.6 | at most 40 |
| settle_ns | 26.3 | 28.2 | 30.6 | 39.7 | 26.7 | at most 45 |
| vcas_margin_v (V) | 0.064 | 0.086 | 0.196 | 0.147 | -0.018 | at least 0 |
| ccs_ff | 43.7 | 43.7 | 43.1 | 43.8 | 44.97 | at most 45 |
| capture_slack_ps | 839 | 808 | 741 | 395 | 835 | at least 150 |
| retimer_slack_ps | 106.7 | 196.2 | 201.9 | 69.7 | 9.4 | at least 100 |
| switch_margin_ps | 62.6 | 85.2 | 85.6 | 80.0 | 58.4 | at least 30 |
| switch_source_dip_v (V) | 0.171 | 0.064 | 0.111 | 0.025 | 0.127 | at most 0.05 |

### LO amplitude

The LO buffer's outputs are square at every crossing, but the amplitude follows the rppd corner and vdd. From wcs
to bcs resistors at ss_hot the buffer's current rises by 3 % (14.2 to 14.6 mA) while its loads fall by 18 %,
because vbtail hardly follows the resistor corner. With fast transistors at 85 C the off device of the stage 2 pair
still carries 10 to 14 % of the tail current, so the outputs top out 0.064 V under vdd at ff_hot_low and 0.11 V
under it at ff_hot_wcs, and the low supply cuts the buffer's current to 16.7 mA against 19.5 mA at ff_hot. The four
locked corners hold the row (0.303 V at ff_hot), but the three crossings with bcs resistors and vdd at 1.08 V miss
it. The ss_hot and ff_hot figures here come from `signoff sim signoff/voutmixdac.toml lo_buffer lo_divider --corner
ss_hot` and `signoff sim signoff/voutmixdac.toml lo_buffer mixing_cell --corner ff_hot` on the same tree.

| Change in lo_buffer | lo_amp_v ss_hot_bcs | lo_amp_v ff_hot_low | lo_amp_v ff_hot | lo_tail_vds_v ss_hot_bcs | vcas_margin_v ff_hot |
|---|---:|---:|---:|---:|---:|
| none (62 stage 2 tail units, 52 um pair) | 0.263 | 0.265 | 0.303 | 0.141 | 0.027 |
| 70 stage 2 tail units | 0.271 | 0.270 | 0.309 | 0.125 | 0.015 |
| 64 um stage 2 pair | 0.278 | 0.272 | 0.308 | 0.163 | 0.021 |

The two trials are ngspice runs of the netlists that these runs and `make crossed` wrote, with the one line of
lo_buffer edited. Eight more tail units add only 4 % of current at ss_hot_bcs, since the replica bias holds the
pair's common mode and the tails sit in their knee, so the tail node falls instead. The wider pair gains most at
ss_hot_bcs, and it also raises the stage 2 tail to 0.166 V at ss_hot (lo_amp_v 0.319 V, lo_edge_ps 38.5), which
would meet lo_tail_headroom at that locked corner. It is not kept, because the whole-circuit benches have not run
with it.

No swing that scales with a device size can meet both rows at 85 C with fast transistors. ff_hot_low needs 0.3 V of
LO amplitude, the mixing cell already leaves saturation at ff_hot_wcs with 0.327 V of LO swing, and the amplitude
at ff_hot_wcs is 1.21 times that at ff_hot_low. The spread has to come out of the bias. A vbtail whose current
follows the rppd loads, set so that a replica of the stage 2 load drops a fixed voltage, would hold the amplitude
over the resistor corner. It belongs to master_bias, together with the vcas change below.

### vcas at ff_hot_wcs

vcas_margin_v is -0.018 V at ff_hot_wcs against 0.027 V at ff_hot. vcas is 2.031 V at both, but vlo_cm rises from
1.197 V to 1.232 V and the LO swing from 0.309 V to 0.327 V, so the cell needs 2.050 V instead of 2.004 V. The
vlo_cm replica carries a fixed current through rppd, so vlo_cm follows the resistor corner, while the vcas stack of
hv diodes does not. An rppd in the vcas stack with the same drop as the replica's, in place of an equal share of
the diode drop, would move vcas with vlo_cm over the resistor corner and keep it at its ff_hot level. At ff_hot_wcs
it would raise vcas and the quad drains by about 30 mV. The tone reads 1.261 V of quad drain at ff_hot against the
1.32 V limit, and no tone has run at the crossings. ccs_ff reaches 44.97 fF at ff_hot_wcs, within the 45 fF budget.

### Retimer hold with low resistors

At ss_hot_bcs lo8 falls 173 ps later than at ss_hot and takes 394 ps from 90 to 10 % against 243 ps. The divider's
master latch swings 0.244 V against 0.299 V on the lower rppd loads, and the CMOS ck2 from the converter peaks at
0.99 V against 1.04 V. In one ck2 pulse the divide-by-4's output stage pulls x2 down only to 0.43 to 0.48 V (0.37
to 0.43 V at ss_hot), near the threshold of the lo8 buffer, so lo8 falls in two steps and completes on the next
pulse. These figures come from start case 00 rerun with the divider's nodes saved, on the netlists of the crossed
run and of the ss_hot run above. The latch outputs then change 97 ps after a capturing ck2 edge in start case 00,
where at ss_hot they change 165 ps before the next one. The retimer master, clocked by a ck2 close to a sine, is
still partly open at that time. In every start case the weight-8 switch gates fall from 0.59 V to 0.31 V and stay
there for the half cycle before the full transition, so the pair carries part of its new code one LO period early.
The bench's switch_source_dip_v of 0.025 V at ss_hot_bcs took its reference level inside that step, and measured
from before it, src0 falls by 0.10 V (0.271 to 0.172 V). The bench now takes the settled level (0.098 V). At ff_hot_wcs the latch outputs change 9 to 21 ps after
the edge, but the faster master holds, and the switch gates dip by about 0.09 V and recover.

Doubling the width of x2's pull-down pair (0.7 um to 1.4 um, all four start cases, netlists of the crossed run with
that line edited) lets lo8 fall in one step at ss_hot_bcs, 367 ps earlier, and retimer_slack_ps reads 283 there. At
ff_hot_wcs the same change moves the latch outputs to 25 to 28 ps before the capturing edge. The master follows
them halfway and drops them, and the switch gates dip by 0.25 V, while the bench reads 317 ps, because it measures
setup from the master's output crossing and the master does not cross on that edge. The change only moves the
window, so it is not kept. Both misses have the cause given under "Retimer hold at the high supply", which leaves
the row open at ff_hot. switch_source_dip is missed at every other crossing as at the locked corners (see "Switch
pair crossing"), by most at ss_cold_high, where the pair crosses at 0.962 V and src0 falls 0.171 V.

## Data-to-LO phase sweep

The phase sweep (`make phase_sweep`, `doc/phase_sweep.md`) clocks lo_divider from a second LO path that starts
later by eighths of an LO period. Before its eight tone runs, steps 0 and 4 ran to 20 ns at tt with more nodes
saved, from a copy of the deck with tstop at 20 ns. That was the bench of commit 2a2a10f before it was committed,
with the dummy quad gates at 1.1 V drain and 0.7 V source. At step 0 the second buffer's clock to the divider (ckp, ckn) crossed within 0.1 ps of the
product buffer's cp and cn, and its gp and gn within 0.5 ps of the quad gates' LO. At step 4 lo8 moved by 204 to
205 ps and the crossings of cell 9's switch pair by 204.3 and 204.5 ps, against a delay of 204.9 ps. The same run
gave the mean levels at which the dummy quad gates now sit: 1.15 V on the quad drains, and 0.60 V and 0.85 V on
the data and bleed halves' common sources of cell 0, 0.73 V on average.

Step 0 of the sweep reads -8.953 dBm, -54.52 dBc, an LO line of -47.56 dBc and a switch margin of 94.7 ps, where
the CI tone at tt gave -8.956 dBm, -54.5 dBc, -47.57 dBc and 94.99 ps in the sign-off run of commit b2bd779, on
the same circuit. In the tone waveform of step 0, the switch pair of cell 0 crosses 105 to 107 ps after an LO
crossing at the quad gates, in the half period where gn is high. Its differential gate voltage takes about
300 ps from +0.75 V to -0.75 V, so the ends of the swing reach past both neighbouring LO crossings, while the
part in which the pair steers lies inside them. At step 2 the pair crosses 1 to 4 ps after an LO crossing, both
quad drains of cell 0 rise together at that instant (to 1.27 V and 1.21 V), and the output shows no extra step.

Over the period the LO line moves by 0.6 dB and sb1 by 0.07 dB, so the data transition no longer sets the LO
line at tt, as it did in the first cut (-41 to -69 dBc, review finding C3), and every capture on lo8 held at
every step. What sets the -47.5 dBc line is not traced here. sb3 repeats every half LO period: -56.7 dBc at
steps 1, 2, 5 and 6, and -54.2 to -54.5 dBc at the other four, within 3 dB of the ideal 6-bit level at every
step. The product keeps its phase. Step 0 gives the widest switch margin at tt, which the slow and fast corners
draw on (62.7 ps at ss_hot in the tone), and the 2.2 dB of sb3 that another phase would gain lie 12 dB inside
the third_sideband row.

## Divide-by-4 under mismatch at ss_hot

`make mismatch` on commit 02755a7 gave an LO line of -19.2 dBc on sample 8 at ss_hot, against -37.1 to -50.3 dBc
on the other seven samples there. Rerun with the divider's nodes saved, that sample showed lo8 at a fifth of ck2
instead of a quarter. The converter's mirror gives 1.5 times its input, so the CMOS ck2 is high for less than half
of its period, 37 to 42 % at the four corners and 36 % in that sample. The divide-by-4's output stage pulls x2 down
only while ck2 is high, through two 0.7 um devices in series, and x2 also drove the 6 um lo8 buffer. At ss_hot
without mismatch x2 reached 0.36 V in its shortest pulse, and in the sample it stopped at 0.5 V and fell on the next
pulse, so the divider counted five.

| Change (lo_divider bench, four corners) | x2 lowest in one pulse, ss_hot (V) | retimer_slack tt / ss_cold / ss_hot / ff_hot (ps) |
|---|---:|---|
| none | 0.36 | 168.7 / 233.6 / 115.9 / 36.7 |
| mirror 4 um to 5 um (duty 46 % at ss_hot) | 0.28 | 124.3 / 261.3 / 226.4 / 21.7 |
| 1 um output pull-downs | 0.21 | 127.5 / 291.7 / 264.1 / 10.5 |
| both | 0.10 | 101.2 / 301.1 / 284.9 / 3.5 |
| 1 um pull-downs, lo8 buffer behind a 1u/0.5u and a 2u/1u inverter | 0.02 | 180.1 / 235.5 / 207.7 / 37.4 |
| the same with the first inverter at 0.3 um length (kept) | | 246.6 / 162.0 / 113.4 / 104.2 |

Each row is one `signoff sim signoff/voutmixdac.toml lo_divider` run at the four corners on the schematic, the first
five with x2 and the CMOS ck2 also written out by a copy of the testbench, on the tree of commit c7bc1fe and the last on commit 0902239 with its change. A faster x2 moves lo8 and the latch
outputs earlier, most at the ss corners, which took the hold slack at ff_hot down while the ss corners gained. The
kept version keeps the 1.5 times mirror, widens the output pull-downs of both divide-by-4 stages to 1 um and puts
two inverters between x2 and the lo8 buffer. The first of them, 1u/0.5u at 0.3 um length, is a light load on x2, and
the pair delays lo8 by about 70 ps at ff_hot and 95 ps at ss_hot. Every lo_divider row but switch_source_dip is met
at the four corners with it, and retimer_slack is met there for the first time. At the crossings (signoff/long,
same commit) the retimer slack reads 64.4 ps at ss_hot_bcs and 68.9 ps at ff_hot_wcs, against 69.7 ps and 9.4 ps
before, and at least 140 ps at the other three.

`make mismatch` on commit 1b969b5 then gave -43.3 to -49.3 dBc of LO line at ss_hot and -45.6 to -51.7 dBc at ff_hot
over the eight seeds (doc/mismatch.md). The new devices change the order of the mismatch draws, so that run's sample 8
is not the draw that failed. The fix rests on x2 completing its fall within one ck2 pulse with margin at every
corner, not on that one seed.

## LO line of the tone on the extracted array

The tone's LO line sits near -47.5 dBc at tt with the extracted mixing_array and hardly moves with the switch
transition's phase (0.6 dB over the phase sweep), while the whole circuit with the schematic array gives -88.4 dBc
at tt, -55.4 dBc at ss_cold, -64.4 dBc at ss_hot and -78.7 dBc at ff_hot (`signoff sim signoff/voutmixdac.toml tone
--schematic` at the four corners on commit ac0e80a). The line therefore comes from the drawn array and not from the
switch timing. The extraction gives the two LO combs 55.9 fF and 52.6 fF and the two output buses 122.3 fF and
116.9 fF, and the likely path is the LO reaching the outputs through this unequal coupling, which has not been
traced further. The line meets the tone_lo_line row (-45 dBc) at every corner with 1.5 to 3 dB to spare, and equal
combs and buses in the layout are the next step to lower it.

## Operating point of the lo_buffer testbench with the vcas clamp

The first sign-off run with the vcas clamp of master_bias (commit e133d53) lost the lo_buffer testbench's operating
point at tt. Gmin stepping, source stepping and the transient fallback all failed with the default sparse solver,
while the other three corners and the crossings converged. With KLU, which the whole-circuit testbenches already
use, the bench converges at the four corners and gives the same figures as before the clamp (lo_amplitude 0.3266 V,
lo_tail_headroom 0.2368 V at tt). The transient fallback alone also converged but gave 0.3226 V and 0.197 V at tt,
a different state, so it was not used.

## Bleed sinks at a tenth of their current

The planted fault that sizes every bleed sink for a tenth of its current (tests/faults/bleed_tenth.patch) is meant
to be caught by imd3_model, and it is not. The model bench with the fault gives -67.57 dBc at tt against -67.88 dBc
without it, with the bleed at 13.3 uA instead of 133.4 uA and Ccs at 35.7 fF instead of 43.4 fF on a weight-8
cell. The transistors agree. The tone at tt with the schematic array and the fault gives sb1 -9.18 dBm, sb3
-55.39 dBc and an LO line of -86.0 dBc, against -9.03 dBm, -54.95 dBc and -88.4 dBc without it, and the same fault
on the weight-8 cells alone gives -9.18 dBm, -54.45 dBc and -92.2 dBc (`signoff sim signoff/voutmixdac.toml tone
--corner tt --schematic` in patched copies of commit dbdb8dd).

The cause is the local mixing itself. Each quad half carries either its bleed or its bleed and the cell current,
and the charge that its common-source node moves at a data transition depends on that cell's own two states and
on the fixed LO phase of the transition. Every transition of a cell therefore leaves the same pulse, which acts as
a small fixed delay of that cell, and a delay common to all weights is linear. A smaller bleed lengthens the
settling (about 150 ps instead of 20 ps on the weight-8 node) but leaves it well inside the 3.28 ns sample, so no
code-dependent error builds up. The fault stays in the configuration and stands in `signoff/pending` as a fault
that the model's row does not catch.

## Model sideband against the transistors

The first model, with the common-source nodes, the LO and the output pole but with ideal cascodes, read the short
tone's wanted sideband 0.36 dB above the whole circuit at tt (`signoff sim signoff/voutmixdac.toml agreement
--corner tt`, -8.49 against -8.85 dBm). On the full-scale tone it read 0.35, 0.27, 0.57 and 0.35 dB above the
sign-off run's figures at tt, ss_cold, ss_hot and ff_hot, so model_agreement would have failed at ss_hot. The
missing loss is the pole at each quad drain, where the sg13_hv cascode's source node is charged through the
cascode's own transconductance and carries the cell current or the bleed alone in turn at every LO edge. With this
node on each side of each cell, and the cascode's law and the node's capacitance from the cell bench, the tone's
sb1 came within 0.2 dB of the circuit at every corner.

The third sideband then read -47.8 dBc at tt and the two-tone IMD3 -56.5 dBc, against -54.4 dBc on transistors.
The small-signal pass gives the quad drain node of the weight-4, 2 and 1 cells 60.5, 34.9 and 20.9 fF, 1.4, 1.6
and 1.9 times their share of the weight-8 cell's 87.3 fF, although the cascode's own Cgs and Csb scale exactly with
weight. In the model every LO edge then leaves the binary cells 5.3 ps later than the thermometer cells, which turns
the binary part of each code into a spur. A transient of the four cells of the cell bench with a running LO (0.327
V, 35 ps edge, outputs held, tt) shows no such skew: each weight's differential output current lags the LO by 25.1,
24.9, 24.3 and 26.0 ps at its fundamental (weights 8, 4, 2 and 1), with the same amplitude per LSB within 0.7 %,
and the model with the weight-8 capacitance scaled by weight puts the binary group 1.6 ps ahead of the
thermometer cells. The excess in the small-signal reading of the smaller cells was not traced. The model scales
the weight-8 figure, and gives -68.1 dBc at tt, with the tone's sb1 0.09 to 0.19 dB below the circuit's over the
four corners.

## Burst controller through the kit's flow

`flow/run.sh FOLDER` runs the stock OpenROAD-flow-scripts on burst_controller with sg13g2_stdcell up to the
routed netlist and its SPEF (no GDS), then times the routed design in OpenSTA with one Liberty corner loaded at a
time (slow 1.08 V 125 C, fast 1.32 V -40 C), the SPEF of the flow and the 5 % derate of flow/constraint.sdc. The
`flow` command bench prints its figures, and `make controller` runs the same script into build/flow and writes
build/flow/burst_controller.spice from the routed netlist with `flow/spice_netlist.py`: the kit's transistor
netlist of each cell, VDD and VSS on the core rails, the 998 filler cells left out and counted. The power_down
testbench simulates this netlist in place of the cosimulated RTL, and every other whole-circuit testbench keeps
the cosimulation, because each deck includes one of the two definitions of the burst_controller subcircuit.

| Figure (`signoff sim signoff/voutmixdac.toml flow`) | Value |
|---|---|
| cells, clock tree and tie cell included | 87, of them 25 flip-flops |
| die | 110.2 um x 110.2 um |
| routing violations after detailed routing | 0 |
| setup slack, slow / fast | 0.154 ns / 0.549 ns |
| hold slack, slow / fast | 0.295 ns / 0.125 ns |
| CPU time of flow/run.sh | about 100 s (user and system) |

The worst setup path is an output (therm[1]), the worst hold path the synchroniser's second flop at the fast
corner. Four things had to change on the way.

The wake-up hold flop had an asynchronous set from pd and an asynchronous clear from rst_n. The kit has no such
flip-flop, so Yosys left an SR latch it could not map, and the slang front end refused the pattern. The hold is
now cleared at a clk rise while rst_n is low with pd low, which is how the controller testbench exercises it. A
reset that holds no clk rise leaves the hold set, and the controller then holds mid code for WAKE_CYCLES after it.

With pins on all four edges, one Metal3 spacing violation between the clk pin and a VDD via stack beside the
ring took detailed routing six minutes to clear (358 s of about 400 CPU-s for the whole flow). The pins now sit on
the top and bottom edges only, and detailed routing takes about 25 s.

The first routed netlist drew 20.33 uA in the power_down testbench at ff_hot (schematic array), against 13.07 uA
with the cosimulated controller, over the 20 uA limit. The testbench keeps the short tone's codes running in
power-down, and each code pin switched the flow's input buffer and the input stage of a flip-flop whose master
latch is open while the clock is stopped low. On the controller alone at ff_hot the supply read 7.9 uA with the
codes running and 1.0 uA with them still. The RTL now gates the codes with pd at the pins, the flow puts no
buffers on the ports, and the two-input cells with an inverted input (nor2b, nand2b) are not used, because their
inverter still switched with every code (3.6 uA on the controller alone). With these the controller alone read
0.72 uA with the codes running. These figures on the controller alone include clock_gate and the output buffers
sg13g2_buf_2 on the same supply.

The outputs are timed against the latches' capture. In the lo_divider testbench the data comes from an
sg13g2_dfrbp_1 on the clk pin, and the latches keep at least 0.82 ns of setup (ss_cold) and 0.61 ns of hold
(ss_hot) over every start case of the divider (`signoff sim` of lo_divider at the four corners, schematic, on
commit dc5704a). Spent down to the 150 ps of the capture_slack row, that leaves each output valid from 0.12 ns
before to 1.0 ns after the clk rise at the pins, which the SDC sets against a virtual clock at the pin, with
clock_gate (0.06 ns to 0.14 ns, measured on its schematic with sg13g2_buf_4 load) as the clock's source latency.
The routed controller takes 0.85 ns at the slow corner from the clk pin to an output (clock_gate 0.14 ns, clock
tree 0.35 ns, flip-flop 0.29 ns, inverter 0.07 ns, with the derate), where the cosimulated controller changes its
outputs 0.34 ns after clk_g and the lo_divider testbench's flip-flop 0.34 ns after the pin. The capture figures of
the whole-circuit and lo_divider testbenches are therefore up to about 0.5 ns more generous on setup than the
routed controller allows. Hold binds at all four corners there, and setup at ss_cold would come down from 0.82 ns
to about 0.3 ns, so the routed controller should leave capture_slack met, but no testbench has run it with the
latches.

In the power_down testbench at ff_hot (schematic array) the routed controller brings ipd_ua from 13.07 uA to
14.33 uA (vdd 13.80 uA, vddo 0.53 uA), 1.27 uA for the controller's cells against the 2 uA budget, and the run
takes 244 CPU-s, where the same testbench with the cosimulated controller took 83 to 116 CPU-s on the same day
and still reads 13.07 uA on this tree. At tt it reads 1.14 uA. Saved in full once, the run shows the controller's
outputs at code 32 (therm 0001111, bin 000) and run_enable low throughout, clk_g held low, and every node of the
controller within 0.1 V of a rail, except the inner nodes of series stacks, which drive no gate. A check of the
routed netlist against the RTL (a deck of the controller alone with clock_gate and output loads at tt, pd low
with a reset, a run of codes, then a pd pulse) gave the same outputs as the cosimulated RTL at every sample of the
34, apart from the sample 0.5 ns after pd rises, where the routed controller is still clearing its outputs
(0.92 ns from pd to run_enable at tt, through the synchroniser's set and the reset tree).

<<<<<<< HEAD
## Own third-order product on both tones

The tone and high_tone testbenches print the circuit's own third-order product: the run's spectrum less that of
the ideal 6-bit mixing DAC on the same codes, switched at the LO phase where sw0 and sw9 cross in the run, the
larger of the lines at fLO + 3 fin and fLO + fs - 3 fin. The rows (own_sb3_tone, own_sb3_high_tone, at most
-60 dBc) are missed at every corner but the tone at ff_hot. The image line carries the larger product everywhere,
so most of it is an error held for a whole sample.

| Testbench, corner | sb3 (dBc) | own, fLO + 3 fin (dBc) | own, fLO + fs - 3 fin (dBc) |
|---|---:|---:|---:|
| tone, tt | -54.39 | -64.76 | -59.66 |
| tone, ss_cold | -58.84 | -54.70 | -51.70 |
| tone, ss_hot | -57.67 | -60.68 | -55.28 |
| tone, ff_hot | -53.14 | -83.68 | -65.94 |
| high_tone, tt | -55.69 | -62.01 | -53.39 |
| high_tone, ss_cold | -51.86 | -55.33 | -49.20 |
| high_tone, ss_hot | -53.16 | -56.53 | -50.54 |
| high_tone, ff_hot | -60.05 | -74.82 | -59.06 |

The figures come from `signoff sim` of tone and high_tone, extracted array: tone at tt and ss_hot on commit
20e181e, high_tone at tt and ss_hot on commit b3b7843, and both at ss_cold and ff_hot on commit ba89e91 (the
commits differ in the model and documents only). The high tone's record is settled at tt, ss_hot and ff_hot (LO
drift 0.078, 0.001 and 0.061 %) but not at ss_cold, where the LO amplitude grows by 4.26 % over the record
(settled_high_tone missed), so the ss_cold figures of both tones are of a settling circuit.

The largest known cause is vbsrc. A transient of master_bias, the source array and ten retimers into their switch
pairs at tt (schematic, a hand run) shows vbsrc falling by 1.4 to 1.5 mV for each weight-8 cell that switches, for
about 100 ps around the crossing, as each switch pair's common source dips by 0.15 V. Its share of the own product
is now in the model (next section). Holding vbsrc stiff took the image line of the held-out tone near 0.3 fs only
from -50.3 to -55.3 dBc at tt (design review of the specification built, finding D2), so a second, held error
remains, which is not identified. The extracted array couples each switch pair's common source to the others' (up
to 84 fF between two cells, 139 fF in all on cell 0) and 12 fF to vbsrc, which the schematic cells do not have. The
mend is in the circuit (vbsrc, the dip of the switch pair's common source); the rows stand in `signoff/pending`.

## Model's own product on the high tone

The model_own_product row holds the circuit's own third-order product on the high tone less the larger of the
model's and -73 dBc, at most 3 dB. The model's ideal is switched at the mean of its switch timing terms t_switch_8
and t_switch_1, the LO phase where its own switch pairs cross.

| Corner | circuit, 3 fin / image (dBc) | model before, 3 fin / image (dBc) | model after, 3 fin / image (dBc) | gap before (dB) | gap after (dB) |
|---|---:|---:|---:|---:|---:|
| tt | -62.01 / -53.39 | -77.86 / -60.45 | -62.67 / -68.13 | 7.06 | 9.28 |
| ss_cold | -55.33 / -49.20 | -77.13 / -57.52 | -52.20 / -54.22 | 8.32 | 3.00 |
| ss_hot | -56.53 / -50.54 | -80.34 / -59.22 | -52.62 / -54.01 | 8.68 | 2.08 |
| ff_hot | -74.82 / -59.06 | -77.49 / -64.32 | -68.18 / -71.56 | 5.26 | 9.12 |

Before is the model of commit 20e181e (the high_tone testbench at tt, and its terms and model run by hand on the
header and netlist of the other corners' runs), after is the high_tone testbench on the commits of the table
above. The model's largest own
product before was not the transistors' mechanism. The cells' schematics carry 5 fF of estimated wiring on every
quad common-source node, so the binary cells read more Ccs per LSB than the thermometer cells (11.8 against
5.4 fF at tt), where the extracted array gives 8.7 against 6.2 fF. That term alone gave -59.2 dBc at the image
line at tt, and it now comes from the array as built (model page, "Coupling between cells"). The kick through
vbsrc and the ck2 load of the switching retimers then brought the model's line at fLO + 3 fin to within 0.7 dB of
the circuit's at tt, and 3.1 to 6.6 dB above it at the other corners, so the kick reads high there. The held error
behind the circuit's image line is not in the model, so the row is met at ss_cold and ss_hot, where the model's
line at fLO + 3 fin comes within 3 dB of the circuit's image line, and missed at tt and ff_hot. It stands in
`signoff/pending`.

The same terms move the model's two-tone IMD3 to -65.6, -63.8, -63.3 and -65.3 dBc at tt, ss_cold, ss_hot and
ff_hot (model bench on commit b3b7843), from -68.1, -68.7, -68.2 and -67.3 dBc. imd3_model keeps 0.4 dB at ss_hot,
and the stretch row imd3_model_close is missed at ss_cold and ss_hot. The short tone's sideband agrees with the
circuit's within 0.07 dB at tt (agreement).

model_timing reads the binary cells' crossing 11.3 ps after the weight-8 cell's at tt (331.4 against 320.0 ps
after the LO's rising crossing), where the whole circuit on the high tone gives 2.7 ps (sw9 against sw0, 314.9
against 312.2 ps). The model takes the block bench's figure. With the circuit's timing instead, the model's own
product at tt moves by 0.6 dB at fLO + 3 fin and 1.3 dB at the image line (hand runs of the model), so the
difference was not traced further.
=======
## Quad gate precharge left half on after its hold

The whole-circuit records at ss_cold were taken while the LO amplitude at the quad gates was still rising. A copy
of the tone deck with the bias and LO buffer nodes saved, run by `signoff sim` at ss_cold and tt on commit 43cc48e
(extracted array), read 1214.8 mV peak to peak between the quad gates at sample 5, 1256.1 mV at sample 15 and
1265.5 mV at sample 36 at ss_cold, a change of 4.17 % over the record, while tt held within 0.003 %. The slow node
was preb, the gate of the precharge switches described under "Bias settling after a release". It charged from
vlo_cm through the 18 um rhigh into 0.6 pF, and rhigh's sheet resistance rises by 25 % with wcs resistors and by
2300 ppm/K towards the cold, so preb approached vlo_cm with a time constant of about 57 ns at ss_cold. A pMOS
switch whose gate is 0.1 to 0.3 V under vlo_cm still conducts at the peaks of the LO swing, so the switches loaded
the gates until preb had all but reached vlo_cm, and the LO amplitude rose with a time constant of about 25 ns. The
same tail followed every release: in a copy of the master_bias bench with preb saved (same commit, schematic), preb
was still 0.12 V (tt), 0.26 V (ss_cold) and 0.18 V (ss_hot) under vlo_cm 98 ns after the release.

Only ss_cold showed it in the whole-circuit benches, because only there the operating point failed (gmin and source
stepping) and ngspice fell back on its 20 ns transient operating point. The tone then started with preb at 0.17 V,
vlo_cm at 1.07 V and vcas at 1.40 V, much as 24 ns after a release. At tt, ss_hot and ff_hot the operating point
converged with preb at vlo_cm.

The hold now has a node of its own, prerc, charged from vlo_cm through a 70 um rppd into the same 0.6 pF and
cleared by Mpre in power-down. Two inverters on vlo_cm drive preb from it, so the switches stay fully on (preb at
ground) until prerc crosses the first inverter's threshold, at about 0.6 V, and preb then rises to vlo_cm in 0.9 to
1.3 ns (10 to 90 %). rppd spreads by a fifth over the four corners, where rhigh spread by a factor of two. The
inverters' pMOS are 0.2 um long, because at 0.13 um on the vlo_cm well the mixing_cell bench found no operating
point at tt. In operation preb sits at vlo_cm as before, now driven by the second inverter.

| Corner | Hold starts (ns after release) | Hold (ns) | preb within 50 mV of vlo_cm (ns after release) | Quad gates within 6 %, before (ns) | After (ns) |
|---|---:|---:|---:|---:|---:|
| tt | 10.2 | 18.3 | 28.8 | 26.4 | 24.6 |
| ss_cold | 14.7 | 23.0 | 38.1 | 33.7 | 31.0 |
| ss_hot | 17.3 | 24.0 | 41.8 | 40.4 | 36.0 |
| ff_hot | 9.0 | 14.6 | 23.9 | 23.2 | 21.4 |

The hold starts when vlo_cm passes the threshold of the inverter that releases the pair gates (pdl). The hold and
preb columns come from the master_bias bench copy with preb saved (commit 466831b, schematic), the last two from
the master_bias bench itself (quad_gate_ns, commit 43cc48e before and 434cfb8 after, schematic, ff_hot before from
the table above). At ff_hot vbsrc now binds bias_settling (25.5 ns). A shorter hold opens the switches while the
stage 2 outputs are still falling, and the follower that drives vlo_cm is loaded by the gates' charging current
until then, so the gates are left below vlo_cm and recover through the 2.4 kohm gate resistors.

| Attempt | Change in lo_buffer | Result |
|---|---|---|
| 1 | Rpre 90 um rppd on prerc, two inverters with 0.13 um pMOS, an nMOS on preb from pdl | hold 23.3, 28.0 and 29.3 ns at tt, ss_cold and ss_hot, quad gates 24.6, 31.0 and 36.0 ns |
| 2 | as 1 with Rpre 56 um | hold 14.8, 18.1 and 19.1 ns, but the gates were left 70 to 85 mV below vlo_cm, quad gates 29.8, 38.6 and 42.3 ns |
| 3 | as 1 with Rpre 70 um | hold 18.4, 22.1 and 23.4 ns, quad gates 24.7, 31.0 and 36.0 ns; the mixing_cell bench found no operating point for its Ccs pass at ss_hot |
| 4 | as 3 without the nMOS on preb | mixing_cell found no operating point at tt |
| 5 | Rpre 70 um on preb, one inverter and a pMOS from vlo_cm to preb that snaps it up | the switches opened gradually as preb rose, quad gates 31.2, 46.3 and 52.7 ns; mixing_cell found no operating point at tt |
| 6 | as 4 with the inverters' pMOS at 0.2 um | built |

The attempts ran the master_bias and mixing_cell benches on the schematic, each on its own netlist. The block
benches at the four corners on commit 434cfb8 (`signoff sim signoff/voutmixdac.toml lo_buffer master_bias
mixing_cell lo_divider`, schematic) give every row as before, apart from bias_settling (24.6, 31.0, 36.0 and 25.5
ns) and vcas_margin at ff_hot, 0.0274 V against 0.0280 V on the old netlist (the cell's need is 0.5 mV higher, for
a reason not traced). lo_amplitude stays at 0.3028 V at ff_hot and lo_tail_headroom at 0.1464 V at ss_hot.

With the new netlist the operating point converges at all four corners (gmin stepping, source stepping at ss_hot),
and every whole-circuit record starts from it. The tone, run by `make reference` on commit d1fc49e (extracted
array), and its reference:

| Corner | lo_drift_pct (%) | sb1 (dBm) | sb3 (dBc) | LO line (dBc) | Against the reference, sb1 / sb3 / LO line (dB) |
|---|---:|---:|---:|---:|---|
| tt | 0.003 | -8.921 | -54.39 | -47.18 | +0.06 / -0.11 / +0.06 |
| ss_cold | 0.085 | -9.966 | -58.97 | -46.78 | +0.07 / +1.69 / +0.03 |
| ss_hot | 0.054 | -10.278 | -57.81 | -46.60 | +0.03 / +0.35 / +0.14 |
| ff_hot | 0.010 | -8.273 | -53.12 | -48.12 | +0.05 / +0.00 / +0.09 |

The agreement and wakeup benches on commit 466831b (same circuit) give lo_drift_pct of 0.001, 0.093, 0.056 and
0.008 % at tt, ss_cold, ss_hot and ff_hot, model_agreement -0.08, -0.18, -0.11 and -0.12 dB (ss_cold was -0.26 dB
on the unsettled record), and wake-up, hold and quad drain figures as before. In the wakeup bench, whose power-down
lasts 6.6 ns, the LO amplitude at the quad gates is within 0.5 % of its steady level 23 to 36 ns after the release.
The new devices change the order of the mismatch draws, so lo_feedthrough's eight samples at tt are new draws:
-45.8 to -51.2 dBc, with lo_drift_pct at most 0.008 % (same commit). power_down reads 14.33 uA at ff_hot, as
before.

### sb3 at ss_cold against the reference

At ss_cold the tone's sb3 is 1.69 dB above the reference, outside the 1 dB that the Reference tone page allows. The step
limit is not the cause. The tone (15 ps) and the reference (5 ps) give the same sb3 on the same record window,
-61.24 and -61.25 dBc from sample 4, -58.97 and -59.08 dBc from sample 5, and the reference deck at the 15 ps step
with its 18-sample lead-in gives -60.48 dBc against -60.66 dBc. The record starts a sample too early. Over the
reference run at ss_cold, sb3 reads -59.08 dBc from sample 5, -60.28 dBc from sample 6 and -60.3 to -61.1 dBc from
samples 7 to 18. Taken sample by sample, samples 4 and 5 differ from the steady state by about -60 and -63 dBc at
fLO + 3 fin, where tt's sample 4 differs by -86 dBc. The line is small at ss_cold because the circuit's own product
cancels most of the quantizer's -53.3 dBc, so an error that moves sb3 at tt by 0.1 dB moves it at ss_cold by 1.7
dB. The codes at the switches are right from sample 4 on.

The first samples carry vbsrc's memory of the start. With vbsrc held by a source at its operating point (a
diagnostic copy of the tone deck at ss_cold, not a design) the error of sample 4 fell from -60 to -81 dBc, while
sb3 itself went to -51.7 dBc, because the held bus also removes the own product that cancels the quantizer's.
vbsrc, the sources' gate bus, recovers from a kick with a time constant of several nanoseconds (about 26 pF of gate
on a diode of about 3 mS by hand), and the switches' common sources kick it through the sources' gate-drain
capacitance at every code transition, the coupling behind the circuit's own third-order product, and at the start.
At ss_cold the operating point leaves ck2 at zero differential, every retiming latch at 1 and the common sources at
0.13 V, and when the divider starts they rise to 0.22 V within 2 ns and lift vbsrc by 17 mV. Starting the
divide-by-2 resolved (.ic on its master latch, a diagnostic copy) gave -59.66 dBc, so the start kick is only part
of it, and the missing history of code transitions in the mid-code samples before the record is the rest. The LO
amplitude is settled at every corner, and sb1 and the LO line hold the reference. The reference's own windows hold
sb3 within 0.4 dB of its final value from sample 6 on, so a 6-sample lead-in would likely meet the 1 dB, and a
stiffer vbsrc would shorten the memory and the kicks together, which belongs to the work on the own third-order
product. Neither is built here, so ss_cold stands as failed on the Reference tone page. The diagnostic runs were on
commits d1fc49e and 466831b, which differ only in doc/, with the extracted array.
>>>>>>> steady
