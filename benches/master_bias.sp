master_bias wake-up from power-down with its bus loads

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vddo vddo 0 {vddo}
vss vss 0 0

* reference and pd driver on their own supplies, outside both rails
vref refsupply 0 {vdd}
iref refsupply iref 100u
vdrv drvsupply 0 {vdd}
vpd pdin 0 pulse({vdd} 0 20n 100p 100p 1 2)
xpdbuf pd pdin drvsupply vss sg13g2_buf_1

xdut iref pd vbsrc vbbleed vblo vlo_cm vcas vdd vddo vss master_bias

* bias bus loads, drains held by their own sources
vsourcedrain sourcedrain 0 0.3
vccs ccs 0 0.65
vtaildrain taildrain 0 0.3
vquaddrain quaddrain 0 1.2
voutput output 0 {vddo-0.1}
xsources sourcedrain vbsrc vss vss sg13_lv_nmos w=20u l=2u ng=2 m=64
xsourcewire vbsrc vss cparasitic C=50f
xbleeds ccs vbbleed vss vss sg13_lv_nmos w=2.5u l=2u ng=1 m=126
xtails taildrain vblo vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=44
xcascodes output vcas quaddrain vss sg13_hv_nmos w=50u l=0.45u ng=1 m=20

* quad gate bias: large rppd to the coupling and gate capacitance of each phase
xbiasp vlo_cm quadp vss rppd w=0.5u l=40u m=1 b=0
xbiasn vlo_cm quadn vss rppd w=0.5u l=40u m=1 b=0
xquadp quadp vss cap_cmim w=30u l=30u m=1
xquadn quadn vss cap_cmim w=30u l=30u m=1

.control
tran 50p 220n

meas tran vbsrc_v find v(vbsrc) at=218n
meas tran vbbleed_v find v(vbbleed) at=218n
meas tran vblo_v find v(vblo) at=218n
meas tran vlo_cm_v find v(vlo_cm) at=218n
meas tran vcas_v find v(vcas) at=218n
meas tran quad_v find v(quadp) at=218n

meas tran idd_avg avg i(vdd) from=180n to=218n
meas tran iddo_avg avg i(vddo) from=180n to=218n
meas tran ipd_vdd avg i(vdd) from=5n to=19n
meas tran ipd_vddo avg i(vddo) from=5n to=19n

* last time outside the 6 % band, from the vectors so that no crossing can go missing
let outside = abs(v(vbsrc) - vbsrc_v) gt 0.06 * abs(vbsrc_v)
let outside = outside + (abs(v(vbbleed) - vbbleed_v) gt 0.06 * abs(vbbleed_v))
let outside = outside + (abs(v(vblo) - vblo_v) gt 0.06 * abs(vblo_v))
let outside = outside + (abs(v(vlo_cm) - vlo_cm_v) gt 0.06 * abs(vlo_cm_v))
let outside = outside + (abs(v(vcas) - vcas_v) gt 0.06 * abs(vcas_v))
let settle_ns = (vecmax(time * (outside gt 0)) - 20n) * 1e9
let quad_outside = abs(v(quadp) - quad_v) gt 0.06 * abs(quad_v)
let quad_settle_ns = (vecmax(time * quad_outside) - 20n) * 1e9

let ipd_ua = (abs(ipd_vdd) + abs(ipd_vddo)) * 1e6
let idd_ma = abs(idd_avg) * 1e3
let iddo_ma = abs(iddo_avg) * 1e3

echo "settle_ns = $&settle_ns"
echo "quad_settle_ns = $&quad_settle_ns"
echo "ipd_ua = $&ipd_ua"
echo "idd_ma = $&idd_ma"
echo "iddo_ma = $&iddo_ma"
.endc
.end
