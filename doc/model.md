# Real-number model

model/voutmixdac_model.sv is a real-number SystemVerilog model of the whole IP, compiled by Verilator (`make
model`). It runs code records far longer than the transistor benches can, in particular the two-tone record of
4096 samples behind the imd3_model rows. Its terms are extracted at each corner from two trimmed block benches
(benches/model_cell.sp and benches/model_timing.sp) by measure/model_terms.py, and it is compared with the
transistors on the short tone's wanted sideband in the agreement bench.

## Equations

The model steps time at 1.6 ps (128 steps an LO period) and writes v(outp) - v(outn) at 64 points an LO period,
which the project's spectrum code reads as it reads a transistor run.

| Part | Equation |
|---|---|
| decoder | cells 0 to 6 carry bit (code >> 3) > k, cells 7 to 9 the bits 2, 1 and 0 |
| switch pair | half a carries share s of the cell current i_cell, half b the rest; s moves linearly from the old bit to the new one over t_steer / 0.8, centred t_switch after the LO's rising zero crossing at the sample's start |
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
| c_cs_w, c_x_8 | capacitance on the common-source node and on the weight-8 cell's cascode source node that carry the current, the latter scaled by weight to the other cells | model_cell, imaginary admittance at 1 GHz with the neighbours held |
| ekv_is_w, ekv_vt_w, ekv_n_w | quad device law, fitted over a dc sweep at the cell's own source and drain voltages | model_cell |
| cas_is_w, cas_vt_w, cas_n_w, vcas | cascode law and its gate voltage | model_cell |
| c_out | output capacitance a side, the cells' scaled to 63 LSB and 150 fF of bus | model_cell |
| lo_amp, lo_edge, vlo_cm | LO at the quad gates under the full quad load | model_timing |
| t_switch_8, t_switch_1, t_steer_8, t_steer_1 | switch pair crossing after the LO's rising crossing, and the 10 to 90 % time of the current steering | model_timing, ck2 and two retimers into their switch pairs |
| vddo, r_load, ut | the corner's output rail, the 25 ohm load, kT/q | header |

The weight-4 and weight-2 cells take the weight-1 timing, because every binary cell's retimer carries the same gate
load. The cascode source capacitance of the weight-4, 2 and 1 cells reads 1.4, 1.6 and 1.9 times its share of the
weight-8 cell's in the small-signal pass, while on transistors every weight's output lags a running LO by the same
time (design notes, "Model sideband against the transistors"), so the model scales the weight-8 figure. The terms file also keeps the fit errors, the rise and fall switch times apart and each node's settled
voltage, which the model does not read.

## Tests

tests/test_model.py runs the compiled model against known answers: an ideal cell set (exact weights, hard switching,
no capacitance) reproduces the zero-order-hold waveform point by point and gives the ideal quantizer's two-tone IMD3
within 0.1 dB; the output conductance and a late binary group move IMD3 exactly as the same equations evaluated in
numpy; the charge on the common-source and cascode source nodes delays each edge by c dV / i within 7 %, and a tenth
of the bleed raises that charge by its equation; the output pole lowers the wanted sideband by the pole's response
within 0.05 dB; a missing term, a garbled terms file and a code out of range fail.

## Accuracy

In the sign-off run of commit 308c098 the model's short-tone sideband was 0.08, 0.26, 0.11 and 0.12 dB below the
whole circuit's (extracted array) at tt, ss_cold, ss_hot and ff_hot, and its two-tone IMD3 read -68.1, -68.7,
-68.2 and -67.3 dBc. The model has no noise, no mismatch and no coupling between cells other than the outputs, and
it takes the LO at the quad gates as a trapezoid; the LO line of the extracted array (design notes, "LO line of
the tone on the extracted array") is therefore not in it.
