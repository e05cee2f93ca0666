v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=cp}
C {ipin.sym} -300 40 0 0 {name=p1 lab=cn}
C {ipin.sym} -300 80 0 0 {name=p2 lab=run}
C {opin.sym} -300 120 0 0 {name=p3 lab=ck2p}
C {opin.sym} -300 160 0 0 {name=p4 lab=ck2n}
C {opin.sym} -300 200 0 0 {name=p5 lab=lo8}
C {ipin.sym} -300 240 0 0 {name=p6 lab=vblo}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vss}
T {cml divide-by-2 master, transparent while cp is high, one tail unit; the 9 um loads keep the hold pair regenerating with bcs resistors at ss, -20 C} -40 -30 0 0 0.25 0.25 {}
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
C {sg13g2_pr/rppd.sym} 1260 60 0 0 {name=Rmp w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1260 90 0 1 {name=l30 lab=ma_p}
C {sg13g2_pr/rppd.sym} 1440 60 0 0 {name=Rmn w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 1260 320 0 0 {name=Rsp w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 290 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1260 350 0 1 {name=l62 lab=sl_p}
C {sg13g2_pr/rppd.sym} 1440 320 0 0 {name=Rsn w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 290 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1440 350 0 1 {name=l64 lab=sl_n}
T {lo/2 to cmos from the master latch, 205 ps ahead of the slave, so that the latch outputs reach the retimers between two capturing edges; one tail unit, long pull-up parks ck2 low while the tail is off. The 8 um pair switches fully on the master's smallest swing, and the wide mirror leaves it headroom at 1.08 V. The mirror gives 1.5 times its input, so a balanced or stalled master also parks ck2 low. The inverter is balanced for the 0.2 to 1.0 V swing of cv_o} -40 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=Mcvt l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l65 lab=cv_t}
C {lab_pin.sym} -20 580 0 0 {name=l66 lab=vblo}
C {lab_pin.sym} 20 610 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 580 0 0 {name=Mcva l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 550 0 1 {name=l69 lab=cv_d}
C {lab_pin.sym} 160 580 0 0 {name=l70 lab=ma_n}
C {lab_pin.sym} 200 610 0 1 {name=l71 lab=cv_t}
C {lab_pin.sym} 200 580 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 580 0 0 {name=Mcvb l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l73 lab=cv_o}
C {lab_pin.sym} 340 580 0 0 {name=l74 lab=ma_p}
C {lab_pin.sym} 380 610 0 1 {name=l75 lab=cv_t}
C {lab_pin.sym} 380 580 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 580 0 0 {name=Mcvd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 550 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 520 580 0 0 {name=l78 lab=cv_d}
C {lab_pin.sym} 560 610 0 1 {name=l79 lab=cv_d}
C {lab_pin.sym} 560 580 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 580 0 0 {name=Mcvo l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 700 580 0 0 {name=l82 lab=cv_d}
C {lab_pin.sym} 740 610 0 1 {name=l83 lab=cv_o}
C {lab_pin.sym} 740 580 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 580 0 0 {name=Mcvl l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 880 580 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 920 610 0 1 {name=l87 lab=cv_o}
C {lab_pin.sym} 920 580 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 580 0 0 {name=Mckp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 550 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1060 580 0 0 {name=l90 lab=cv_o}
C {lab_pin.sym} 1100 610 0 1 {name=l91 lab=ck2}
C {lab_pin.sym} 1100 580 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 580 0 0 {name=Mckn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l93 lab=ck2}
C {lab_pin.sym} 1240 580 0 0 {name=l94 lab=cv_o}
C {lab_pin.sym} 1280 610 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1280 580 0 1 {name=l96 lab=vss}
T {run synchroniser, three tspc flops on the ck2 rise, long bleeders set each flop output in power-down; the third flop places the first lo8 capture mid-sample} -40 750 0 0 0.25 0.25 {}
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
T {divide-by-4, johnson pair, held at x1 high and x2 low; 1 um output pull-downs, because with 0.7 um x2 took two ck2 pulses to fall at ss_hot with mismatch and the divider counted five} -40 1010 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=Md1h l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l205 lab=x1}
C {lab_pin.sym} 1240 1100 0 0 {name=l206 lab=ck2}
C {lab_pin.sym} 1280 1130 0 1 {name=l207 lab=d1_z}
C {lab_pin.sym} 1280 1100 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1100 0 0 {name=Md1i l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 1100 0 0 {name=Md2h l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1070 0 1 {name=l245 lab=x2}
C {lab_pin.sym} 3040 1100 0 0 {name=l246 lab=ck2}
C {lab_pin.sym} 3080 1130 0 1 {name=l247 lab=d2_z}
C {lab_pin.sym} 3080 1100 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1100 0 0 {name=Md2i l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 1070 0 1 {name=l249 lab=d2_z}
C {lab_pin.sym} 3220 1100 0 0 {name=l250 lab=d2_b}
C {lab_pin.sym} 3260 1130 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 3260 1100 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 1100 0 0 {name=Md2l l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 1070 0 1 {name=l253 lab=x2}
C {lab_pin.sym} 3400 1100 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 3440 1130 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 3440 1100 0 1 {name=l256 lab=vss}
T {x2 starts a pulse only with run3 and never cuts one short} -40 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=Mgna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l257 lab=g2}
C {lab_pin.sym} -20 1360 0 0 {name=l258 lab=x1}
C {lab_pin.sym} 20 1390 0 1 {name=l259 lab=g_n}
C {lab_pin.sym} 20 1360 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1360 0 0 {name=Mgnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1330 0 1 {name=l261 lab=g_n}
C {lab_pin.sym} 160 1360 0 0 {name=l262 lab=run3}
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
C {lab_pin.sym} 700 1360 0 0 {name=l274 lab=run3}
C {lab_pin.sym} 740 1390 0 1 {name=l275 lab=g_p}
C {lab_pin.sym} 740 1360 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1360 0 0 {name=Mgpc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l277 lab=g_p}
C {lab_pin.sym} 880 1360 0 0 {name=l278 lab=x2}
C {lab_pin.sym} 920 1390 0 1 {name=l279 lab=g2}
C {lab_pin.sym} 920 1360 0 1 {name=l280 lab=vdd}
T {lo8 buffer, ten latch clocks and 60 fF of wire; the slow 0.3 um first inverter keeps x2 lightly loaded and delays lo8 by about 70 ps at ff_hot and 95 ps at ss_hot, which puts the latch outputs at least 100 ps from both of the retimers' capturing edges} -40 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=Mbap l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} -20 1620 0 0 {name=l282 lab=lo8_d2}
C {lab_pin.sym} 20 1650 0 1 {name=l283 lab=lo8_b}
C {lab_pin.sym} 20 1620 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1620 0 0 {name=Mban l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1590 0 1 {name=l285 lab=lo8_b}
C {lab_pin.sym} 160 1620 0 0 {name=l286 lab=lo8_d2}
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
T {ck2 clock buffer, second stage: three tail units, 0.5 V swing per side into the couplers} -40 1790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1880 0 0 {name=Mkt l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l297 lab=kt}
C {lab_pin.sym} -20 1880 0 0 {name=l298 lab=vblo}
C {lab_pin.sym} 20 1910 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 20 1880 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1880 0 0 {name=Mkp l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1850 0 1 {name=l301 lab=kbn}
C {lab_pin.sym} 160 1880 0 0 {name=l302 lab=kap}
C {lab_pin.sym} 200 1910 0 1 {name=l303 lab=kt}
C {lab_pin.sym} 200 1880 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1880 0 0 {name=Mkn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1850 0 1 {name=l305 lab=kbp}
C {lab_pin.sym} 340 1880 0 0 {name=l306 lab=kan}
C {lab_pin.sym} 380 1910 0 1 {name=l307 lab=kt}
C {lab_pin.sym} 380 1880 0 1 {name=l308 lab=vss}
C {sg13g2_pr/rppd.sym} 540 1880 0 0 {name=Rkp w=1u l=4.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 1850 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 540 1910 0 1 {name=l310 lab=kbp}
C {sg13g2_pr/rppd.sym} 720 1880 0 0 {name=Rkn w=1u l=4.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1850 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 720 1910 0 1 {name=l312 lab=kbn}
T {ck2 coupling into the retimers' clock devices, 1 pF against about 100 fF of gate and wire; bias rc about 3 ns, short enough to follow vblo through a release} -40 2050 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2140 0 0 {name=Ckp model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2110 0 1 {name=l313 lab=kbp}
C {lab_pin.sym} 0 2170 0 1 {name=l314 lab=ck2p}
C {sg13g2_pr/cap_cmim.sym} 180 2140 0 0 {name=Ckn model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 180 2110 0 1 {name=l315 lab=kbn}
C {lab_pin.sym} 180 2170 0 1 {name=l316 lab=ck2n}
C {sg13g2_pr/rppd.sym} 360 2140 0 0 {name=Rbp w=0.5u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2110 0 1 {name=l317 lab=vbck}
C {lab_pin.sym} 360 2170 0 1 {name=l318 lab=ck2p}
C {sg13g2_pr/rppd.sym} 540 2140 0 0 {name=Rbn w=0.5u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 2110 0 1 {name=l319 lab=vbck}
C {lab_pin.sym} 540 2170 0 1 {name=l320 lab=ck2n}
T {retimer clock bias: half a tail unit into a diode that the clock devices copy at the ck2 crossing; off with vblo in power-down} -40 2310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Mrm l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l321 lab=rpd}
C {lab_pin.sym} -20 2400 0 0 {name=l322 lab=vblo}
C {lab_pin.sym} 20 2430 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2400 0 0 {name=Mrpd l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 2370 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 160 2400 0 0 {name=l326 lab=rpd}
C {lab_pin.sym} 200 2430 0 1 {name=l327 lab=rpd}
C {lab_pin.sym} 200 2400 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2400 0 0 {name=Mrpm l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2370 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 340 2400 0 0 {name=l330 lab=rpd}
C {lab_pin.sym} 380 2430 0 1 {name=l331 lab=vbck}
C {lab_pin.sym} 380 2400 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 2400 0 0 {name=Mrd l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 2370 0 1 {name=l333 lab=vbck}
C {lab_pin.sym} 520 2400 0 0 {name=l334 lab=vbck}
C {lab_pin.sym} 560 2430 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 560 2400 0 1 {name=l336 lab=vss}
T {third synchroniser flop and its inverter} -40 2570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2660 0 0 {name=Ms3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} -20 2660 0 0 {name=l402 lab=run2}
C {lab_pin.sym} 20 2690 0 1 {name=l403 lab=s3_x}
C {lab_pin.sym} 20 2660 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2660 0 0 {name=Ms3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 2630 0 1 {name=l405 lab=s3_x}
C {lab_pin.sym} 160 2660 0 0 {name=l406 lab=ck2}
C {lab_pin.sym} 200 2690 0 1 {name=l407 lab=s3_a}
C {lab_pin.sym} 200 2660 0 1 {name=l408 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2660 0 0 {name=Ms3c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2630 0 1 {name=l409 lab=s3_a}
C {lab_pin.sym} 340 2660 0 0 {name=l410 lab=run2}
C {lab_pin.sym} 380 2690 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 380 2660 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 2660 0 0 {name=Ms3d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 2630 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 520 2660 0 0 {name=l414 lab=ck2}
C {lab_pin.sym} 560 2690 0 1 {name=l415 lab=s3_b}
C {lab_pin.sym} 560 2660 0 1 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2660 0 0 {name=Ms3e l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2630 0 1 {name=l417 lab=s3_b}
C {lab_pin.sym} 700 2660 0 0 {name=l418 lab=s3_a}
C {lab_pin.sym} 740 2690 0 1 {name=l419 lab=s3_y}
C {lab_pin.sym} 740 2660 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2660 0 0 {name=Ms3f l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2630 0 1 {name=l421 lab=s3_y}
C {lab_pin.sym} 880 2660 0 0 {name=l422 lab=ck2}
C {lab_pin.sym} 920 2690 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 920 2660 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2660 0 0 {name=Ms3g l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2630 0 1 {name=l425 lab=vdd}
C {lab_pin.sym} 1060 2660 0 0 {name=l426 lab=s3_b}
C {lab_pin.sym} 1100 2690 0 1 {name=l427 lab=run3_b}
C {lab_pin.sym} 1100 2660 0 1 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2660 0 0 {name=Ms3h l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2630 0 1 {name=l429 lab=run3_b}
C {lab_pin.sym} 1240 2660 0 0 {name=l430 lab=ck2}
C {lab_pin.sym} 1280 2690 0 1 {name=l431 lab=s3_z}
C {lab_pin.sym} 1280 2660 0 1 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2660 0 0 {name=Ms3i l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2630 0 1 {name=l433 lab=s3_z}
C {lab_pin.sym} 1420 2660 0 0 {name=l434 lab=s3_b}
C {lab_pin.sym} 1460 2690 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 1460 2660 0 1 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 2660 0 0 {name=Ms3l l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 2630 0 1 {name=l437 lab=vdd}
C {lab_pin.sym} 1600 2660 0 0 {name=l438 lab=vss}
C {lab_pin.sym} 1640 2690 0 1 {name=l439 lab=run3_b}
C {lab_pin.sym} 1640 2660 0 1 {name=l440 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2660 0 0 {name=Mi3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2630 0 1 {name=l441 lab=vdd}
C {lab_pin.sym} 1780 2660 0 0 {name=l442 lab=run3_b}
C {lab_pin.sym} 1820 2690 0 1 {name=l443 lab=run3}
C {lab_pin.sym} 1820 2660 0 1 {name=l444 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2660 0 0 {name=Mi3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 2630 0 1 {name=l445 lab=run3}
C {lab_pin.sym} 1960 2660 0 0 {name=l446 lab=run3_b}
C {lab_pin.sym} 2000 2690 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 2000 2660 0 1 {name=l448 lab=vss}
T {ck2 clock buffer, first stage: one tail unit; its rc and the second stage's place the switch transition mid-way between lo crossings} -40 2830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2920 0 0 {name=Mat l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l461 lab=at}
C {lab_pin.sym} -20 2920 0 0 {name=l462 lab=vblo}
C {lab_pin.sym} 20 2950 0 1 {name=l463 lab=vss}
C {lab_pin.sym} 20 2920 0 1 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2920 0 0 {name=Map l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 2890 0 1 {name=l465 lab=kan}
C {lab_pin.sym} 160 2920 0 0 {name=l466 lab=ma_p}
C {lab_pin.sym} 200 2950 0 1 {name=l467 lab=at}
C {lab_pin.sym} 200 2920 0 1 {name=l468 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2920 0 0 {name=Man l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2890 0 1 {name=l469 lab=kap}
C {lab_pin.sym} 340 2920 0 0 {name=l470 lab=ma_n}
C {lab_pin.sym} 380 2950 0 1 {name=l471 lab=at}
C {lab_pin.sym} 380 2920 0 1 {name=l472 lab=vss}
C {sg13g2_pr/rppd.sym} 540 2920 0 0 {name=Rap w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 2890 0 1 {name=l473 lab=vdd}
C {lab_pin.sym} 540 2950 0 1 {name=l474 lab=kap}
C {sg13g2_pr/rppd.sym} 720 2920 0 0 {name=Ran w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2890 0 1 {name=l475 lab=vdd}
C {lab_pin.sym} 720 2950 0 1 {name=l476 lab=kan}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1620 0 0 {name=Mdap l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1590 0 1 {name=lMdaps lab=vdd}
C {lab_pin.sym} 700 1620 0 0 {name=lMdapg lab=x2}
C {lab_pin.sym} 740 1650 0 1 {name=lMdapd lab=lo8_d1}
C {lab_pin.sym} 740 1620 0 1 {name=lMdapb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1620 0 0 {name=Mdan l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1590 0 1 {name=lMdand lab=lo8_d1}
C {lab_pin.sym} 880 1620 0 0 {name=lMdang lab=x2}
C {lab_pin.sym} 920 1650 0 1 {name=lMdans lab=vss}
C {lab_pin.sym} 920 1620 0 1 {name=lMdanb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1620 0 0 {name=Mdbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1590 0 1 {name=lMdbps lab=vdd}
C {lab_pin.sym} 1060 1620 0 0 {name=lMdbpg lab=lo8_d1}
C {lab_pin.sym} 1100 1650 0 1 {name=lMdbpd lab=lo8_d2}
C {lab_pin.sym} 1100 1620 0 1 {name=lMdbpb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1620 0 0 {name=Mdbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=lMdbnd lab=lo8_d2}
C {lab_pin.sym} 1240 1620 0 0 {name=lMdbng lab=lo8_d1}
C {lab_pin.sym} 1280 1650 0 1 {name=lMdbns lab=vss}
C {lab_pin.sym} 1280 1620 0 1 {name=lMdbnb lab=vss}
