v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=d}
C {ipin.sym} -300 40 0 0 {name=p1 lab=db}
C {ipin.sym} -300 80 0 0 {name=p2 lab=ckp}
C {ipin.sym} -300 120 0 0 {name=p3 lab=ckn}
C {opin.sym} -300 160 0 0 {name=p4 lab=q}
C {opin.sym} -300 200 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vss}
T {no tail source: each clock device is the tail of its pair, biased through the ac-coupled clock from the vblo replica in lo_divider, so the stack is two high at vdd 1.08 V} -40 350 0 0 0.25 0.25 {}
T {master, transparent while ckp is high, about 0.15 mA; its delay sets the retimer's setup time} -40 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mmct l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l1 lab=mt}
C {lab_pin.sym} -20 500 0 0 {name=l2 lab=ckp}
C {lab_pin.sym} 20 530 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 500 0 0 {name=Mmch l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l5 lab=mh}
C {lab_pin.sym} 160 500 0 0 {name=l6 lab=ckn}
C {lab_pin.sym} 200 530 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 200 500 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 500 0 0 {name=Mmdp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l9 lab=mn}
C {lab_pin.sym} 340 500 0 0 {name=l10 lab=d}
C {lab_pin.sym} 380 530 0 1 {name=l11 lab=mt}
C {lab_pin.sym} 380 500 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 500 0 0 {name=Mmdn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 470 0 1 {name=l13 lab=mp}
C {lab_pin.sym} 520 500 0 0 {name=l14 lab=db}
C {lab_pin.sym} 560 530 0 1 {name=l15 lab=mt}
C {lab_pin.sym} 560 500 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=Mmhp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l17 lab=mn}
C {lab_pin.sym} 700 500 0 0 {name=l18 lab=mp}
C {lab_pin.sym} 740 530 0 1 {name=l19 lab=mh}
C {lab_pin.sym} 740 500 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mmhn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l21 lab=mp}
C {lab_pin.sym} 880 500 0 0 {name=l22 lab=mn}
C {lab_pin.sym} 920 530 0 1 {name=l23 lab=mh}
C {lab_pin.sym} 920 500 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 1080 500 0 0 {name=Rmp w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 470 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1080 530 0 1 {name=l26 lab=mp}
C {sg13g2_pr/rppd.sym} 1260 500 0 0 {name=Rmn w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 470 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1260 530 0 1 {name=l28 lab=mn}
T {slave, transparent while ckn is high: the falling ckp edge captures and launches the switch transition} -40 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=Msct l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l29 lab=st}
C {lab_pin.sym} -20 760 0 0 {name=l30 lab=ckn}
C {lab_pin.sym} 20 790 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 760 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 760 0 0 {name=Msch l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 730 0 1 {name=l33 lab=sh}
C {lab_pin.sym} 160 760 0 0 {name=l34 lab=ckp}
C {lab_pin.sym} 200 790 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 200 760 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 760 0 0 {name=Msdp l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 730 0 1 {name=l37 lab=qb}
C {lab_pin.sym} 340 760 0 0 {name=l38 lab=mp}
C {lab_pin.sym} 380 790 0 1 {name=l39 lab=st}
C {lab_pin.sym} 380 760 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 760 0 0 {name=Msdn l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 730 0 1 {name=l41 lab=q}
C {lab_pin.sym} 520 760 0 0 {name=l42 lab=mn}
C {lab_pin.sym} 560 790 0 1 {name=l43 lab=st}
C {lab_pin.sym} 560 760 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 760 0 0 {name=Mshp l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 730 0 1 {name=l45 lab=qb}
C {lab_pin.sym} 700 760 0 0 {name=l46 lab=q}
C {lab_pin.sym} 740 790 0 1 {name=l47 lab=sh}
C {lab_pin.sym} 740 760 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 760 0 0 {name=Mshn l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l49 lab=q}
C {lab_pin.sym} 880 760 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 920 790 0 1 {name=l51 lab=sh}
C {lab_pin.sym} 920 760 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 1080 760 0 0 {name=Rsp w=1u l=8.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 730 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1080 790 0 1 {name=l54 lab=q}
C {sg13g2_pr/rppd.sym} 1260 760 0 0 {name=Rsn w=1u l=8.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 730 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1260 790 0 1 {name=l56 lab=qb}
T {slave loads: 0.7 V swing from vdd into the data switch gates, so the off switch sits 0.3 V under threshold; q and qb cross near their midpoint, because the clock devices hand the current over without starving} -40 930 0 0 0.25 0.25 {}
