mixing cell, weight 8, on a source array output, biased by master_bias and driven by lo_buffer
.include sg13g2_stdcell.spice
* a 1 Tohm node shunt lets gmin stepping through the cross-coupled level shifters of master_bias. With the
* vbsrc decoupling and wake-up boost the default sparse solver lost the operating point at tt, and KLU finds it.
.option rshunt=1e12 klu
.param pd=0 lo_hold=0 hold=0 data_hold=0 cbig=1e-18
.param tlo=409.8p tedge=40p
.param irest_mid=3.81m irest_delta=3.05m

* supplies
vdd vdd 0 {vdd}
vddo vddo 0 {vddo}

* bias as built, from the reference pin and a buffered pd
vref refsupply 0 {vdd}
iref refsupply iref 100u
vdrv drvsupply 0 {vdd}
vpd pdin 0 {pd*vdd}
xpdbuf pd pdin drvsupply 0 sg13g2_buf_1
xbias iref pd vbsrc vbbleed vblo vbtail vlo_cm vcas vdd vddo 0 master_bias

* lo from 50 ohm per side with 40 ps edges through lo_buffer as built, lo_divider on its clock outputs
vlopattern pattern 0 pwl(0 0 {tedge/2} 1 {tlo/2-tedge/2} 1 {tlo/2+tedge/2} -1 {tlo-tedge/2} -1 {tlo+tedge/2} 1) r={tedge/2}
elop lsp locm pattern 0 {0.6*(1-pd)}
elon lsn locm pattern 0 {-0.6*(1-pd)}
vlocm locm 0 0.6
rsp lsp lo_p 50
rsn lsn lo_n 50
xbuffer lo_p lo_n lop lon cp cn vbtail vlo_cm vdd 0 lo_buffer
xdivider cp cn vdd ck2p ck2n lo8 vblo vdd 0 lo_divider
xwirep lop 0 cparasitic c=100f
xwiren lon 0 cparasitic c=100f

* gates of the six other weight-8 cells on the lo, 67.2 um per phase
xotherap otherdrainp lop otherccsa 0 sg13_lv_nmos w=33.6u l=0.13u ng=24 m=1
xotheran otherdrainn lon otherccsa 0 sg13_lv_nmos w=33.6u l=0.13u ng=24 m=1
xotherbp otherdrainn lop otherccsb 0 sg13_lv_nmos w=33.6u l=0.13u ng=24 m=1
xotherbn otherdrainp lon otherccsb 0 sg13_lv_nmos w=33.6u l=0.13u ng=24 m=1
vootherdrainp otherdrainp 0 1.0
vootherdrainn otherdrainn 0 1.0
xothersources otherccsa vbsrc 0 0 sg13_lv_nmos w=20u l=2u ng=2 m=48
xotherbleeda otherccsa vbbleed 0 0 sg13_lv_nmos w=1.75u l=1.4u ng=1 m=48
xotherbleedb otherccsb vbbleed 0 0 sg13_lv_nmos w=1.75u l=1.4u ng=1 m=48

* lo hold for the ccs pass: lop above and lon below the delivered vlo_cm
eholdp holdp holdpofs vlo_cm 0 1
vholdp holdpofs 0 {lo_hold}
eholdn holdn holdnofs vlo_cm 0 1
vholdn holdnofs 0 {-lo_hold}
rholdp holdp lop {hold > 0.5 ? 1 : 1e12}
rholdn holdn lon {hold > 0.5 ? 1 : 1e12}

* data drivers, dp rises at 1 ns
vdina dina 0 pulse({vdd*(1-data_hold)} 0 1n 50p 50p 20n 40n)
vdinb dinb 0 pulse({vdd*data_hold} {vdd} 1n 50p 50p 20n 40n)
rdina dina dinad 100
rdinb dinb dinbd 100
xinvpa dp dinad vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xinvna dp dinad 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xinvpb dn dinbd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xinvnb dn dinbd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* source array: t0 feeds the cell under test, the binary outputs feed their
* own cells, the other thermometer outputs sit at a typical switch source level
xsa t0 tie tie tie tie tie tie b2 b1 b0c vbsrc 0 source_array
vtie tie 0 0.3
vmb0 b0 b0c 0

* cell under test, with ammeters on its outputs and its own ground
xdut dp dn lop lon t0 vbbleed vcas outpd outnd vssd mixing_cell_w8
vmop outp outpd 0
vmon outn outnd 0
vmss vssd 0 0

* binary cells steered to dp
xw4 vdd 0 lop lon b2 vbbleed vcas outp outn 0 mixing_cell_w4
xw2 vdd 0 lop lon b1 vbbleed vcas outp outn 0 mixing_cell_w2
xw1 vdd 0 lop lon b0 vbbleed vcas outp outn 0 mixing_cell_w1

* output load: 25 ohm per side and the bus, plus the six other thermometer
* cells at full scale, steered in step with the lo
rlp vddo outp 25
rln vddo outn 25
xcbp outp 0 cparasitic C=150f
xcbn outn 0 cparasitic C=150f
irestp outp 0 {irest_mid*(1-pd)}
irestn outn 0 {irest_mid*(1-pd)}
grestp outp 0 pattern 0 {irest_delta*(1-pd)}
grestn outn 0 pattern 0 {-irest_delta*(1-pd)}

* holds for the ccs pass: every node around csa is ac grounded
chcsb xdut.csb 0 {cbig}
chxp xdut.xp 0 {cbig}
chxn xdut.xn 0 {cbig}
chsrc t0 0 {cbig}
chlop lop 0 {cbig}
chlon lon 0 {cbig}
chdp dp 0 {cbig}
chdn dn 0 {cbig}
chbl vbbleed 0 {cbig}
iccs 0 xdut.csa dc 0 ac 1

