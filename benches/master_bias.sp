master_bias wake-up from power-down with its bus loads and the quad gate network

.include sg13g2_stdcell.spice

* a 1 Tohm node shunt lets gmin stepping through the cross-coupled level shifters of master_bias
.option rshunt=1e12

vdd vdd 0 {vdd}
vddo vddo 0 {vddo}
vss vss 0 0

* reference and pd driver on their own supplies, outside both rails
vref refsupply 0 {vdd}
iref refsupply iref 100u
vdrv drvsupply 0 {vdd}
vpd pdin 0 pulse({vdd} 0 20n 100p 100p 1 2)
xpdbuf pd pdin drvsupply vss sg13g2_buf_1

xdut iref pd vbsrc vbbleed vblo vbtail vlo_cm vcas vdd vddo vss master_bias

* lo_buffer as built carries the quad gate bias; its inputs sit still, so gp and gn show the dc level
vlopin lopin 0 0.6
rlop lopin lo_p 50
rlon lopin lo_n 50
xbuffer lo_p lo_n gp gn cp cn vbtail vlo_cm vdd vss lo_buffer
xwirep gp vss cparasitic c=100f
xwiren gn vss cparasitic c=100f
xdivider cp cn vss ck2p ck2n lo8 vblo vdd vss lo_divider
xwireck2p ck2p vss cparasitic c=60f
xwireck2n ck2n vss cparasitic c=60f

* quad gates of the array, whose common sources are held by the sources and bleeds on the bias buses
xqap quaddrain gp csa vss sg13_lv_nmos w=88.2u l=0.13u ng=63 m=1
xqan quaddrain gn csa vss sg13_lv_nmos w=88.2u l=0.13u ng=63 m=1
xqbp quaddrain gp csb vss sg13_lv_nmos w=88.2u l=0.13u ng=63 m=1
xqbn quaddrain gn csb vss sg13_lv_nmos w=88.2u l=0.13u ng=63 m=1
xsources csa vbsrc vss vss sg13_lv_nmos w=20u l=2u ng=2 m=64
xsourcewire vbsrc vss cparasitic C=50f
xbleeda csa vbbleed vss vss sg13_lv_nmos w=1.75u l=1.4u ng=1 m=63
xbleedb csb vbbleed vss vss sg13_lv_nmos w=1.75u l=1.4u ng=1 m=63

* output cascodes of the array on vcas
vquaddrain quaddrain 0 1.1
voutput output 0 {vddo-0.1}
xcascodes output vcas quaddrain vss sg13_hv_nmos w=50u l=0.45u ng=1 m=20

.save v(vbsrc) v(vbbleed) v(vblo) v(vbtail) v(vlo_cm) v(vcas) v(gp) v(gn) i(vdd) i(vddo)

.control
tran 50p 120n

meas tran vbsrc_v find v(vbsrc) at=118n
meas tran vbbleed_v find v(vbbleed) at=118n
meas tran vblo_v find v(vblo) at=118n
meas tran vbtail_v find v(vbtail) at=118n
meas tran vlo_cm_v find v(vlo_cm) at=118n
meas tran vcas_v find v(vcas) at=118n
meas tran gp_v find v(gp) at=118n
meas tran gn_v find v(gn) at=118n

meas tran idd_avg avg i(vdd) from=100n to=118n
meas tran iddo_avg avg i(vddo) from=100n to=118n
meas tran ipd_vdd avg i(vdd) from=5n to=19n
meas tran ipd_vddo avg i(vddo) from=5n to=19n

* last time outside the 6 % band after the release at 20 ns, from the vectors so that no crossing goes missing
let after = time gt 20n
let out_vbsrc = after * (abs(v(vbsrc) - vbsrc_v) gt 0.06 * abs(vbsrc_v))
let out_vbbleed = after * (abs(v(vbbleed) - vbbleed_v) gt 0.06 * abs(vbbleed_v))
let out_vblo = after * (abs(v(vblo) - vblo_v) gt 0.06 * abs(vblo_v))
let out_vbtail = after * (abs(v(vbtail) - vbtail_v) gt 0.06 * abs(vbtail_v))
let out_vlo_cm = after * (abs(v(vlo_cm) - vlo_cm_v) gt 0.06 * abs(vlo_cm_v))
let out_vcas = after * (abs(v(vcas) - vcas_v) gt 0.06 * abs(vcas_v))
let out_gate = after * ((abs(v(gp) - gp_v) gt 0.06 * abs(gp_v)) + (abs(v(gn) - gn_v) gt 0.06 * abs(gn_v)))
let vbsrc_ns = (vecmax(time * (out_vbsrc gt 0)) - 20n) * 1e9
let vbbleed_ns = (vecmax(time * (out_vbbleed gt 0)) - 20n) * 1e9
let vblo_ns = (vecmax(time * (out_vblo gt 0)) - 20n) * 1e9
let vbtail_ns = (vecmax(time * (out_vbtail gt 0)) - 20n) * 1e9
let vlo_cm_ns = (vecmax(time * (out_vlo_cm gt 0)) - 20n) * 1e9
let vcas_ns = (vecmax(time * (out_vcas gt 0)) - 20n) * 1e9
let quad_gate_ns = (vecmax(time * (out_gate gt 0)) - 20n) * 1e9
let settle_ns = vbsrc_ns
foreach node vbbleed_ns vblo_ns vbtail_ns vlo_cm_ns vcas_ns quad_gate_ns
  if $node > settle_ns
    let settle_ns = $node
  end
end

let ipd_ua = (abs(ipd_vdd) + abs(ipd_vddo)) * 1e6
let idd_ma = abs(idd_avg) * 1e3
let iddo_ma = abs(iddo_avg) * 1e3

echo "settle_ns = $&settle_ns"
echo "vbsrc_ns = $&vbsrc_ns"
echo "vbbleed_ns = $&vbbleed_ns"
echo "vblo_ns = $&vblo_ns"
echo "vbtail_ns = $&vbtail_ns"
echo "vlo_cm_ns = $&vlo_cm_ns"
echo "vcas_ns = $&vcas_ns"
echo "quad_gate_ns = $&quad_gate_ns"
echo "ipd_ua = $&ipd_ua"
echo "idd_ma = $&idd_ma"
echo "iddo_ma = $&iddo_ma"
.endc
.end
