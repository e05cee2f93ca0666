mixing array: common-source capacitance of the weight-8 cells
.param ibsrc=127.0u ibleed=15.9u irep=32u vcas_ref=1.15 vlo_cm=1.35
.param lo_hold=0.3 side=1 cbig=1u

vdd vdd 0 {vdd}
vddo vddo 0 {vddo}

* unit source, bleed and cascode bias replicas, as in the mixing cell bench
ibsrc 0 vbsrc {ibsrc}
xmref vbsrc vbsrc 0 0 sg13_lv_nmos w=20u l=2u ng=2 m=1
ibleed 0 vbbleed {ibleed}
xmbref vbbleed vbbleed 0 0 sg13_lv_nmos w=2.5u l=2u ng=1 m=1
vref vcas_ref 0 {vcas_ref}
ircas vddo vcas {irep}
xmcref vcas vcas vcas_ref 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1

* lo frozen at a peak through its rppd bias resistors; side 1 turns on lop and the dp switches
vbiasp lbp 0 {vlo_cm + side * lo_hold}
vbiasn lbn 0 {vlo_cm - side * lo_hold}
xrbp lbp lop 0 rppd w=0.5u l=19u m=1 b=0
xrbn lbn lon 0 rppd w=0.5u l=19u m=1 b=0
vdatap datap 0 {side > 0 ? vdd : 0}
vdatan datan 0 {side > 0 ? 0 : vdd}
rsp0 datap sp0 100
rsn0 datan sn0 100
rsp1 datap sp1 100
rsn1 datan sn1 100
rsp2 datap sp2 100
rsn2 datan sn2 100
rsp3 datap sp3 100
rsn3 datan sn3 100
rsp4 datap sp4 100
rsn4 datan sn4 100
rsp5 datap sp5 100
rsn5 datan sn5 100
rsp6 datap sp6 100
rsn6 datan sn6 100
rsp7 datap sp7 100
rsn7 datan sn7 100
rsp8 datap sp8 100
rsn8 datan sn8 100
rsp9 datap sp9 100
rsn9 datan sn9 100

xdut sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 sp6 sn6 sp7 sn7 sp8 sn8 sp9 sn9
+ lop lon vbsrc vbbleed vcas outp outn 0 mixing_array

rlp vddo outp 25
rln vddo outn 25

* holds for the ac pass: every node around the common-source nodes is ac grounded
chlop lop 0 {cbig}
chlon lon 0 {cbig}
chdp datap 0 {cbig}
chdn datan 0 {cbig}
chbl vbbleed 0 {cbig}
chsrc vbsrc 0 {cbig}
chcas vcas 0 {cbig}
chop outp 0 {cbig}
chon outn 0 {cbig}
chxp0 xdut.xc0.xp 0 {cbig}
chxn0 xdut.xc0.xn 0 {cbig}
chs0 xdut.src0 0 {cbig}
chxp1 xdut.xc1.xp 0 {cbig}
chxn1 xdut.xc1.xn 0 {cbig}
chs1 xdut.src1 0 {cbig}
chxp2 xdut.xc2.xp 0 {cbig}
chxn2 xdut.xc2.xn 0 {cbig}
chs2 xdut.src2 0 {cbig}
chxp3 xdut.xc3.xp 0 {cbig}
chxn3 xdut.xc3.xn 0 {cbig}
chs3 xdut.src3 0 {cbig}
chxp4 xdut.xc4.xp 0 {cbig}
chxn4 xdut.xc4.xn 0 {cbig}
chs4 xdut.src4 0 {cbig}
chxp5 xdut.xc5.xp 0 {cbig}
chxn5 xdut.xc5.xn 0 {cbig}
chs5 xdut.src5 0 {cbig}
chxp6 xdut.xc6.xp 0 {cbig}
chxn6 xdut.xc6.xn 0 {cbig}
chs6 xdut.src6 0 {cbig}

