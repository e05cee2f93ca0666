voutmixdac model cells: currents, bleeds, capacitances, quad and cascode curves of each weight (run by measure/model_terms.py)

* The command puts the corner's header and the cells ahead of this text, with the quad and cascode device sizes
* of each weight from the cells' netlists (quad8_w, cascode8_w and so on).

* a 1 Tohm node shunt lets gmin stepping through the cross-coupled level shifters of master_bias
.option rshunt=1e12

* Outputs at mid scale carry 4 mA of cell current and 1 mA of bleed per side, 0.125 V into 25 ohm.
.param vout_ref={vddo-0.125} hold=1e-18 hold_xp=1e-18 ac_out=1 ac_cs=0

* Every pass up to ccs runs on circuit 0, the c_x pass on circuit 1 (circuit 0 with more holds), the cascode
* sweep on circuit 2 (the cascode devices alone). The c_x elements stay out of circuit 0, because any element
* added there moves the solution of the earlier passes in its last digits.
.param circuit=0

.if (circuit < 2)

* supplies
vdd vdd 0 {vdd}
vddo vddo 0 {vddo}

* bias as built, from the reference pin, pd low through a kit buffer
vref refsupply 0 {vdd}
iref refsupply iref 100u
vdrv drvsupply 0 {vdd}
xpdbuf pd 0 drvsupply 0 sg13g2_buf_1
xbias iref pd vbsrc vbbleed vblo vbtail vlo_cm vcas vdd vddo 0 master_bias

* lo frozen with lop high, 0.3 V either side of the delivered vlo_cm
elop lop lopofs vlo_cm 0 1
vlopofs lopofs 0 0.3
elon lon lonofs vlo_cm 0 1
vlonofs lonofs 0 -0.3

* data static on side a
vdp dp 0 {vdd}
vdn dn 0 0

* source array: each weight on its own output, the other thermometer outputs at a typical switch source level
xsa t0 tie tie tie tie tie tie b2 b1 b0 vbsrc 0 source_array
vtie tie 0 0.3

* outputs held at vout_ref through an ammeter per side, stepped together by vstep, ac drive on outp only
vout outbase 0 {vout_ref}
vstep outstep outbase 0
vacp outp outstep 0 ac {ac_out}
vacn outn outstep 0

* one cell of each weight, each with its own ground ammeter for the bleeds
x8 dp dn lop lon t0 vbbleed vcas outp8 outn8 vss8 mixing_cell_w8
vmp8 outp outp8 0
vmn8 outn outn8 0
vms8 vss8 0 0
x4 dp dn lop lon b2 vbbleed vcas outp4 outn4 vss4 mixing_cell_w4
vmp4 outp outp4 0
vmn4 outn outn4 0
vms4 vss4 0 0
x2 dp dn lop lon b1 vbbleed vcas outp2 outn2 vss2 mixing_cell_w2
vmp2 outp outp2 0
vmn2 outn outn2 0
vms2 vss2 0 0
x1 dp dn lop lon b0 vbbleed vcas outp1 outn1 vss1 mixing_cell_w1
vmp1 outp outp1 0
vmn1 outn outn1 0
vms1 vss1 0 0

* ccs pass: every node around each csa held, a unit ac current into each csa
chsrc8 t0 0 {hold}
chsrc4 b2 0 {hold}
chsrc2 b1 0 {hold}
chsrc1 b0 0 {hold}
chbleed vbbleed 0 {hold}
chcsb8 x8.csb 0 {hold}
chxp8 x8.xp 0 {hold_xp}
chxn8 x8.xn 0 {hold}
chcsb4 x4.csb 0 {hold}
chxp4 x4.xp 0 {hold_xp}
chxn4 x4.xn 0 {hold}
chcsb2 x2.csb 0 {hold}
chxp2 x2.xp 0 {hold_xp}
chxn2 x2.xn 0 {hold}
chcsb1 x1.csb 0 {hold}
chxp1 x1.xp 0 {hold_xp}
chxn1 x1.xn 0 {hold}
iccs8 0 x8.csa dc 0 ac {ac_cs}
iccs4 0 x4.csa dc 0 ac {ac_cs}
iccs2 0 x2.csa dc 0 ac {ac_cs}
iccs1 0 x1.csa dc 0 ac {ac_cs}

