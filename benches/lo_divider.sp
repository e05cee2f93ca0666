lo_divider: lo8 capture at the latches, ck2 retiming and the switch transition against the lo, four start cases

.param tlo=409.8p sample=3.2784n amp=0.6 edge=40p
.param state=0 late=0 delay={2*state*tlo} trun={300p+state*tlo+2*late*tlo}
* trap, a 30 ps step limit and a 0.1 pC charge tolerance; a 20 ps limit moves the switch crossings by 0.2 ps
.option reltol=1e-3 klu method=trap chgtol=1e-13

* a 1 Tohm node shunt lets gmin stepping through the cross-coupled level shifters of master_bias
.option rshunt=1e12

* supplies: the divider, latches and retimers on vdd; lo buffer, bias and kit cells on their own
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vdrv vdrv 0 {vdd}
vddo vddo 0 {vddo}
vss vss 0 0

* master_bias as built, running from the start: vbtail to the lo buffer, vblo to the divider and retimers,
* vbsrc to the source array
vref refsupply 0 {vdd}
iref refsupply iref 100u
xbpdbias biaspd vss vdrv vss sg13g2_buf_1
xbias iref biaspd vbsrc vbbleed vblo vbtail vlo_cm vcas vbuf vddo vss master_bias

* sample clock and lo as in the whole-circuit frame: the lo at the pins crosses 20 ps after clk at the pins.
* In state 1 clk and data start two lo periods later, which leaves every phase as it is and gives run room
* before the first clk edge.
vclk clk_src 0 pulse(0 {vdd} {delay} 50p 50p {sample/2-50p} {sample})
xbclk clk clk_src vdrv vss sg13g2_buf_4
vlop srcp locm pwl(0 0 {edge/2} {amp} {tlo/2-edge/2} {amp} {tlo/2+edge/2} {-amp} {tlo-edge/2} {-amp} {tlo} 0) r=0 td=45p
vlon srcn locm pwl(0 0 {edge/2} {-amp} {tlo/2-edge/2} {-amp} {tlo/2+edge/2} {amp} {tlo-edge/2} {amp} {tlo} 0) r=0 td=45p
vlocm locm 0 0.6
rsp srcp lo_p 50
rsn srcn lo_n 50

* lo buffer into the quad gates of the array, 176 um per phase, and their wire
xbuf lo_p lo_n gp gn cp cn vbtail vlo_cm vbuf vss lo_buffer
xqp qd gp qs vss sg13_lv_nmos w=176u l=0.13u ng=64 m=1
xqn qd gn qs vss sg13_lv_nmos w=176u l=0.13u ng=64 m=1
vqd qd 0 0.95
vqs qs 0 0.65
xwgp gp vss cparasitic c=100f
xwgn gn vss cparasitic c=100f

* divider with its wire loads
xdut cp cn run ck2p ck2n lo8 vblo vdd vss lo_divider
xwck2p ck2p vss cparasitic c=60f
xwck2n ck2n vss cparasitic c=60f
xwlo8 lo8 vss cparasitic c=60f

* the divide-by-2 starts in either state; the clock buffer's outputs start at their mid level, so that its
* couplers hold the charge of a running clock and the retimers' clock bias needs no settling
.ic v(xdut.ma_p)={vdd-0.33*state} v(xdut.ma_n)={vdd-0.33+0.33*state}
+ v(xdut.sl_p)={vdd-0.33*state} v(xdut.sl_n)={vdd-0.33+0.33*state}
+ v(xdut.kbp)={vdd-0.3} v(xdut.kbn)={vdd-0.3}

* the synchroniser and the divide-by-4 start as power-down leaves them: every precharged node high, each
* input node the inverse of its input, and the outputs where their bleeders hold them. With ck2 high at the
* operating point these dynamic nodes would otherwise float to any level.
.ic v(xdut.s1_a)={vdd} v(xdut.s2_a)=0 v(xdut.s3_a)={vdd} v(xdut.d1_a)={vdd} v(xdut.d2_a)=0
+ v(xdut.s1_b)={vdd} v(xdut.s2_b)={vdd} v(xdut.s3_b)={vdd} v(xdut.d1_b)={vdd} v(xdut.d2_b)={vdd}
+ v(xdut.run1_b)={vdd} v(xdut.run2)=0 v(xdut.run3_b)={vdd} v(xdut.x1)={vdd} v(xdut.x2)=0

* run through a kit buffer, early and 820 ps later, so that ck2 samples it one cycle apart. The early run comes
* 0.29 ns after clk (state 0) or 0.12 ns before it (state 1), half-way between two sampling edges at tt and no
* later than the controller's run_enable (0.25 to 0.55 ns after clk).
vrun run_src 0 pwl(0 0 {trun} 0 {trun+50p} {vdd})
xbrun run run_src vdrv vss sg13g2_buf_1

