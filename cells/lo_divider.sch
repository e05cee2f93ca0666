v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=cp}
C {ipin.sym} -300 40 0 0 {name=p1 lab=cn}
C {ipin.sym} -300 80 0 0 {name=p2 lab=run}
C {opin.sym} -300 120 0 0 {name=p3 lab=lo8}
C {ipin.sym} -300 160 0 0 {name=p4 lab=vblo}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vss}
T {cml divide-by-2 master, transparent while cp is high, one tail unit, 0.33 V swing per side} -40 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mmt l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ma_t}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=vblo}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=Mmc l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 30 0 1 {name=l5 lab=ma_s}
C {lab_pin.sym} 160 60 0 0 {name=l6 lab=cp}
C {lab_pin.sym} 200 90 0 1 {name=l7 lab=ma_t}
C {lab_pin.sym} 200 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 0 {name=Mmh l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l9 lab=ma_h}
C {lab_pin.sym} 340 60 0 0 {name=l10 lab=cn}
C {lab_pin.sym} 380 90 0 1 {name=l11 lab=ma_t}
C {lab_pin.sym} 380 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 60 0 0 {name=Mmip l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 30 0 1 {name=l13 lab=ma_n}
C {lab_pin.sym} 520 60 0 0 {name=l14 lab=sl_n}
C {lab_pin.sym} 560 90 0 1 {name=l15 lab=ma_s}
C {lab_pin.sym} 560 60 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=Mmin l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l17 lab=ma_p}
C {lab_pin.sym} 700 60 0 0 {name=l18 lab=sl_p}
C {lab_pin.sym} 740 90 0 1 {name=l19 lab=ma_s}
C {lab_pin.sym} 740 60 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=Mmxp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l21 lab=ma_n}
C {lab_pin.sym} 880 60 0 0 {name=l22 lab=ma_p}
C {lab_pin.sym} 920 90 0 1 {name=l23 lab=ma_h}
C {lab_pin.sym} 920 60 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 60 0 0 {name=Mmxn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l25 lab=ma_p}
C {lab_pin.sym} 1060 60 0 0 {name=l26 lab=ma_n}
C {lab_pin.sym} 1100 90 0 1 {name=l27 lab=ma_h}
C {lab_pin.sym} 1100 60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 1260 60 0 0 {name=Rmp w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1260 90 0 1 {name=l30 lab=ma_p}
C {sg13g2_pr/rppd.sym} 1440 60 0 0 {name=Rmn w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1440 90 0 1 {name=l32 lab=ma_n}
T {cml divide-by-2 slave, transparent while cn is high, same sizes} -40 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Mst l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=sl_t}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=vblo}
C {lab_pin.sym} 20 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 320 0 0 {name=Msc l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 290 0 1 {name=l37 lab=sl_s}
C {lab_pin.sym} 160 320 0 0 {name=l38 lab=cn}
C {lab_pin.sym} 200 350 0 1 {name=l39 lab=sl_t}
C {lab_pin.sym} 200 320 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=Msh l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l41 lab=sl_h}
C {lab_pin.sym} 340 320 0 0 {name=l42 lab=cp}
C {lab_pin.sym} 380 350 0 1 {name=l43 lab=sl_t}
C {lab_pin.sym} 380 320 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 320 0 0 {name=Msip l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 290 0 1 {name=l45 lab=sl_n}
C {lab_pin.sym} 520 320 0 0 {name=l46 lab=ma_p}
C {lab_pin.sym} 560 350 0 1 {name=l47 lab=sl_s}
C {lab_pin.sym} 560 320 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=Msin l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l49 lab=sl_p}
C {lab_pin.sym} 700 320 0 0 {name=l50 lab=ma_n}
C {lab_pin.sym} 740 350 0 1 {name=l51 lab=sl_s}
C {lab_pin.sym} 740 320 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=Msxp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l53 lab=sl_n}
C {lab_pin.sym} 880 320 0 0 {name=l54 lab=sl_p}
C {lab_pin.sym} 920 350 0 1 {name=l55 lab=sl_h}
C {lab_pin.sym} 920 320 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=Msxn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l57 lab=sl_p}
C {lab_pin.sym} 1060 320 0 0 {name=l58 lab=sl_n}
C {lab_pin.sym} 1100 350 0 1 {name=l59 lab=sl_h}
C {lab_pin.sym} 1100 320 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 1260 320 0 0 {name=Rsp w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 290 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1260 350 0 1 {name=l62 lab=sl_p}
C {sg13g2_pr/rppd.sym} 1440 320 0 0 {name=Rsn w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 290 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1440 350 0 1 {name=l64 lab=sl_n}
T {lo/2 to cmos, one tail unit, long pull-up parks ck2 low while the tail is off; the inverter is skewed low, so the partial swing of cv_o at ss_hot still gives a full ck2} -40 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=Mcvt l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l65 lab=cv_t}
C {lab_pin.sym} -20 580 0 0 {name=l66 lab=vblo}
C {lab_pin.sym} 20 610 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 580 0 0 {name=Mcva l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 550 0 1 {name=l69 lab=cv_d}
C {lab_pin.sym} 160 580 0 0 {name=l70 lab=sl_n}
C {lab_pin.sym} 200 610 0 1 {name=l71 lab=cv_t}
C {lab_pin.sym} 200 580 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 580 0 0 {name=Mcvb l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l73 lab=cv_o}
C {lab_pin.sym} 340 580 0 0 {name=l74 lab=sl_p}
C {lab_pin.sym} 380 610 0 1 {name=l75 lab=cv_t}
C {lab_pin.sym} 380 580 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 580 0 0 {name=Mcvd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 550 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 520 580 0 0 {name=l78 lab=cv_d}
C {lab_pin.sym} 560 610 0 1 {name=l79 lab=cv_d}
C {lab_pin.sym} 560 580 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 580 0 0 {name=Mcvo l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 700 580 0 0 {name=l82 lab=cv_d}
C {lab_pin.sym} 740 610 0 1 {name=l83 lab=cv_o}
C {lab_pin.sym} 740 580 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 580 0 0 {name=Mcvl l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 880 580 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 920 610 0 1 {name=l87 lab=cv_o}
C {lab_pin.sym} 920 580 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 580 0 0 {name=Mckp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 550 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1060 580 0 0 {name=l90 lab=cv_o}
C {lab_pin.sym} 1100 610 0 1 {name=l91 lab=ck2}
C {lab_pin.sym} 1100 580 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 580 0 0 {name=Mckn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l93 lab=ck2}
C {lab_pin.sym} 1240 580 0 0 {name=l94 lab=cv_o}
C {lab_pin.sym} 1280 610 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1280 580 0 1 {name=l96 lab=vss}
T {run synchroniser, two tspc flops on the ck2 rise, long bleeders set each flop output in power-down} -40 750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=Ms1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l98 lab=run}
C {lab_pin.sym} 20 870 0 1 {name=l99 lab=s1_x}
C {lab_pin.sym} 20 840 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 840 0 0 {name=Ms1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 810 0 1 {name=l101 lab=s1_x}
C {lab_pin.sym} 160 840 0 0 {name=l102 lab=ck2}
C {lab_pin.sym} 200 870 0 1 {name=l103 lab=s1_a}
C {lab_pin.sym} 200 840 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 840 0 0 {name=Ms1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 810 0 1 {name=l105 lab=s1_a}
C {lab_pin.sym} 340 840 0 0 {name=l106 lab=run}
C {lab_pin.sym} 380 870 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 380 840 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 840 0 0 {name=Ms1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 810 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 520 840 0 0 {name=l110 lab=ck2}
C {lab_pin.sym} 560 870 0 1 {name=l111 lab=s1_b}
C {lab_pin.sym} 560 840 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 840 0 0 {name=Ms1e l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 1 {name=l113 lab=s1_b}
C {lab_pin.sym} 700 840 0 0 {name=l114 lab=s1_a}
C {lab_pin.sym} 740 870 0 1 {name=l115 lab=s1_y}
C {lab_pin.sym} 740 840 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 840 0 0 {name=Ms1f l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 1 {name=l117 lab=s1_y}
C {lab_pin.sym} 880 840 0 0 {name=l118 lab=ck2}
C {lab_pin.sym} 920 870 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 840 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 840 0 0 {name=Ms1g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 810 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1060 840 0 0 {name=l122 lab=s1_b}
C {lab_pin.sym} 1100 870 0 1 {name=l123 lab=run1_b}
C {lab_pin.sym} 1100 840 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 840 0 0 {name=Ms1h l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l125 lab=run1_b}
C {lab_pin.sym} 1240 840 0 0 {name=l126 lab=ck2}
C {lab_pin.sym} 1280 870 0 1 {name=l127 lab=s1_z}
C {lab_pin.sym} 1280 840 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 840 0 0 {name=Ms1i l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 810 0 1 {name=l129 lab=s1_z}
C {lab_pin.sym} 1420 840 0 0 {name=l130 lab=s1_b}
C {lab_pin.sym} 1460 870 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1460 840 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 840 0 0 {name=Ms1l l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 810 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1600 840 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1640 870 0 1 {name=l135 lab=run1_b}
C {lab_pin.sym} 1640 840 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 840 0 0 {name=Ms2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1780 840 0 0 {name=l138 lab=run1_b}
C {lab_pin.sym} 1820 870 0 1 {name=l139 lab=s2_x}
C {lab_pin.sym} 1820 840 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 840 0 0 {name=Ms2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 810 0 1 {name=l141 lab=s2_x}
C {lab_pin.sym} 1960 840 0 0 {name=l142 lab=ck2}
C {lab_pin.sym} 2000 870 0 1 {name=l143 lab=s2_a}
C {lab_pin.sym} 2000 840 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 840 0 0 {name=Ms2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 810 0 1 {name=l145 lab=s2_a}
C {lab_pin.sym} 2140 840 0 0 {name=l146 lab=run1_b}
C {lab_pin.sym} 2180 870 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2180 840 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 840 0 0 {name=Ms2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 810 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2320 840 0 0 {name=l150 lab=ck2}
C {lab_pin.sym} 2360 870 0 1 {name=l151 lab=s2_b}
C {lab_pin.sym} 2360 840 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 840 0 0 {name=Ms2e l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 810 0 1 {name=l153 lab=s2_b}
C {lab_pin.sym} 2500 840 0 0 {name=l154 lab=s2_a}
C {lab_pin.sym} 2540 870 0 1 {name=l155 lab=s2_y}
C {lab_pin.sym} 2540 840 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 840 0 0 {name=Ms2f l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 810 0 1 {name=l157 lab=s2_y}
C {lab_pin.sym} 2680 840 0 0 {name=l158 lab=ck2}
C {lab_pin.sym} 2720 870 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2720 840 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 840 0 0 {name=Ms2g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 810 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 2860 840 0 0 {name=l162 lab=s2_b}
C {lab_pin.sym} 2900 870 0 1 {name=l163 lab=run2}
C {lab_pin.sym} 2900 840 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 840 0 0 {name=Ms2h l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 810 0 1 {name=l165 lab=run2}
C {lab_pin.sym} 3040 840 0 0 {name=l166 lab=ck2}
C {lab_pin.sym} 3080 870 0 1 {name=l167 lab=s2_z}
C {lab_pin.sym} 3080 840 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 840 0 0 {name=Ms2i l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 810 0 1 {name=l169 lab=s2_z}
C {lab_pin.sym} 3220 840 0 0 {name=l170 lab=s2_b}
C {lab_pin.sym} 3260 870 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3260 840 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 840 0 0 {name=Ms2l l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 810 0 1 {name=l173 lab=run2}
C {lab_pin.sym} 3400 840 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 3440 870 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3440 840 0 1 {name=l176 lab=vss}
T {divide-by-4, johnson pair, held at x1 high and x2 low} -40 1010 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Md1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l178 lab=x2}
C {lab_pin.sym} 20 1130 0 1 {name=l179 lab=d1_x}
C {lab_pin.sym} 20 1100 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1100 0 0 {name=Md1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 1070 0 1 {name=l181 lab=d1_x}
C {lab_pin.sym} 160 1100 0 0 {name=l182 lab=ck2}
C {lab_pin.sym} 200 1130 0 1 {name=l183 lab=d1_a}
C {lab_pin.sym} 200 1100 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=Md1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l185 lab=d1_a}
C {lab_pin.sym} 340 1100 0 0 {name=l186 lab=x2}
C {lab_pin.sym} 380 1130 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 380 1100 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1100 0 0 {name=Md1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 1070 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 520 1100 0 0 {name=l190 lab=ck2}
C {lab_pin.sym} 560 1130 0 1 {name=l191 lab=d1_b}
C {lab_pin.sym} 560 1100 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1100 0 0 {name=Md1e l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l193 lab=d1_b}
C {lab_pin.sym} 700 1100 0 0 {name=l194 lab=d1_a}
C {lab_pin.sym} 740 1130 0 1 {name=l195 lab=d1_y}
C {lab_pin.sym} 740 1100 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=Md1f l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l197 lab=d1_y}
C {lab_pin.sym} 880 1100 0 0 {name=l198 lab=ck2}
C {lab_pin.sym} 920 1130 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 920 1100 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1100 0 0 {name=Md1g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1060 1100 0 0 {name=l202 lab=d1_b}
C {lab_pin.sym} 1100 1130 0 1 {name=l203 lab=x1}
C {lab_pin.sym} 1100 1100 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=Md1h l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l205 lab=x1}
C {lab_pin.sym} 1240 1100 0 0 {name=l206 lab=ck2}
C {lab_pin.sym} 1280 1130 0 1 {name=l207 lab=d1_z}
C {lab_pin.sym} 1280 1100 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1100 0 0 {name=Md1i l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l209 lab=d1_z}
C {lab_pin.sym} 1420 1100 0 0 {name=l210 lab=d1_b}
C {lab_pin.sym} 1460 1130 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1460 1100 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1100 0 0 {name=Md1l l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1070 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1600 1100 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1640 1130 0 1 {name=l215 lab=x1}
C {lab_pin.sym} 1640 1100 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=Md2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=l218 lab=g2}
C {lab_pin.sym} 1820 1130 0 1 {name=l219 lab=d2_x}
C {lab_pin.sym} 1820 1100 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1100 0 0 {name=Md2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1070 0 1 {name=l221 lab=d2_x}
C {lab_pin.sym} 1960 1100 0 0 {name=l222 lab=ck2}
C {lab_pin.sym} 2000 1130 0 1 {name=l223 lab=d2_a}
C {lab_pin.sym} 2000 1100 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1100 0 0 {name=Md2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1070 0 1 {name=l225 lab=d2_a}
C {lab_pin.sym} 2140 1100 0 0 {name=l226 lab=g2}
C {lab_pin.sym} 2180 1130 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2180 1100 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1100 0 0 {name=Md2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1070 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2320 1100 0 0 {name=l230 lab=ck2}
C {lab_pin.sym} 2360 1130 0 1 {name=l231 lab=d2_b}
C {lab_pin.sym} 2360 1100 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1100 0 0 {name=Md2e l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1070 0 1 {name=l233 lab=d2_b}
C {lab_pin.sym} 2500 1100 0 0 {name=l234 lab=d2_a}
C {lab_pin.sym} 2540 1130 0 1 {name=l235 lab=d2_y}
C {lab_pin.sym} 2540 1100 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1100 0 0 {name=Md2f l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1070 0 1 {name=l237 lab=d2_y}
C {lab_pin.sym} 2680 1100 0 0 {name=l238 lab=ck2}
C {lab_pin.sym} 2720 1130 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2720 1100 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1100 0 0 {name=Md2g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 1070 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2860 1100 0 0 {name=l242 lab=d2_b}
C {lab_pin.sym} 2900 1130 0 1 {name=l243 lab=x2}
C {lab_pin.sym} 2900 1100 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 1100 0 0 {name=Md2h l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1070 0 1 {name=l245 lab=x2}
C {lab_pin.sym} 3040 1100 0 0 {name=l246 lab=ck2}
C {lab_pin.sym} 3080 1130 0 1 {name=l247 lab=d2_z}
C {lab_pin.sym} 3080 1100 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1100 0 0 {name=Md2i l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 1070 0 1 {name=l249 lab=d2_z}
C {lab_pin.sym} 3220 1100 0 0 {name=l250 lab=d2_b}
C {lab_pin.sym} 3260 1130 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 3260 1100 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 1100 0 0 {name=Md2l l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 1070 0 1 {name=l253 lab=x2}
C {lab_pin.sym} 3400 1100 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 3440 1130 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 3440 1100 0 1 {name=l256 lab=vss}
T {x2 starts a pulse only with run2 and never cuts one short} -40 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=Mgna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l257 lab=g2}
C {lab_pin.sym} -20 1360 0 0 {name=l258 lab=x1}
C {lab_pin.sym} 20 1390 0 1 {name=l259 lab=g_n}
C {lab_pin.sym} 20 1360 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1360 0 0 {name=Mgnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1330 0 1 {name=l261 lab=g_n}
C {lab_pin.sym} 160 1360 0 0 {name=l262 lab=run2}
C {lab_pin.sym} 200 1390 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 200 1360 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1360 0 0 {name=Mgnc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1330 0 1 {name=l265 lab=g_n}
C {lab_pin.sym} 340 1360 0 0 {name=l266 lab=x2}
C {lab_pin.sym} 380 1390 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 380 1360 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1360 0 0 {name=Mgpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 1330 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 520 1360 0 0 {name=l270 lab=x1}
C {lab_pin.sym} 560 1390 0 1 {name=l271 lab=g2}
C {lab_pin.sym} 560 1360 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1360 0 0 {name=Mgpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1330 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 700 1360 0 0 {name=l274 lab=run2}
C {lab_pin.sym} 740 1390 0 1 {name=l275 lab=g_p}
C {lab_pin.sym} 740 1360 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1360 0 0 {name=Mgpc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l277 lab=g_p}
C {lab_pin.sym} 880 1360 0 0 {name=l278 lab=x2}
C {lab_pin.sym} 920 1390 0 1 {name=l279 lab=g2}
C {lab_pin.sym} 920 1360 0 1 {name=l280 lab=vdd}
T {lo8 buffer, ten latch clocks and 60 fF of wire} -40 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=Mbap l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} -20 1620 0 0 {name=l282 lab=x2}
C {lab_pin.sym} 20 1650 0 1 {name=l283 lab=lo8_b}
C {lab_pin.sym} 20 1620 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1620 0 0 {name=Mban l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1590 0 1 {name=l285 lab=lo8_b}
C {lab_pin.sym} 160 1620 0 0 {name=l286 lab=x2}
C {lab_pin.sym} 200 1650 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 200 1620 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1620 0 0 {name=Mbbp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1590 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 340 1620 0 0 {name=l290 lab=lo8_b}
C {lab_pin.sym} 380 1650 0 1 {name=l291 lab=lo8}
C {lab_pin.sym} 380 1620 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1620 0 0 {name=Mbbn l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1590 0 1 {name=l293 lab=lo8}
C {lab_pin.sym} 520 1620 0 0 {name=l294 lab=lo8_b}
C {lab_pin.sym} 560 1650 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 560 1620 0 1 {name=l296 lab=vss}