* quad device of each weight alone, its source, drain and on vgs set from the operating point, its gate swept
vsweep sweep 0 0
xq8 dq8 gq8 sq8 0 sg13_lv_nmos w={quad8_w} l={quad8_l} ng={quad8_ng} m=1
vdq8 dq8 0 0.95
vsq8 sq8 0 0.65
vonq8 onq8 sq8 1.0
egq8 gq8 onq8 sweep 0 1
xq4 dq4 gq4 sq4 0 sg13_lv_nmos w={quad4_w} l={quad4_l} ng={quad4_ng} m=1
vdq4 dq4 0 0.95
vsq4 sq4 0 0.65
vonq4 onq4 sq4 1.0
egq4 gq4 onq4 sweep 0 1
xq2 dq2 gq2 sq2 0 sg13_lv_nmos w={quad2_w} l={quad2_l} ng={quad2_ng} m=1
vdq2 dq2 0 0.95
vsq2 sq2 0 0.65
vonq2 onq2 sq2 1.0
egq2 gq2 onq2 sweep 0 1
xq1 dq1 gq1 sq1 0 sg13_lv_nmos w={quad1_w} l={quad1_l} ng={quad1_ng} m=1
vdq1 dq1 0 0.95
vsq1 sq1 0 0.65
vonq1 onq1 sq1 1.0
egq1 gq1 onq1 sweep 0 1

.endif

.if (circuit == 1)

* c_x pass: csa and vcas held as well, xp released, a unit ac current into each xp
chcsa8 x8.csa 0 {hold}
chcsa4 x4.csa 0 {hold}
chcsa2 x2.csa 0 {hold}
chcsa1 x1.csa 0 {hold}
chvcas vcas 0 {hold}
icx8 0 x8.xp dc 0 ac 1
icx4 0 x4.xp dc 0 ac 1
icx2 0 x2.xp dc 0 ac 1
icx1 0 x1.xp dc 0 ac 1

.endif

.if (circuit == 2)

* cascode device of each weight, its drain at vout_ref, its source and on vgs set from circuit 0's operating
* point, its gate swept
vcsweep csweep 0 0
xc8 dc8 gc8 sc8 0 sg13_hv_nmos w={cascode8_w} l={cascode8_l} ng={cascode8_ng} m=1
vdc8 dc8 0 {vout_ref}
vsc8 sc8 0 1.05
vonc8 onc8 sc8 1.0
egc8 gc8 onc8 csweep 0 1
xc4 dc4 gc4 sc4 0 sg13_hv_nmos w={cascode4_w} l={cascode4_l} ng={cascode4_ng} m=1
vdc4 dc4 0 {vout_ref}
vsc4 sc4 0 1.05
vonc4 onc4 sc4 1.0
egc4 gc4 onc4 csweep 0 1
xc2 dc2 gc2 sc2 0 sg13_hv_nmos w={cascode2_w} l={cascode2_l} ng={cascode2_ng} m=1
vdc2 dc2 0 {vout_ref}
vsc2 sc2 0 1.05
vonc2 onc2 sc2 1.0
egc2 gc2 onc2 csweep 0 1
xc1 dc1 gc1 sc1 0 sg13_hv_nmos w={cascode1_w} l={cascode1_l} ng={cascode1_ng} m=1
vdc1 dc1 0 {vout_ref}
vsc1 sc1 0 1.05
vonc1 onc1 sc1 1.0
egc1 gc1 onc1 csweep 0 1

.endif

.control
set wr_singlescale
set wr_vecnames

* operating point
op
let vout_ref = v(outp)
let vlo_cm = v(vlo_cm)
let vcas = v(vcas)
print vout_ref vlo_cm vcas
let vcs_8 = v(x8.csa)
let vdrain_8 = v(x8.xp)
let vgs_8 = v(lop) - v(x8.csa)
print vcs_8 vdrain_8 vgs_8
let vcs_4 = v(x4.csa)
let vdrain_4 = v(x4.xp)
let vgs_4 = v(lop) - v(x4.csa)
print vcs_4 vdrain_4 vgs_4
let vcs_2 = v(x2.csa)
let vdrain_2 = v(x2.xp)
let vgs_2 = v(lop) - v(x2.csa)
print vcs_2 vdrain_2 vgs_2
let vcs_1 = v(x1.csa)
let vdrain_1 = v(x1.xp)
let vgs_1 = v(lop) - v(x1.csa)
print vcs_1 vdrain_1 vgs_1
set vcs8 = "$&vcs_8"
set vdrain8 = "$&vdrain_8"
set vgs8 = "$&vgs_8"
set vcs4 = "$&vcs_4"
set vdrain4 = "$&vdrain_4"
set vgs4 = "$&vgs_4"
set vcs2 = "$&vcs_2"
set vdrain2 = "$&vdrain_2"
set vgs2 = "$&vgs_2"
set vcs1 = "$&vcs_1"
set vdrain1 = "$&vdrain_1"
set vgs1 = "$&vgs_1"
let vgscas_8 = vcas - vdrain_8
set vgscas8 = "$&vgscas_8"
let vgscas_4 = vcas - vdrain_4
set vgscas4 = "$&vgscas_4"
let vgscas_2 = vcas - vdrain_2
set vgscas2 = "$&vgscas_2"
let vgscas_1 = vcas - vdrain_1
set vgscas1 = "$&vgscas_1"