* controller outputs: a kit flop toggling on clk rise, each bit through its own kit buffer
xff q0 qn0 clk qn0 vdrv vdrv vss sg13g2_dfrbp_1
xbd0 d0 q0 vdrv vss sg13g2_buf_2
xbd9 d9 qn0 vdrv vss sg13g2_buf_2

* latches of cells 0 (set) and 9 (clear), preset to code 32 until 0.5 ns; cells 1 to 8 as the clock gates
* of their latches, with their retimers held at the latches' preset levels
vpd pd_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xbpd pd pd_src vdrv vss sg13g2_buf_1
xl0 d0 lo8 pd vss l0 lb0 vdd vss retiming_latch
xl9 d9 lo8 vss pd l9 lb9 vdd vss retiming_latch
.subckt latch_clock ck vdd vss
xp ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm mb ck tm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
xlc1 lo8 vdd vss latch_clock
xlc2 lo8 vdd vss latch_clock
xlc3 lo8 vdd vss latch_clock
xlc4 lo8 vdd vss latch_clock
xlc5 lo8 vdd vss latch_clock
xlc6 lo8 vdd vss latch_clock
xlc7 lo8 vdd vss latch_clock
xlc8 lo8 vdd vss latch_clock

* retimers
xr0 l0 lb0 ck2p ck2n sp0 sn0 vdd vss retimer
xr9 l9 lb9 ck2p ck2n sp9 sn9 vdd vss retimer

* retimers 1 to 8 hold their data, so only their clock devices are kept, as the load on ck2p and ck2n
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
xr1 ck2p ck2n vss retimer_clock
xr2 ck2p ck2n vss retimer_clock
xr3 ck2p ck2n vss retimer_clock
xr4 ck2p ck2n vss retimer_clock
xr5 ck2p ck2n vss retimer_clock
xr6 ck2p ck2n vss retimer_clock
xr7 ck2p ck2n vss retimer_clock
xr8 ck2p ck2n vss retimer_clock

* data switch pairs of each weight as drawn in mixing_cell (dummy gates on the binary cells), their
* sources from the source array, the quad common sources held at their level, 5 fF of wire per gate
.subckt switch8 dp dn src vss
xa cs dp src vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xb cs dn src vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
vcs cs vss 0.65
xwp dp vss cparasitic c=5f
xwn dn vss cparasitic c=5f
.ends
.subckt switch_binary dp dn src vss w=8u ng=4 wd=8u ngd=4
xa cs dp src vss sg13_lv_nmos w={w} l=0.13u ng={ng} m=1
xb cs dn src vss sg13_lv_nmos w={w} l=0.13u ng={ng} m=1
xdp vss dp vss vss sg13_lv_nmos w={wd} l=0.13u ng={ngd} m=1
xdn vss dn vss vss sg13_lv_nmos w={wd} l=0.13u ng={ngd} m=1
vcs cs vss 0.65
xwp dp vss cparasitic c=5f
xwn dn vss cparasitic c=5f
.ends
xs0 sp0 sn0 src0 vss switch8
xs9 sp9 sn9 src9 vss switch_binary w=2u ng=1 wd=14u ngd=7
xsrc src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 vbsrc vss source_array

* differential probes
elo lod 0 gp gn 1
ecp cpd 0 cp cn 1
ema mad 0 xdut.ma_p xdut.ma_n 1
eck ckd 0 ck2p ck2n 1
el0 ld0 0 l0 lb0 1
el9 ld9 0 l9 lb9 1
em0 mq0 0 xr0.mp xr0.mn 1
em9 mq9 0 xr9.mp xr9.mn 1
es0 sw0 0 sp0 sn0 1
es9 sw9 0 sp9 sn9 1

.save v(lod) v(cpd) v(mad) v(ckd) v(ld0) v(ld9) v(mq0) v(mq9) v(sw0) v(sw9) v(lo8) v(run) v(d0) v(d9)
+ v(xl0.mb) v(xl0.ckb) v(xl9.mb) v(xl9.ckb) v(sp0) v(src0) i(vdd)

.control
set wr_singlescale
set wr_vecnames
foreach st 0 1
  foreach lt 0 1
    alterparam state=$st
    alterparam late=$lt
    reset
    let tend = 7.3n + 0.8n * $lt + 2 * $st * 409.8p
    tran 2p $&tend 0 30p
    let idd = -i(vdd)
    let mb0 = v(xl0.mb)
    let ckb0 = v(xl0.ckb)
    let mb9 = v(xl9.mb)
    let ckb9 = v(xl9.ckb)
    wrdata lo_divider_$st$lt lod cpd mad ckd ld0 ld9 mq0 mq9 sw0 sw9 lo8 run d0 d9 mb0 ckb0 mb9 ckb9 sp0 src0 idd
    rusage time
  end
end
.endc
.end