.control
save v(outp) v(outn) v(lop) v(lon) v(t0) v(vcas) v(vlo_cm) v(xdut.csa) v(xdut.xp) v(xdut.xn) i(vmop) i(vmon) i(vmss) i(vmb0) @n.xdut.xmqap.nsg13_lv_nmos[vdss] @n.xdut.xmqan.nsg13_lv_nmos[vdss]

* operating point with dp high, eight lo periods from 3 ns
tran 1p 6.3n 0 2p
let tstart=3n
let tstop=3n+8*409.8p
let icell=i(vmop)+i(vmon)
meas tran iout avg icell from=$&tstart to=$&tstop
meas tran ibleed avg i(vmss) from=$&tstart to=$&tstop
meas tran iunit avg i(vmb0) from=$&tstart to=$&tstop
meas tran vccs avg v(xdut.csa) from=$&tstart to=$&tstop
meas tran vxp_max max v(xdut.xp) from=$&tstart to=$&tstop
meas tran vxn_max max v(xdut.xn) from=$&tstart to=$&tstop
meas tran vxp_min min v(xdut.xp) from=$&tstart to=$&tstop
meas tran vxn_min min v(xdut.xn) from=$&tstart to=$&tstop
meas tran vsrc avg v(t0) from=$&tstart to=$&tstop
meas tran voutp_min min v(outp) from=$&tstart to=$&tstop
meas tran voutn_min min v(outn) from=$&tstart to=$&tstop
meas tran vcas avg v(vcas) from=$&tstart to=$&tstop
meas tran vlo_cm avg v(vlo_cm) from=$&tstart to=$&tstop
meas tran vlop_max max v(lop) from=$&tstart to=$&tstop
meas tran vlop_min min v(lop) from=$&tstart to=$&tstop
meas tran vlon_max max v(lon) from=$&tstart to=$&tstop
meas tran vlon_min min v(lon) from=$&tstart to=$&tstop
let vgsoff=v(lon)-v(xdut.csa)
meas tran vgs_off max vgsoff from=3.31n to=3.45n
let cell_ua=(iout-ibleed)*1e6
let bleed_ua=ibleed*1e6
let unit_ua=iunit*1e6
let vquad_drain_v=vxp_max
if vxn_max > vxp_max
  let vquad_drain_v=vxn_max
end
let vquad_drain_low_v=vxp_min
if vxn_min < vxp_min
  let vquad_drain_low_v=vxn_min
end
let vout_min_v=voutp_min
if voutn_min < voutp_min
  let vout_min_v=voutn_min
end
let lo_swing_v=(vlop_max-vlop_min)/2
let unit_match_pct=(8*unit_ua/cell_ua-1)*100

* saturation margin of the on-side quad device of csa within 10 % of its lo peak, against the model's own
* saturation voltage; vcas_need_v is the vcas at which that margin would be zero
let inwindow = (time ge tstart) * (time le tstop)
let peakp = inwindow * (v(lop) ge vlop_max - 0.1*(vlop_max-vlop_min))
let peakn = inwindow * (v(lon) ge vlon_max - 0.1*(vlon_max-vlon_min))
let marginp = v(xdut.xp) - v(xdut.csa) - @n.xdut.xmqap.nsg13_lv_nmos[vdss]
let marginn = v(xdut.xn) - v(xdut.csa) - @n.xdut.xmqan.nsg13_lv_nmos[vdss]
let vcas_margin_v = vecmin(marginp * peakp + 10 * (1 - peakp))
let marginn_min = vecmin(marginn * peakn + 10 * (1 - peakn))
if marginn_min < vcas_margin_v
  let vcas_margin_v = marginn_min
end
let vcas_need_v = vcas - vcas_margin_v

echo "cell_ua = $&cell_ua"
echo "bleed_ua = $&bleed_ua"
echo "unit_ua = $&unit_ua"
echo "unit_match_pct = $&unit_match_pct"
echo "vccs_v = $&vccs"
echo "vquad_drain_v = $&vquad_drain_v"
echo "vquad_drain_low_v = $&vquad_drain_low_v"
echo "vsrc_v = $&vsrc"
echo "vout_min_v = $&vout_min_v"
echo "vcas_v = $&vcas"
echo "vlo_cm_v = $&vlo_cm"
echo "vcas_need_v = $&vcas_need_v"
echo "vcas_margin_v = $&vcas_margin_v"
echo "lo_swing_v = $&lo_swing_v"
echo "vgs_off_v = $&vgs_off"

* ccs: imaginary part of the admittance at csa, neighbours held, lop high, dp high
alterparam cbig=1u
alterparam lo_hold=0.3
alterparam hold=1
alterparam data_hold=1
reset
op
ac lin 1 1g 1g
let ccs_ff=imag(1/v(xdut.csa))/(2*pi*1e9)*1e15
echo "ccs_ff = $&ccs_ff"

* power-down: biases clamped, vcas at vdd, lo stopped
alterparam cbig=1e-18
alterparam lo_hold=0
alterparam hold=0
alterparam data_hold=0
alterparam pd=1
reset
tran 10p 3n 0 10p
let ipd=i(vmop)+i(vmon)
meas tran ipd_avg avg ipd from=1n to=3n
let pd_na=ipd_avg*1e9
echo "pd_na = $&pd_na"
.endc
.end