* output capacitance of the four cells on outp at the lo frequency
ac lin 1 2.44g 2.44g
let c_cells = imag(i(vmp8) + i(vmp4) + i(vmp2) + i(vmp1)) / (2 * pi * 2.44e9)
print c_cells

* cell and bleed currents with the outputs 0.1 V either side of vout_ref
dc vstep -0.1 0.1 0.1
let ip8 = i(vmp8)
let in8 = i(vmn8)
let ivss8 = i(vms8)
let ip4 = i(vmp4)
let in4 = i(vmn4)
let ivss4 = i(vms4)
let ip2 = i(vmp2)
let in2 = i(vmn2)
let ivss2 = i(vms2)
let ip1 = i(vmp1)
let in1 = i(vmn1)
let ivss1 = i(vms1)
wrdata model_cell_dc ip8 in8 ivss8 ip4 in4 ivss4 ip2 in2 ivss2 ip1 in1 ivss1

* quad devices from the off device's vgs (the on vgs less the 0.6 V of lo swing) to 0.2 V above
* the on vgs
alter vsq8 dc = $vcs8
alter vdq8 dc = $vdrain8
alter vonq8 dc = $vgs8
alter vsq4 dc = $vcs4
alter vdq4 dc = $vdrain4
alter vonq4 dc = $vgs4
alter vsq2 dc = $vcs2
alter vdq2 dc = $vdrain2
alter vonq2 dc = $vgs2
alter vsq1 dc = $vcs1
alter vdq1 dc = $vdrain1
alter vonq1 dc = $vgs1
dc vsweep -0.6 0.2 0.01
let vgsq8 = v(gq8) - v(sq8)
let idq8 = -i(vdq8)
let vgsq4 = v(gq4) - v(sq4)
let idq4 = -i(vdq4)
let vgsq2 = v(gq2) - v(sq2)
let idq2 = -i(vdq2)
let vgsq1 = v(gq1) - v(sq1)
let idq1 = -i(vdq1)
wrdata model_cell_quad vgsq8 idq8 vgsq4 idq4 vgsq2 idq2 vgsq1 idq1

* ngspice restarts its analysis time at each reset, so the log gives it once a circuit
rusage time

* ccs: imaginary part of the admittance at each csa at 1 GHz, neighbours held
alterparam hold=1u
alterparam hold_xp=1u
alterparam ac_out=0
alterparam ac_cs=1
reset
ac lin 1 1g 1g
let ccs_8 = imag(1 / v(x8.csa)) / (2 * pi * 1e9)
let ccs_4 = imag(1 / v(x4.csa)) / (2 * pi * 1e9)
let ccs_2 = imag(1 / v(x2.csa)) / (2 * pi * 1e9)
let ccs_1 = imag(1 / v(x1.csa)) / (2 * pi * 1e9)
print ccs_8 ccs_4 ccs_2 ccs_1
rusage time

* c_x: imaginary part of the admittance at each xp at 1 GHz, the ccs pass's neighbours, csa and vcas held
* the real part, mostly the cascode's gm, is not used
alterparam circuit=1
alterparam hold_xp=0
alterparam ac_cs=0
reset
ac lin 1 1g 1g
let cx_8 = imag(1 / v(x8.xp)) / (2 * pi * 1e9)
let cx_4 = imag(1 / v(x4.xp)) / (2 * pi * 1e9)
let cx_2 = imag(1 / v(x2.xp)) / (2 * pi * 1e9)
let cx_1 = imag(1 / v(x1.xp)) / (2 * pi * 1e9)
print cx_8 cx_4 cx_2 cx_1
rusage time

* cascode devices from 0.6 V below vcas - vx, which is under a tenth of the bleed, to 0.15 V above it
alterparam circuit=2
reset
alter vsc8 dc = $vdrain8
alter vonc8 dc = $vgscas8
alter vsc4 dc = $vdrain4
alter vonc4 dc = $vgscas4
alter vsc2 dc = $vdrain2
alter vonc2 dc = $vgscas2
alter vsc1 dc = $vdrain1
alter vonc1 dc = $vgscas1
dc vcsweep -0.6 0.15 0.01
let vgsc8 = v(gc8) - v(sc8)
let idc8 = -i(vdc8)
let vgsc4 = v(gc4) - v(sc4)
let idc4 = -i(vdc4)
let vgsc2 = v(gc2) - v(sc2)
let idc2 = -i(vdc2)
let vgsc1 = v(gc1) - v(sc1)
let idc1 = -i(vdc1)
wrdata model_cell_cascode vgsc8 idc8 vgsc4 idc4 vgsc2 idc2 vgsc1 idc1
rusage time
.endc
.end
