voutmixdac model timing: lo at the quad gates and the switch transitions of a weight-8 and a weight-1 cell (run by measure/model_terms.py)

* The command puts the corner's header and the cells ahead of this text, with the switch and dummy sizes of
* the weight-8 and weight-1 cells from their netlists (switch8_w, switch1_w, dummy1_w and so on).

.param tlo={1/2.44g} sample={8*tlo} edge=40p
* The first data change reaches the retimers half a ck2 period before the capture edge at tt, and the run ends
* 0.3 ns after the second switch transition.
.param tdata=1.39n tstop=5.6n
.csparam tstop={tstop}

* Trap and a 0.1 pC charge tolerance as in the lo_divider bench, but a 10 ps step limit. At tt the lo's 20 to
* 80 % edge at the quad gates read 43 ps with a 30 ps limit, 34.2 ps with 15 ps and 32.7 ps with 10 ps, against
* 31.7 ps with a 2 ps limit under gear; the switch delays moved by less than 0.5 ps.
.option reltol=1e-3 klu method=trap chgtol=1e-13

* a 1 Tohm node shunt lets gmin stepping through the cross-coupled level shifters of master_bias
.option rshunt=1e12

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vddo vddo 0 {vddo}

* bias as built, from the reference pin, pd low through a kit buffer
vref refsupply 0 {vdd}
iref refsupply iref 100u
xbpd biaspd 0 vdrv 0 sg13g2_buf_1
xbias iref biaspd vbsrc vbbleed vblo vbtail vlo_cm vcas vdd vddo 0 master_bias

* lo from 50 ohm per side with 40 ps edges, the frame's trapezoid started half-way up an edge, so that it
* has no dc part and the coupling capacitors start settled
.func lo_ramp(x) {min(1, max(0, min((x-tlo*floor(x/tlo))/edge, (tlo/2+edge-(x-tlo*floor(x/tlo)))/edge)))}
blop lo_p_src 0 v=-0.6+1.2*lo_ramp(time+edge/2)
blon lo_n_src 0 v=0.6-1.2*lo_ramp(time+edge/2)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
xbuf lo_p lo_n lop lon cp cn vbtail vlo_cm vdd 0 lo_buffer

* Quad gates of the whole array as in the lo_buffer bench, 176.4 um per phase, with the array's sources on side a
* and the bleeds on both, so that the common sources follow the gates. With the common sources held at 0.65 V
* instead, the ss corners read the edge 2.5 ps shorter than the lo_buffer bench.
xqap quaddrainp lop csa 0 sg13_lv_nmos w=88.2u l=0.13u ng=63 m=1
xqan quaddrainn lon csa 0 sg13_lv_nmos w=88.2u l=0.13u ng=63 m=1
xqbp quaddrainn lop csb 0 sg13_lv_nmos w=88.2u l=0.13u ng=63 m=1
xqbn quaddrainp lon csb 0 sg13_lv_nmos w=88.2u l=0.13u ng=63 m=1
vquaddrainp quaddrainp 0 1.1
vquaddrainn quaddrainn 0 1.1
xsources csa vbsrc 0 0 sg13_lv_nmos w=20u l=2u ng=2 m=63
xbleeda csa vbbleed 0 0 sg13_lv_nmos w=1.75u l=1.4u ng=1 m=63
xbleedb csb vbbleed 0 0 sg13_lv_nmos w=1.75u l=1.4u ng=1 m=63
xswitchdraina csa 0 cparasitic c=250f
xswitchdrainb csb 0 cparasitic c=250f
xwlop lop 0 cparasitic c=100f
xwlon lon 0 cparasitic c=100f

* divider with its wire loads, run raised early through a kit buffer
xdiv cp cn run ck2p ck2n lo8 vblo vdd 0 lo_divider
xwck2p ck2p 0 cparasitic c=60f
xwck2n ck2n 0 cparasitic c=60f
xwlo8 lo8 0 cparasitic c=60f
vrun run_src 0 pwl(0 0 300p 0 350p {vdd})
xbrun run run_src vdrv 0 sg13g2_buf_1