* one unit ac current into each common-source node of the seven weight-8 cells; the far
* half of each cell is held, so that only the conducting half's node moves
ia0 0 xdut.xc0.csa dc 0 ac {side > 0 ? 1 : 0}
ib0 0 xdut.xc0.csb dc 0 ac {side > 0 ? 0 : 1}
ca0 xdut.xc0.csa 0 {side > 0 ? 1e-18 : cbig}
cb0 xdut.xc0.csb 0 {side > 0 ? cbig : 1e-18}
ia1 0 xdut.xc1.csa dc 0 ac {side > 0 ? 1 : 0}
ib1 0 xdut.xc1.csb dc 0 ac {side > 0 ? 0 : 1}
ca1 xdut.xc1.csa 0 {side > 0 ? 1e-18 : cbig}
cb1 xdut.xc1.csb 0 {side > 0 ? cbig : 1e-18}
ia2 0 xdut.xc2.csa dc 0 ac {side > 0 ? 1 : 0}
ib2 0 xdut.xc2.csb dc 0 ac {side > 0 ? 0 : 1}
ca2 xdut.xc2.csa 0 {side > 0 ? 1e-18 : cbig}
cb2 xdut.xc2.csb 0 {side > 0 ? cbig : 1e-18}
ia3 0 xdut.xc3.csa dc 0 ac {side > 0 ? 1 : 0}
ib3 0 xdut.xc3.csb dc 0 ac {side > 0 ? 0 : 1}
ca3 xdut.xc3.csa 0 {side > 0 ? 1e-18 : cbig}
cb3 xdut.xc3.csb 0 {side > 0 ? cbig : 1e-18}
ia4 0 xdut.xc4.csa dc 0 ac {side > 0 ? 1 : 0}
ib4 0 xdut.xc4.csb dc 0 ac {side > 0 ? 0 : 1}
ca4 xdut.xc4.csa 0 {side > 0 ? 1e-18 : cbig}
cb4 xdut.xc4.csb 0 {side > 0 ? cbig : 1e-18}
ia5 0 xdut.xc5.csa dc 0 ac {side > 0 ? 1 : 0}
ib5 0 xdut.xc5.csb dc 0 ac {side > 0 ? 0 : 1}
ca5 xdut.xc5.csa 0 {side > 0 ? 1e-18 : cbig}
cb5 xdut.xc5.csb 0 {side > 0 ? cbig : 1e-18}
ia6 0 xdut.xc6.csa dc 0 ac {side > 0 ? 1 : 0}
ib6 0 xdut.xc6.csb dc 0 ac {side > 0 ? 0 : 1}
ca6 xdut.xc6.csa 0 {side > 0 ? 1e-18 : cbig}
cb6 xdut.xc6.csb 0 {side > 0 ? cbig : 1e-18}

.control
save v(xdut.xc0.csa) v(xdut.xc1.csa) v(xdut.xc2.csa) v(xdut.xc3.csa) v(xdut.xc4.csa) v(xdut.xc5.csa) v(xdut.xc6.csa)
+ v(xdut.xc0.csb) v(xdut.xc1.csb) v(xdut.xc2.csb) v(xdut.xc3.csb) v(xdut.xc4.csb) v(xdut.xc5.csb) v(xdut.xc6.csb)
let w=2*pi*1e9
let ccs_ff=0

* half a: lop and dp high
op
print v(xdut.xc0.csa) v(xdut.xc0.csb)
ac lin 1 1g 1g
let k=0
foreach node v(xdut.xc0.csa) v(xdut.xc1.csa) v(xdut.xc2.csa) v(xdut.xc3.csa) v(xdut.xc4.csa) v(xdut.xc5.csa) v(xdut.xc6.csa)
  let c=imag(1/$node)/w*1e15
  echo "ccs_a$&k = $&c"
  if c > ccs_ff
    let ccs_ff=c
  end
  let k=k+1
end

* half b: lon and dn high
alterparam side=-1
reset
op
ac lin 1 1g 1g
let k=0
foreach node v(xdut.xc0.csb) v(xdut.xc1.csb) v(xdut.xc2.csb) v(xdut.xc3.csb) v(xdut.xc4.csb) v(xdut.xc5.csb) v(xdut.xc6.csb)
  let c=imag(1/$node)/w*1e15
  echo "ccs_b$&k = $&c"
  if c > ccs_ff
    let ccs_ff=c
  end
  let k=k+1
end
echo "ccs_ff = $&ccs_ff"
.endc
.end
