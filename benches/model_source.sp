voutmixdac model array: vbsrc node, the charge that each switch pair's common-source dip couples into it, the sources' transconductance and each quad's common-source capacitance (run by measure/model_terms.py)

* The command puts the corner's header and the cells ahead of this text. mixing_array is the array as built
* (extracted wherever the bench lists it), so its wiring counts: between each common source and vbsrc, and on
* each quad's common-source node, where the cells' schematics carry a 5 fF estimate at every weight.

* a 1 Tohm node shunt lets gmin stepping through the cross-coupled level shifters of master_bias
.option rshunt=1e12

* The holds are 1 uF in the transient, where they pin vbsrc and force the common sources, and in the ccs
* pass; tiny elsewhere, so that the operating point and the first ac passes see the circuit alone.
.param hold=1e-18 hold_cs=1e-18 ac_bias=1

* supplies
vdd vdd 0 {vdd}
vddo vddo 0 {vddo}

* bias as built, from the reference pin, pd low through a kit buffer
vref refsupply 0 {vdd}
iref refsupply iref 100u
vdrv drvsupply 0 {vdd}
xpdbuf pd 0 drvsupply 0 sg13g2_buf_1
xbias iref pd vbsrc vbbleed vblo vbtail vlo_cm vcas vdd vddo 0 master_bias

* lo frozen with lop high, every cell steered to side a, so that each source's current reaches outp
elop lop lopofs vlo_cm 0 1
vlopofs lopofs 0 0.3
elon lon lonofs vlo_cm 0 1
vlonofs lonofs 0 -0.3
vhigh high 0 {vdd}
xarr high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0
+ lop lon vbsrc vbbleed vcas outp outn 0 mixing_array

* outputs held at mid scale through ammeters
voutp outp 0 {vddo-0.125}
voutn outn 0 {vddo-0.125}

* ac current into vbsrc
ibias 0 vbsrc dc 0 ac {ac_bias}

* vbsrc pinned through an ammeter, and the common source of one cell of each weight pulled 0.4 V down and back
* in turn, so that the charge into vbsrc against each common source's level is the integral of the ammeter
chold vbsrc pin {hold}
vpin pin 0 0
cforce8 xarr.src0 force8 {hold}
cforce4 xarr.src7 force4 {hold}
cforce2 xarr.src8 force2 {hold}
cforce1 xarr.src9 force1 {hold}
vforce8 force8 0 pwl(0 0 0.2n 0 0.6n -0.4 0.8n -0.4 1.0n 0)
vforce4 force4 0 pwl(0 0 1.2n 0 1.6n -0.4 1.8n -0.4 2.0n 0)
vforce2 force2 0 pwl(0 0 2.2n 0 2.6n -0.4 2.8n -0.4 3.0n 0)
vforce1 force1 0 pwl(0 0 3.2n 0 3.6n -0.4 3.8n -0.4 4.0n 0)

* ccs pass: every node around the quad common source csa of one cell of each weight held (the switch pair's
* common source by the force capacitor above), a unit ac current into one csa at a time
chbleed vbbleed 0 {hold_cs}
chcsb8 xarr.xc0.csb 0 {hold_cs}
chxp8 xarr.xc0.xp 0 {hold_cs}
chxn8 xarr.xc0.xn 0 {hold_cs}
chcsb4 xarr.xc7.csb 0 {hold_cs}
chxp4 xarr.xc7.xp 0 {hold_cs}
chxn4 xarr.xc7.xn 0 {hold_cs}
chcsb2 xarr.xc8.csb 0 {hold_cs}
chxp2 xarr.xc8.xp 0 {hold_cs}
chxn2 xarr.xc8.xn 0 {hold_cs}
chcsb1 xarr.xc9.csb 0 {hold_cs}
chxp1 xarr.xc9.xp 0 {hold_cs}
chxn1 xarr.xc9.xn 0 {hold_cs}
iccs8 0 xarr.xc0.csa dc 0 ac 0
iccs4 0 xarr.xc7.csa dc 0 ac 0
iccs2 0 xarr.xc8.csa dc 0 ac 0
iccs1 0 xarr.xc9.csa dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

op
let i_cells = -i(voutp) + i(voutn)
let vbsrc = v(vbsrc)
print i_cells vbsrc

* the driver's conductance and the sources' transconductance low down, the node's capacitance at 1 GHz
ac lin 1 1e6 1e6
let g_bias = real(1 / v(vbsrc))
let gm_cells = real((-i(voutp) + i(voutn)) / v(vbsrc))
print g_bias gm_cells
ac lin 1 1e9 1e9
let c_bias = imag(1 / v(vbsrc)) / (2 * pi * 1e9)
print c_bias
rusage time

alterparam hold=1u
alterparam ac_bias=0
reset
tran 5p 4.2n 0 5p
let pin = i(vpin)
let src8 = v(xarr.src0)
let src4 = v(xarr.src7)
let src2 = v(xarr.src8)
let src1 = v(xarr.src9)
wrdata model_source pin src8 src4 src2 src1
rusage time

* ccs: imaginary part of the admittance at each csa at 1 GHz, neighbours held
alterparam hold_cs=1u
reset
alter @iccs8[acmag] = 1
ac lin 1 1e9 1e9
let ccs_8 = imag(1 / v(xarr.xc0.csa)) / (2 * pi * 1e9)
print ccs_8
alter @iccs8[acmag] = 0
alter @iccs4[acmag] = 1
ac lin 1 1e9 1e9
let ccs_4 = imag(1 / v(xarr.xc7.csa)) / (2 * pi * 1e9)
print ccs_4
alter @iccs4[acmag] = 0
alter @iccs2[acmag] = 1
ac lin 1 1e9 1e9
let ccs_2 = imag(1 / v(xarr.xc8.csa)) / (2 * pi * 1e9)
print ccs_2
alter @iccs2[acmag] = 0
alter @iccs1[acmag] = 1
ac lin 1 1e9 1e9
let ccs_1 = imag(1 / v(xarr.xc9.csa)) / (2 * pi * 1e9)
print ccs_1
rusage time
.endc
.end
