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

## vcas against the quad's saturation

The mixing cell bench now takes vcas, vlo_cm and the source and bleed biases from master_bias, and the LO from
lo_buffer, and prints vcas_margin_v: the smallest drain-source voltage of the on quad device within 10 % of its LO
peak, less the model's own saturation voltage (vdss). The first cut asked the cell for 2.20 V with an ideal
vlo_cm of 1.35 V, but master_bias delivers 1.19 V at ss_cold and 1.33 V at ff_hot, and the cells need about
vlo_cm + 0.81 V at every corner.

| Corner | vlo_cm (V) | vcas (V) | need (V) | vcas_margin_v (V) |
|---|---:|---:|---:|---:|
| tt | 1.325 | 2.148 | 2.138 | +0.010 |
| ss_cold | 1.194 | 2.143 | 1.994 | +0.149 |
| ss_hot | 1.205 | 2.083 | 2.016 | +0.067 |
| ff_hot | 1.330 | 2.031 | 2.120 | -0.089 |

The vcas generator (two hv diodes) tracks the hv threshold, which is high at ss and low at ff, while the need
follows vlo_cm. The fix is a generator referenced to vlo_cm, about vlo_cm + 0.84 V, which would also keep vcas
under vddo - 0.2 V at ss (2.04 V). At ss_cold vcas exceeds that ceiling now.

## Ccs

Ccs of a weight-8 cell was 49 fF against 45 fF, with 26 fF in the switch and bleed drains. The data switches are
now 16 um (from 20 um) and the bleed unit 1.75u/1.4u (from 2.5u/2u, same W/L), which gives 42.7 to 43.7 fF over
the four corners. The switch loses a fifth of its width, which raises its overdrive by roughly a tenth. The bleed unit has
half the gate area, so its current mismatch rises by about 1.4 times; no mismatch run has checked it against the
5 %/sqrt(weight) budget yet.

## Bias settling after a release

master_bias settles in 25 to 38 ns, but the quad gate bias takes 48 to 70 ns (tt 55, ss_cold 65, ss_hot 70,
ff_hot 48 ns, master_bias bench with lo_buffer and the array's gates). vlo_cm itself takes 36 to 55 ns, because
hbias, the vddo reference behind vlo_cm and vcas, charges the gates of 90 um of hv pMOS from 28.6 uA. The stage 2
outputs then fall by I R / 2 as their tails start, which pulls the gates down by 0.3 V through the coupling
capacitors. Holding vlo_cm at vdd in power-down brought the gates to 37 to 58 ns, but it left the quads on while
the sources and bleeds leaked, 2.4 uA per weight-8 cell at ff_hot, so vlo_cm goes to ground in power-down again.
A stronger hbias reference and a precharge of the gates at the release remain to be done.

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

## Operating point of the block benches

With master_bias in the lo_buffer and mixing cell benches, gmin and source stepping failed at some corners with
the same singular matrix as in the whole circuit. These benches now carry the 1 Tohm node shunt as well.

## Power-down leakage of the LO buffer tails

The power_down bench at ff_hot reads 16.1 uA (schematic, commit a3c8b9c), against 4.6 uA for the first cut and a
budget of 8 uA. The rise comes from vdd: the 1.4 mm of lo_buffer tail devices leak at 85 C while their pairs' gates
sit near 0.3 V on the replica bias. Pulling the replica bias nodes to ground in power-down would stack the pairs on
the tails and cut most of it. The planted fault tests/faults/lo_tail_clamp_off.patch, which leaves vbtail without
its power-down, reads 11.1 mA in the same bench.
