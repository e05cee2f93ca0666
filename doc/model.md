# Real-number model

model/voutmixdac_model.sv is a real-number SystemVerilog model of the whole IP, compiled by Verilator (`make
model`). It runs code records far longer than the transistor benches can, in particular the two-tone record of
4096 samples behind the imd3_model rows. Its terms are extracted at each corner from three trimmed block benches
(benches/model_cell.sp, benches/model_timing.sp and benches/model_source.sp) by measure/model_terms.py. It is
compared with the transistors on the short tone's wanted sideband in the agreement bench and on the high tone's
own third-order product in the high_tone bench.

## Equations

The model steps time at 1.6 ps (128 steps an LO period) and writes v(outp) - v(outn) at 64 points an LO period,
which the project's spectrum code reads as it reads a transistor run.

| Part | Equation |
|---|---|
| decoder | cells 0 to 6 carry bit (code >> 3) > k, cells 7 to 9 the bits 2, 1 and 0 |
| switch pair | half a carries share s of the cell current, half b the rest; s moves linearly from the old bit to the new one over t_steer / 0.8, centred on the crossing t_switch + t_switch_load N after the LO's rising zero crossing at the sample's start, where N is the number of cells that switch in the sample |
| switch pair common source | in each cell that switches, below its level by the dip table of its weight, placed on its crossing |
| vbsrc | c_bias dv/dt = -g_bias v + sum over the cells of c_kick d(dip)/dt, v being vbsrc below its level |
| source | each cell current is i_cell (1 + src_gm v) |
| LO at the quad gates | vlo_cm +- lo_amp times a trapezoid whose straight edge takes lo_edge from 20 to 80 % |
| quad device | i = is ln(1 + exp((vgs - vt) / (2 n ut)))^2 |
| common-source node of each half | c_cs dv/dt = i(lop - v) + i(lon - v) - (s i_cell + i_bleed) |
| cascode source node of each side | c_x dv/dt = i_cas(vcas - v) - (currents of the two quad devices that feed it) |
| output conductance | each side's cascode current times 1 + lambda (v_side - v_out_ref) |
| outputs | c_out dv/dt = (vddo - v) / r_load - (sum of the cells' side currents) |

The nodes are solved by backward Euler and Newton at every step, so a node with no capacitance follows its current
at once. Thermometer cells that carry the same bit in a sample and in the one before are computed once, because
what is left of older samples has settled within a sample.

## Terms

| Term | Meaning | Bench |
|---|---|---|
| i_cell_w, lambda_w, i_bleed_w | steered cell current at v_out_ref, its relative slope against the output voltage, bleed current of one half | model_cell, outputs held and stepped by 0.1 V |
| c_cs_w | capacitance on the quad common-source node that carries the cell current | model_source, the array as built, imaginary admittance at 1 GHz with the neighbours held |
| c_x_8 | capacitance on the weight-8 cell's cascode source node, scaled by weight to the other cells | model_cell, imaginary admittance at 1 GHz with the neighbours held |
| ekv_is_w, ekv_vt_w, ekv_n_w | quad device law, fitted over a dc sweep at the cell's own source and drain voltages | model_cell |
| cas_is_w, cas_vt_w, cas_n_w, vcas | cascode law and its gate voltage | model_cell |
| c_out | output capacitance a side, the cells' scaled to 63 LSB and 150 fF of bus | model_cell |
| lo_amp, lo_edge, vlo_cm | LO at the quad gates under the full quad load | model_timing |
| t_switch_8, t_switch_1, t_steer_8, t_steer_1 | switch pair crossing after the LO's rising crossing, and the 10 to 90 % time of the current steering | model_timing, ck2 and ten retimers into their switch pairs, two of them switching |
| t_switch_load | delay of every crossing per cell that switches in the same sample | model_timing, the same with all ten switching |
| dip_8_k, dip_1_k | switch pair common source below its level, 39 points every sixteenth of an LO period from 1.5 LO periods before the crossing to one after it | model_timing |
| c_bias, g_bias | capacitance of vbsrc and conductance of its driver | model_source, admittance at 1 GHz and 1 MHz |
| c_kick_w | charge that a weight's common source couples into vbsrc over its dip, divided by the dip's depth | model_source, vbsrc pinned and each common source pulled down in turn |
| src_gm | the cells' current against vbsrc, per ampere | model_source, at 1 MHz |
| vddo, r_load, ut | the corner's output rail, the 25 ohm load, kT/q | header |

The weight-4 and weight-2 cells take the weight-1 timing and dip, because every binary cell's retimer carries the
same gate load and each binary switch pair scales with its source. The cascode source capacitance of the weight-4, 2 and 1 cells reads 1.4, 1.6 and 1.9 times its share of the
weight-8 cell's in the small-signal pass, while on transistors every weight's output lags a running LO by the same
time (design notes, "Model sideband against the transistors"), so the model scales the weight-8 figure. The terms file also keeps the fit errors, the rise and fall switch times apart, each node's settled
voltage, the depth of each dip and the common-source capacitance of the cells' schematics (c_cs_cell_w), which
the model does not read.

## Coupling between cells

Three paths between cells that the transistors show are in the model, each with the values of its block bench at
the corner. The figures below are the terms at tt and ss_hot of the high_tone runs on commit b3b7843.

Source-gate kick. During a data transition both switches of a pair carry less than the source current for a
moment, and the pair's common source falls (0.149 V at tt and 0.095 V at ss_hot in model_timing, measured against
the same LO phase three periods later, so without the LO ripple). Each source's gate-drain capacitance couples the
fall into vbsrc, the gate of every source, which recovers through the diode of master_bias with the time constant
c_bias / g_bias (21.6 pF and 2.83 mS, 7.6 ns, at tt; 23.0 pF and 2.28 mS, 10.1 ns, at ss_hot). While vbsrc is low,
every source carries less, by src_gm (6.8 per volt at tt, 5.0 at ss_hot) times the fall. The coupling grows
steeply as the common source falls, because the source device leaves saturation. model_source therefore pins
vbsrc, pulls each weight's common source 0.4 V down in turn and integrates the pin's current, and c_kick is that
charge at the measured depth over the depth: 157 fF for a weight-8 cell at tt, where the first 50 mV alone give
128 fF, and 795 fF at ss_hot, where the source sits nearer the edge of saturation. It runs on the array as built,
whose wiring adds about 12 fF between the weight-8 cell's common source and vbsrc. The model spreads the charge
over the dip's own shape, which model_timing tabulates, and a weight-8 cell alone moves vbsrc by 1.1 mV at tt and
3.3 mV at ss_hot.

