# voutmixdac datasheet

voutmixdac is a 6-bit current-steering mixing DAC on IHP SG13G2. It converts a 305 MS/s offset-binary code
stream and up-converts it in one step to a differential sideband around a 2.44 GHz LO. Each of its ten unit
cells (seven of weight 8, one each of weight 4, 2 and 1) has its own data switch pair, an nMOS quad behind it,
a bleed sink on each quad half and two sg13_hv output cascodes. The outputs are open-drain currents into
external 25 ohm loads to vddo. A burst controller decodes the codes, holds mid code during wake-up, and starts
the LO divider whose output (lo8) retimes the codes in every cell.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | core |
| vddo | supply | 2.25 to 2.75 V | output rail, vcas and vlo_cm generation |
| vss | ground | | |
| clk | input | CMOS, vdd | 305 MHz sample clock, clocks the controller only |
| code[5:0] | input | CMOS, vdd | offset binary, sampled on the rising edge of clk |
| rst_n | input | CMOS, vdd | asynchronous reset, active low; with pd low the controller leaves it in run |
| pd | input | CMOS, vdd | power-down, active high, asynchronous |
| lo_p, lo_n | input | 0.3 V amplitude per side, any DC level | 2.44 GHz LO from 50 ohm per side, terminated and AC-coupled on chip |
| iref | input | 100 uA into the pin | reference current; full scale is 80 x iref |
| outp, outn | output | near vddo | current outputs, 25 ohm to vddo on each side |

## Operating modes

| Mode | Condition | Output |
|---|---|---|
| run | pd low, after reset or after wake-up | the sideband of the code stream |
| reset | rst_n low, pd low | the last code; the LO divider is held |
| power-down | pd high | none; bias, LO tails and vcas generator off, controller clock stopped |
| wake-up | WAKE_CYCLES = 16 clk cycles after the synchronised release of pd | mid code 32; the LO divider starts two cycles before the end |

## Timing

| Item | Value |
|---|---|
| sample period | 3.279 ns (305 MHz) |
| LO period | 409.8 ps, exactly 8 per sample, phase-locked to clk |
| controller latency | two clk cycles from code to the latches' data inputs |
| latch capture | rising lo8 edge, 1.6 +/- 0.5 ns after the controller's clk edge |
| wake-up counter | 16 clk cycles; run_enable at 14 |

## Figures

FIGURES_TABLE

## Not yet characterised

The real-number model and its two-tone IMD3, the model's agreement with the transistors, the controller's
routed netlist and its timing, and the layout of mixing_array with its extracted figures do not exist yet.
They stand in `signoff/pending`.
