voutmixdac model timing: lo at the quad gates, and the switch transitions and common-source dips of a weight-8 and a weight-1 cell, alone and with all ten retimers switching (run by measure/model_terms.py)

* The command puts the corner's header and the cells ahead of this text, with the switch and dummy sizes of
* the weight-8 and weight-1 cells from their netlists (switch8_w, switch1_w, dummy1_w and so on).

.param tlo={1/2.44g} sample={8*tlo} edge=40p
* The first data change reaches the retimers half a ck2 period before the capture edge at tt. The first run
* ends 1.6 ns after the second switch transition, where the common sources have settled again, the second run
* 0.3 ns after it.
.param tdata=1.39n tstop=7.0n tstop_load=5.6n
.csparam tstop={tstop}
.csparam tstop_load={tstop_load}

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

* The other eight retimers hold their data in the first run and toggle with the weight-8 cell in the second,
* which gives the switch transition's delay against the number of retimers that switch on the same ck2 edge.
.param toggling=0
vdatax datax_src 0 pulse(0 {toggling*vdd} {tdata} 50p 50p {sample-50p} {2*sample})
vdataxb dataxb_src 0 pulse({vdd} {vdd-toggling*vdd} {tdata} 50p 50p {sample-50p} {2*sample})
.subckt other_cell data datab ck2p ck2n sp sn src vdrv vdd vss w=1u l=0.13u ng=1
xbd d data vdrv vss sg13g2_buf_2
xbdb db datab vdrv vss sg13g2_buf_2
xr d db ck2p ck2n sp sn vdd vss retimer
xs sp sn src cs cs vss switch_pair w={w} l={l} ng={ng}
vcs cs vss 0.65
.ends
xo2 datax_src dataxb_src ck2p ck2n spo2 sno2 t1 vdrv vdd 0 other_cell w={switch8_w} l={switch8_l} ng={switch8_ng}
xo3 datax_src dataxb_src ck2p ck2n spo3 sno3 t2 vdrv vdd 0 other_cell w={switch8_w} l={switch8_l} ng={switch8_ng}
xo4 datax_src dataxb_src ck2p ck2n spo4 sno4 t3 vdrv vdd 0 other_cell w={switch8_w} l={switch8_l} ng={switch8_ng}
xo5 datax_src dataxb_src ck2p ck2n spo5 sno5 t4 vdrv vdd 0 other_cell w={switch8_w} l={switch8_l} ng={switch8_ng}
xo6 datax_src dataxb_src ck2p ck2n spo6 sno6 t5 vdrv vdd 0 other_cell w={switch8_w} l={switch8_l} ng={switch8_ng}
xo7 datax_src dataxb_src ck2p ck2n spo7 sno7 t6 vdrv vdd 0 other_cell w={switch8_w} l={switch8_l} ng={switch8_ng}
xo8 datax_src dataxb_src ck2p ck2n spo8 sno8 b2 vdrv vdd 0 other_cell w={switch4_w} l={switch4_l} ng={switch4_ng}
xdo8 spo8 sno8 0 dummy_gates w={dummy4_w} l={dummy4_l} ng={dummy4_ng}
xo9 datax_src dataxb_src ck2p ck2n spo9 sno9 b1 vdrv vdd 0 other_cell w={switch2_w} l={switch2_l} ng={switch2_ng}
xdo9 spo9 sno9 0 dummy_gates w={dummy2_w} l={dummy2_l} ng={dummy2_ng}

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
xsa t0 t1 t2 t3 t4 t5 t6 b2 b1 b0 vbsrc 0 source_array

* differential probes
elod lod 0 lop lon 1
eckd ckd 0 ck2p ck2n 1
esw8 sw8 0 sp8 sn8 1
esw1 sw1 0 sp1 sn1 1

.save v(lod) v(lop) v(lon) v(ckd) v(sw8) v(sw1) v(sp8) v(sn8) v(sp1) v(sn1) v(d8) v(d1) v(t0) v(b0)
+ i(vcsa8) i(vcsb8) i(vcsa1) i(vcsb1)

.control
set wr_singlescale
set wr_vecnames
tran 2p $&tstop 0 10p
let ia8 = -i(vcsa8)
let ib8 = -i(vcsb8)
let ia1 = -i(vcsa1)
let ib1 = -i(vcsb1)
let src8 = v(t0)
let src1 = v(b0)
wrdata model_timing lod lop lon ckd sw8 sw1 sp8 sn8 sp1 sn1 d8 d1 ia8 ib8 ia1 ib1 src8 src1
rusage time

* the same with the other eight retimers switching too
alterparam toggling=1
reset
tran 2p $&tstop_load 0 10p
wrdata model_timing_load lod lop lon sw8 sw1
rusage time
.endc
.end
