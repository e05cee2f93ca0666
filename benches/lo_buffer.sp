lo_buffer: amplitude, edge and tail headroom at the quad gates, full quad load

.include sg13g2_stdcell.spice

* a 1 Tohm node shunt lets gmin stepping through the cross-coupled level shifters of master_bias. With the
* vcas clamp's level shifter the default sparse solver lost the operating point at tt, and KLU finds it.
.option rshunt=1e12 klu
* source stepping finds the operating point at tt only from a start near the bias levels
.nodeset v(vlo_cm)=1.23 v(vcas)=2.12
.param period=409.8p amp=0.6 edge=40p

* supplies, reference and bias from master_bias as built
vdd vdd 0 {vdd}
vddo vddo 0 {vddo}
vss vss 0 0
vref refsupply 0 {vdd}
iref refsupply iref 100u
vdrv drvsupply 0 {vdd}
xpdbuf pd vss drvsupply vss sg13g2_buf_1
xbias iref pd vbsrc vbbleed vblo vbtail vlo_cm vcas vdd vddo vss master_bias

* lo from 50 ohm per side, zero-mean square so the coupling caps start settled
vlop srcp locm pwl(0 0 {edge/2} {amp} {period/2-edge/2} {amp} {period/2+edge/2} {-amp} {period-edge/2} {-amp} {period} 0) r=0
vlon srcn locm pwl(0 0 {edge/2} {-amp} {period/2-edge/2} {-amp} {period/2+edge/2} {amp} {period-edge/2} {amp} {period} 0) r=0
vlocm locm 0 0.6
rsp srcp lo_p 50
rsn srcn lo_n 50

vddbuffer vddbuffer 0 {vdd}
xdut lo_p lo_n gp gn cp cn vbtail vlo_cm vddbuffer vss lo_buffer

* quad gates of the whole array, 176.4 um per phase in 1.4 um fingers
* (seven weight-8 cells at 2 x 11.2 um, then 11.2, 5.6 and 2.8 um), the data on side a
xqap quaddrainp gp csa vss sg13_lv_nmos w=88.2u l=0.13u ng=63 m=1
xqan quaddrainn gn csa vss sg13_lv_nmos w=88.2u l=0.13u ng=63 m=1
xqbp quaddrainn gp csb vss sg13_lv_nmos w=88.2u l=0.13u ng=63 m=1
xqbn quaddrainp gn csb vss sg13_lv_nmos w=88.2u l=0.13u ng=63 m=1
vquaddrainp quaddrainp 0 1.1
vquaddrainn quaddrainn 0 1.1
xsources csa vbsrc vss vss sg13_lv_nmos w=20u l=2u ng=2 m=63
xbleeda csa vbbleed vss vss sg13_lv_nmos w=1.75u l=1.4u ng=1 m=63
xbleedb csb vbbleed vss vss sg13_lv_nmos w=1.75u l=1.4u ng=1 m=63
xswitchdraina csa vss cparasitic c=250f
xswitchdrainb csb vss cparasitic c=250f
xwirep gp vss cparasitic c=100f
xwiren gn vss cparasitic c=100f

* lo_divider as built on cp and cn, running
xdiv cp cn vdd ck2p ck2n lo8 vblo vdd vss lo_divider
xlo8wire lo8 vss cparasitic c=60f

.save v(gp) v(gn) i(vddbuffer) v(xdut.tail1) v(xdut.tail2) v(xdut.out_p) v(xdut.out_n) v(cp) v(cn)

.control
tran 1p 6n 0 2p
let t0 = 3.5n
let t1 = 5.96n
meas tran gpmax max v(gp) from=$&t0 to=$&t1
meas tran gpmin min v(gp) from=$&t0 to=$&t1
meas tran gnmax max v(gn) from=$&t0 to=$&t1
meas tran gnmin min v(gn) from=$&t0 to=$&t1
let gp_amp = (gpmax - gpmin) / 2
let gn_amp = (gnmax - gnmin) / 2
let lo_amp_v = gp_amp
if gn_amp < lo_amp_v
  let lo_amp_v = gn_amp
end

* 20 to 80 % edges of both phases, the slowest
let gp20 = gpmin + 0.2 * (gpmax - gpmin)
let gp80 = gpmin + 0.8 * (gpmax - gpmin)
let gn20 = gnmin + 0.2 * (gnmax - gnmin)
let gn80 = gnmin + 0.8 * (gnmax - gnmin)
meas tran gpr20 when v(gp)=$&gp20 rise=1 from=$&t0
meas tran gpr80 when v(gp)=$&gp80 rise=1 from=$&gpr20
meas tran gpf80 when v(gp)=$&gp80 fall=1 from=$&t0
meas tran gpf20 when v(gp)=$&gp20 fall=1 from=$&gpf80
meas tran gnr20 when v(gn)=$&gn20 rise=1 from=$&t0
meas tran gnr80 when v(gn)=$&gn80 rise=1 from=$&gnr20
meas tran gnf80 when v(gn)=$&gn80 fall=1 from=$&t0
meas tran gnf20 when v(gn)=$&gn20 fall=1 from=$&gnf80
let rise_ps = (gpr80 - gpr20) * 1e12
let fall_ps = (gpf20 - gpf80) * 1e12
let lo_edge_ps = rise_ps
if fall_ps > lo_edge_ps
  let lo_edge_ps = fall_ps
end
let rise_ps = (gnr80 - gnr20) * 1e12
let fall_ps = (gnf20 - gnf80) * 1e12
if rise_ps > lo_edge_ps
  let lo_edge_ps = rise_ps
end
if fall_ps > lo_edge_ps
  let lo_edge_ps = fall_ps
end

meas tran vds1 min v(xdut.tail1) from=$&t0 to=$&t1
meas tran vds2 min v(xdut.tail2) from=$&t0 to=$&t1
let lo_tail_vds_v = vds1
if vds2 < lo_tail_vds_v
  let lo_tail_vds_v = vds2
end

meas tran cpmax max v(cp) from=$&t0 to=$&t1
meas tran cpmin min v(cp) from=$&t0 to=$&t1
let ck_amp_v = (cpmax - cpmin) / 2
meas tran iavg avg i(vddbuffer) from=$&t0 to=$&t1
let idd_ma = -iavg * 1e3
echo "lo_amp_v = $&lo_amp_v"
echo "lo_edge_ps = $&lo_edge_ps"
echo "lo_tail_vds_v = $&lo_tail_vds_v"
echo "ck_amp_v = $&ck_amp_v"
echo "idd_ma = $&idd_ma"
.endc
.end