Load of the switching retimers on ck2. model_timing runs twice, once with the weight-8 and weight-1 retimers
switching and the other eight holding their data, and once with all ten switching. Every crossing moves by
t_switch_load for each further retimer that switches: 0.40 ps at tt and -0.12 ps at ss_hot. The model moves every
crossing of a sample by t_switch_load times the number of cells that switch in it.

Common-source capacitance of the array as built. The cells' schematics carry a 5 fF estimate of the wiring on each
quad common-source node whatever the weight, so model_cell reads 5.4 fF an LSB on the weight-8 cell and 11.8 fF on
the weight-1 cell at tt. The extracted array gives 49.4, 25.0, 13.1 and 8.7 fF for weights 8, 4, 2 and 1 (6.2, 6.3,
6.6 and 8.7 fF an LSB). With the schematic's figures the binary cells left more charge per LSB at each transition
than the thermometer cells, which alone gave the model an own product of -59.2 dBc at the high tone's image line at
tt, and the model's two-tone IMD3 read 2.2 dB under the ideal quantizer's (-68.1 against -65.9 dBc). c_cs now comes
from model_source on the array as built.

## Tests

tests/test_model.py runs the compiled model against known answers: an ideal cell set (exact weights, hard switching,
no capacitance) reproduces the zero-order-hold waveform point by point and gives the ideal quantizer's two-tone IMD3
within 0.1 dB; the output conductance and a late binary group move IMD3 exactly as the same equations evaluated in
numpy; the charge on the common-source and cascode source nodes delays each edge by c dV / i within 7 %, and a tenth
of the bleed raises that charge by its equation; the output pole lowers the wanted sideband by the pole's response
within 0.05 dB; a known dip with every cell switching lowers every current by src_gm c_kick dV / c_bias exactly,
the node then recovers with c_bias / g_bias within 5 %, and retimers switching together delay the waveform by
t_switch_load times their count point by point; a missing term, a garbled terms file and a code out of range fail.
tests/test_model_terms.py checks the extraction of each term on known waveforms: the dip table without the LO
ripple, the charge of a capacitance that grows below its level, the load delay in either order, and a missing
print, a dip deeper than the pull or a node that does not dip, which fail.

## Accuracy

In the sign-off run of commit 308c098 the model's short-tone sideband was 0.08, 0.26, 0.11 and 0.12 dB below the
whole circuit's (extracted array) at tt, ss_cold, ss_hot and ff_hot. With the couplings above (commit b3b7843) it is
0.07 dB below at tt (agreement; the other corners not run), and its two-tone IMD3 reads -65.6, -63.8, -63.3 and
-65.3 dBc at tt, ss_cold, ss_hot and ff_hot (model bench), against -68.1, -68.7, -68.2 and -67.3 dBc before. The
largest change is at the ss corners, where the kick through vbsrc is largest.

On the high tone the model's own third-order product at fLO + 3 fin reads -62.67, -52.20, -52.62 and -68.18 dBc at
tt, ss_cold, ss_hot and ff_hot against the circuit's -62.01, -55.33, -56.53 and -74.82 dBc (high_tone on commits
b3b7843 and ba89e91), so the kick reads high away from tt. At the image line fLO + fs - 3 fin it reads -68.13,
-54.22, -54.01 and -71.56 dBc against -53.39, -49.20, -50.54 and -59.06 dBc. The circuit holds an error for a whole
sample there that is not identified (design notes, "Own third-order product on both tones"), and the model does
not have it.

Also not in the model are noise, mismatch, the coupling between the switch pairs' common sources in the extracted
array, the fall of each source's current while its own common source is low (a fixed charge at each transition
of that cell, so a delay), and the LO at the quad gates other than as a trapezoid; the LO line of the extracted
array (design notes, "LO line of the tone on the extracted array") is therefore not in it.
