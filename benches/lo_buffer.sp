lo_buffer: swing, edge and tail headroom at the quad gates

.param period=409.8p amp=0.6 edge=40p

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
iblo 0 vblo 200u
xmbias vblo vblo vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vcm vlo_cm 0 1.35

* lo from 50 ohm per side, zero-mean square so the coupling caps start settled
vlop srcp locm pwl(0 0 {edge/2} {amp} {period/2-edge/2} {amp} {period/2+edge/2} {-amp} {period-edge/2} {-amp} {period} 0) r=0
vlon srcn locm pwl(0 0 {edge/2} {-amp} {period/2-edge/2} {-amp} {period/2+edge/2} {amp} {period-edge/2} {amp} {period} 0) r=0
vlocm locm 0 0.6
rsp srcp lo_p 50
rsn srcn lo_n 50

xdut lo_p lo_n gp gn cp cn vblo vlo_cm vdd vss lo_buffer

* quad gates, one transistor per phase, and the lo wire
xqp qd gp qs vss sg13_lv_nmos w=63u l=0.13u ng=32 m=1
xqn qd gn qs vss sg13_lv_nmos w=63u l=0.13u ng=32 m=1
vqd qd 0 1.2
vqs qs 0 0.65
xwirep gp vss cparasitic c=100f
xwiren gn vss cparasitic c=100f

* lo_divider clock inputs, about 14 um of gate per phase
xdivp divd cp divt vss sg13_lv_nmos w=4u l=0.13u ng=2 m=4
xdivn divd cn divt vss sg13_lv_nmos w=4u l=0.13u ng=2 m=4
vdivd divd 0 {vdd}
vdivt divt 0 0.3

* power-down copy: vblo and vlo_cm at 0 V, lo still running at the pins
vddpd vddpd 0 {vdd}
vlopd srcpd locm pwl(0 0 {edge/2} {amp} {period/2-edge/2} {amp} {period/2+edge/2} {-amp} {period-edge/2} {-amp} {period} 0) r=0
vlonpd srcnd locm pwl(0 0 {edge/2} {-amp} {period/2-edge/2} {-amp} {period/2+edge/2} {amp} {period-edge/2} {amp} {period} 0) r=0
rspd srcpd lopd_p 50
rsnd srcnd lopd_n 50
xpd lopd_p lopd_n gppd gnpd cppd cnpd 0 0 vddpd vss lo_buffer
xqppd qd gppd qs vss sg13_lv_nmos w=63u l=0.13u ng=32 m=1
xqnpd qd gnpd qs vss sg13_lv_nmos w=63u l=0.13u ng=32 m=1

.save v(gp) v(gn) i(vdd) i(vddpd) v(xdut.tail1) v(xdut.tail2) v(xdut.rep_tail)

.control
tran 1p 6n 0 2p
let t0 = 3.5n
let t1 = 5.96n
meas tran gpmax max v(gp) from=$&t0 to=$&t1
meas tran gpmin min v(gp) from=$&t0 to=$&t1
let lo_swing_v = (gpmax - gpmin) / 2
let lvl20 = gpmin + 0.2 * (gpmax - gpmin)
let lvl80 = gpmin + 0.8 * (gpmax - gpmin)
meas tran tr20 when v(gp)=$&lvl20 rise=1 from=$&t0
meas tran tr80 when v(gp)=$&lvl80 rise=1 from=$&tr20
meas tran tf80 when v(gp)=$&lvl80 fall=1 from=$&t0
meas tran tf20 when v(gp)=$&lvl20 fall=1 from=$&tf80
let rise_ps = (tr80 - tr20) * 1e12
let fall_ps = (tf20 - tf80) * 1e12
let lo_edge_ps = rise_ps
if fall_ps > rise_ps
  let lo_edge_ps = fall_ps
end
meas tran vds1 min v(xdut.tail1) from=$&t0 to=$&t1
meas tran vds2 min v(xdut.tail2) from=$&t0 to=$&t1
meas tran vdsrep min v(xdut.rep_tail) from=$&t0 to=$&t1
let lo_tail_vds_v = vds1
if vds2 < lo_tail_vds_v
  let lo_tail_vds_v = vds2
end
if vdsrep < lo_tail_vds_v
  let lo_tail_vds_v = vdsrep
end
meas tran iavg avg i(vdd) from=$&t0 to=$&t1
let idd_ma = -iavg * 1e3
meas tran ipdavg avg i(vddpd) from=$&t0 to=$&t1
let ipd_ua = abs(ipdavg) * 1e6
echo "lo_swing_v = $&lo_swing_v"
echo "lo_edge_ps = $&lo_edge_ps"
echo "lo_tail_vds_v = $&lo_tail_vds_v"
echo "idd_ma = $&idd_ma"
echo "ipd_ua = $&ipd_ua"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
.endc
.end