* The divide-by-2 starts in one state and the clock buffer's outputs at their mid level, so that the couplers
* hold the charge of a running clock. The synchroniser and the divide-by-4 start as power-down leaves them.
.ic v(xdiv.ma_p)={vdd} v(xdiv.ma_n)={vdd-0.33} v(xdiv.sl_p)={vdd} v(xdiv.sl_n)={vdd-0.33}
+ v(xdiv.kbp)={vdd-0.3} v(xdiv.kbn)={vdd-0.3}
.ic v(xdiv.s1_a)={vdd} v(xdiv.s2_a)=0 v(xdiv.s3_a)={vdd} v(xdiv.d1_a)={vdd} v(xdiv.d2_a)=0
+ v(xdiv.s1_b)={vdd} v(xdiv.s2_b)={vdd} v(xdiv.s3_b)={vdd} v(xdiv.d1_b)={vdd} v(xdiv.d2_b)={vdd}
+ v(xdiv.run1_b)={vdd} v(xdiv.run2)=0 v(xdiv.run3_b)={vdd} v(xdiv.x1)={vdd} v(xdiv.x2)=0

* data toggling every sample period through kit buffers, the weight-1 retimer taking the inverse
vdata data_src 0 pulse(0 {vdd} {tdata} 50p 50p {sample-50p} {2*sample})
vdatab datab_src 0 pulse({vdd} 0 {tdata} 50p 50p {sample-50p} {2*sample})
xbd8 d8 data_src vdrv 0 sg13g2_buf_2
xbdb8 db8 datab_src vdrv 0 sg13g2_buf_2
xbd1 d1 datab_src vdrv 0 sg13g2_buf_2
xbdb1 db1 data_src vdrv 0 sg13g2_buf_2
xr8 d8 db8 ck2p ck2n sp8 sn8 vdd 0 retimer
xr1 d1 db1 ck2p ck2n sp1 sn1 vdd 0 retimer

* the other eight retimers hold their data, so only their clock devices are kept, as the load on ck2
.subckt retimer_clock ckp ckn vss
xmt mt ckp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xmh mh ckn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xst st ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsh sh ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
vmt mt vss 0.3
vmh mh vss 0.3
vst st vss 0.3
vsh sh vss 0.3
.ends
xrc2 ck2p ck2n 0 retimer_clock
xrc3 ck2p ck2n 0 retimer_clock
xrc4 ck2p ck2n 0 retimer_clock
xrc5 ck2p ck2n 0 retimer_clock
xrc6 ck2p ck2n 0 retimer_clock
xrc7 ck2p ck2n 0 retimer_clock
xrc8 ck2p ck2n 0 retimer_clock
xrc9 ck2p ck2n 0 retimer_clock

* switch pairs as in the cells, 5 fF of wire per gate, each drain held at the quad common-source level
.subckt switch_pair dp dn src csa csb vss w=1u l=0.13u ng=1
xa csa dp src vss sg13_lv_nmos w={w} l={l} ng={ng} m=1
xb csb dn src vss sg13_lv_nmos w={w} l={l} ng={ng} m=1
xwp dp vss cparasitic c=5f
xwn dn vss cparasitic c=5f
.ends
.subckt dummy_gates dp dn vss w=1u l=0.13u ng=1
xdp vss dp vss vss sg13_lv_nmos w={w} l={l} ng={ng} m=1
xdn vss dn vss vss sg13_lv_nmos w={w} l={l} ng={ng} m=1
.ends
xs8 sp8 sn8 t0 csa8 csb8 0 switch_pair w={switch8_w} l={switch8_l} ng={switch8_ng}
xs1 sp1 sn1 b0 csa1 csb1 0 switch_pair w={switch1_w} l={switch1_l} ng={switch1_ng}
xd1 sp1 sn1 0 dummy_gates w={dummy1_w} l={dummy1_l} ng={dummy1_ng}
vcsa8 csa8 0 0.65
vcsb8 csb8 0 0.65
vcsa1 csa1 0 0.65
vcsb1 csb1 0 0.65
xsa t0 tie tie tie tie tie tie tie tie b0 vbsrc 0 source_array
vtie tie 0 0.3

* differential probes
elod lod 0 lop lon 1
eckd ckd 0 ck2p ck2n 1
esw8 sw8 0 sp8 sn8 1
esw1 sw1 0 sp1 sn1 1

.save v(lod) v(lop) v(lon) v(ckd) v(sw8) v(sw1) v(sp8) v(sn8) v(sp1) v(sn1) v(d8) v(d1)
+ i(vcsa8) i(vcsb8) i(vcsa1) i(vcsb1)

.control
set wr_singlescale
set wr_vecnames
tran 2p $&tstop 0 10p
let ia8 = -i(vcsa8)
let ib8 = -i(vcsb8)
let ia1 = -i(vcsa1)
let ib1 = -i(vcsb1)
wrdata model_timing lod lop lon ckd sw8 sw1 sp8 sn8 sp1 sn1 d8 d1 ia8 ib8 ia1 ib1
rusage time
.endc
.end
