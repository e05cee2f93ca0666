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
T {lo clock converter for the control logic, 1 tail unit} -40 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mcvap l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=cva_diode}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=cva_tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=Mcvan l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=ck_lo}
C {lab_pin.sym} 160 0 0 0 {name=l6 lab=cn}
C {lab_pin.sym} 200 30 0 1 {name=l7 lab=cva_tail}
C {lab_pin.sym} 200 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=Mcvad l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l10 lab=cva_diode}
C {lab_pin.sym} 380 30 0 1 {name=l11 lab=cva_diode}
C {lab_pin.sym} 380 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 130 0 0 {name=Mcvao l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 130 0 0 {name=l14 lab=cva_diode}
C {lab_pin.sym} 20 160 0 1 {name=l15 lab=ck_lo}
C {lab_pin.sym} 20 130 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 130 0 0 {name=Mcvat l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 100 0 1 {name=l17 lab=cva_tail}
C {lab_pin.sym} 160 130 0 0 {name=l18 lab=vblo}
C {lab_pin.sym} 200 160 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 200 130 0 1 {name=l20 lab=vss}
T {lo clock buffers for the control flops} 560 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mclbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=ck_lo}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=ck_lo_b}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=Mclbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l25 lab=ck_lo_b}
C {lab_pin.sym} 760 0 0 0 {name=l26 lab=ck_lo}
C {lab_pin.sym} 800 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=Mclcp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l30 lab=ck_lo_b}
C {lab_pin.sym} 980 30 0 1 {name=l31 lab=ck_lo_d}
C {lab_pin.sym} 980 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 130 0 0 {name=Mclcn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l33 lab=ck_lo_d}
C {lab_pin.sym} 580 130 0 0 {name=l34 lab=ck_lo_b}
C {lab_pin.sym} 620 160 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l36 lab=vss}
T {run inverter, releases the cml divider} 1160 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mrnbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=run}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=run_b}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=Mrnbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l41 lab=run_b}
C {lab_pin.sym} 1360 0 0 0 {name=l42 lab=run}
C {lab_pin.sym} 1400 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1400 0 0 1 {name=l44 lab=vss}
T {run synchroniser on the falling ck2 edge} 1760 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Msy1tmn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l45 lab=sy1_a}
C {lab_pin.sym} 1780 0 0 0 {name=l46 lab=ck2}
C {lab_pin.sym} 1820 30 0 1 {name=l47 lab=run}
C {lab_pin.sym} 1820 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=Msy1tmp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l49 lab=run}
C {lab_pin.sym} 1960 0 0 0 {name=l50 lab=ck2_b}
C {lab_pin.sym} 2000 30 0 1 {name=l51 lab=sy1_a}
C {lab_pin.sym} 2000 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=Msy1ibp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2140 0 0 0 {name=l54 lab=sy1_a}
C {lab_pin.sym} 2180 30 0 1 {name=l55 lab=sy1_b}
C {lab_pin.sym} 2180 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 130 0 0 {name=Msy1ibn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 100 0 1 {name=l57 lab=sy1_b}
C {lab_pin.sym} 1780 130 0 0 {name=l58 lab=sy1_a}
C {lab_pin.sym} 1820 160 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1820 130 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 130 0 0 {name=Msy1fmpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 100 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1960 130 0 0 {name=l62 lab=sy1_b}
C {lab_pin.sym} 2000 160 0 1 {name=l63 lab=sy1fm_xp}
C {lab_pin.sym} 2000 130 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 130 0 0 {name=Msy1fmpc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 100 0 1 {name=l65 lab=sy1fm_xp}
C {lab_pin.sym} 2140 130 0 0 {name=l66 lab=ck2}
C {lab_pin.sym} 2180 160 0 1 {name=l67 lab=sy1_a}
C {lab_pin.sym} 2180 130 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=Msy1fmnc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l69 lab=sy1_a}
C {lab_pin.sym} 1780 260 0 0 {name=l70 lab=ck2_b}
C {lab_pin.sym} 1820 290 0 1 {name=l71 lab=sy1fm_xn}
C {lab_pin.sym} 1820 260 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 260 0 0 {name=Msy1fmna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 230 0 1 {name=l73 lab=sy1fm_xn}
C {lab_pin.sym} 1960 260 0 0 {name=l74 lab=sy1_b}
C {lab_pin.sym} 2000 290 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2000 260 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 260 0 0 {name=Msy1tsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 230 0 1 {name=l77 lab=sy1_s}
C {lab_pin.sym} 2140 260 0 0 {name=l78 lab=ck2_b}
C {lab_pin.sym} 2180 290 0 1 {name=l79 lab=sy1_b}
C {lab_pin.sym} 2180 260 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 390 0 0 {name=Msy1tsp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 360 0 1 {name=l81 lab=sy1_b}
C {lab_pin.sym} 1780 390 0 0 {name=l82 lab=ck2}
C {lab_pin.sym} 1820 420 0 1 {name=l83 lab=sy1_s}
C {lab_pin.sym} 1820 390 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 390 0 0 {name=Msy1iqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 360 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1960 390 0 0 {name=l86 lab=sy1_s}
C {lab_pin.sym} 2000 420 0 1 {name=l87 lab=run_s1}
C {lab_pin.sym} 2000 390 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 390 0 0 {name=Msy1iqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 360 0 1 {name=l89 lab=run_s1}
C {lab_pin.sym} 2140 390 0 0 {name=l90 lab=sy1_s}
C {lab_pin.sym} 2180 420 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2180 390 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=Msy1fspa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1780 520 0 0 {name=l94 lab=run_s1}
C {lab_pin.sym} 1820 550 0 1 {name=l95 lab=sy1fs_xp}
C {lab_pin.sym} 1820 520 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 520 0 0 {name=Msy1fspc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 490 0 1 {name=l97 lab=sy1fs_xp}
C {lab_pin.sym} 1960 520 0 0 {name=l98 lab=ck2_b}
C {lab_pin.sym} 2000 550 0 1 {name=l99 lab=sy1_s}
C {lab_pin.sym} 2000 520 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 520 0 0 {name=Msy1fsnc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 490 0 1 {name=l101 lab=sy1_s}
C {lab_pin.sym} 2140 520 0 0 {name=l102 lab=ck2}
C {lab_pin.sym} 2180 550 0 1 {name=l103 lab=sy1fs_xn}
C {lab_pin.sym} 2180 520 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 650 0 0 {name=Msy1fsna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 620 0 1 {name=l105 lab=sy1fs_xn}
C {lab_pin.sym} 1780 650 0 0 {name=l106 lab=run_s1}
C {lab_pin.sym} 1820 680 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1820 650 0 1 {name=l108 lab=vss}
T {run synchroniser, second stage} 2360 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=Msy2tmn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l109 lab=sy2_a}
C {lab_pin.sym} 2380 0 0 0 {name=l110 lab=ck2}
C {lab_pin.sym} 2420 30 0 1 {name=l111 lab=run_s1}
C {lab_pin.sym} 2420 0 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 0 0 0 {name=Msy2tmp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l113 lab=run_s1}
C {lab_pin.sym} 2560 0 0 0 {name=l114 lab=ck2_b}
C {lab_pin.sym} 2600 30 0 1 {name=l115 lab=sy2_a}
C {lab_pin.sym} 2600 0 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 0 0 0 {name=Msy2ibp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -30 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2740 0 0 0 {name=l118 lab=sy2_a}
C {lab_pin.sym} 2780 30 0 1 {name=l119 lab=sy2_b}
C {lab_pin.sym} 2780 0 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 130 0 0 {name=Msy2ibn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 100 0 1 {name=l121 lab=sy2_b}
C {lab_pin.sym} 2380 130 0 0 {name=l122 lab=sy2_a}
C {lab_pin.sym} 2420 160 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2420 130 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 130 0 0 {name=Msy2fmpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 100 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2560 130 0 0 {name=l126 lab=sy2_b}
C {lab_pin.sym} 2600 160 0 1 {name=l127 lab=sy2fm_xp}
C {lab_pin.sym} 2600 130 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 130 0 0 {name=Msy2fmpc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 100 0 1 {name=l129 lab=sy2fm_xp}
C {lab_pin.sym} 2740 130 0 0 {name=l130 lab=ck2}
C {lab_pin.sym} 2780 160 0 1 {name=l131 lab=sy2_a}
C {lab_pin.sym} 2780 130 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=Msy2fmnc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l133 lab=sy2_a}
C {lab_pin.sym} 2380 260 0 0 {name=l134 lab=ck2_b}
C {lab_pin.sym} 2420 290 0 1 {name=l135 lab=sy2fm_xn}
C {lab_pin.sym} 2420 260 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 260 0 0 {name=Msy2fmna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 230 0 1 {name=l137 lab=sy2fm_xn}
C {lab_pin.sym} 2560 260 0 0 {name=l138 lab=sy2_b}
C {lab_pin.sym} 2600 290 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2600 260 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 260 0 0 {name=Msy2tsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 230 0 1 {name=l141 lab=sy2_s}
C {lab_pin.sym} 2740 260 0 0 {name=l142 lab=ck2_b}
C {lab_pin.sym} 2780 290 0 1 {name=l143 lab=sy2_b}
C {lab_pin.sym} 2780 260 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 390 0 0 {name=Msy2tsp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 360 0 1 {name=l145 lab=sy2_b}
C {lab_pin.sym} 2380 390 0 0 {name=l146 lab=ck2}
C {lab_pin.sym} 2420 420 0 1 {name=l147 lab=sy2_s}
C {lab_pin.sym} 2420 390 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 390 0 0 {name=Msy2iqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 360 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2560 390 0 0 {name=l150 lab=sy2_s}
C {lab_pin.sym} 2600 420 0 1 {name=l151 lab=run_div}
C {lab_pin.sym} 2600 390 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 390 0 0 {name=Msy2iqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 360 0 1 {name=l153 lab=run_div}
C {lab_pin.sym} 2740 390 0 0 {name=l154 lab=sy2_s}
C {lab_pin.sym} 2780 420 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2780 390 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=Msy2fspa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2380 520 0 0 {name=l158 lab=run_div}
C {lab_pin.sym} 2420 550 0 1 {name=l159 lab=sy2fs_xp}
C {lab_pin.sym} 2420 520 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 520 0 0 {name=Msy2fspc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 490 0 1 {name=l161 lab=sy2fs_xp}
C {lab_pin.sym} 2560 520 0 0 {name=l162 lab=ck2_b}
C {lab_pin.sym} 2600 550 0 1 {name=l163 lab=sy2_s}
C {lab_pin.sym} 2600 520 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 520 0 0 {name=Msy2fsnc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 490 0 1 {name=l165 lab=sy2_s}
C {lab_pin.sym} 2740 520 0 0 {name=l166 lab=ck2}
C {lab_pin.sym} 2780 550 0 1 {name=l167 lab=sy2fs_xn}
C {lab_pin.sym} 2780 520 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 650 0 0 {name=Msy2fsna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 620 0 1 {name=l169 lab=sy2fs_xn}
C {lab_pin.sym} 2380 650 0 0 {name=l170 lab=run_div}
C {lab_pin.sym} 2420 680 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2420 650 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 650 0 0 {name=Mhldp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 620 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2560 650 0 0 {name=l174 lab=run_div}
C {lab_pin.sym} 2600 680 0 1 {name=l175 lab=hold}
C {lab_pin.sym} 2600 650 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 650 0 0 {name=Mhldn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 620 0 1 {name=l177 lab=hold}
C {lab_pin.sym} 2740 650 0 0 {name=l178 lab=run_div}
C {lab_pin.sym} 2780 680 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2780 650 0 1 {name=l180 lab=vss}
T {cml master, 2 tail units, 0.4 V swing} 2960 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=Mdmsp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l181 lab=dm_n}
C {lab_pin.sym} 2980 0 0 0 {name=l182 lab=ds_n}
C {lab_pin.sym} 3020 30 0 1 {name=l183 lab=dm_xs}
C {lab_pin.sym} 3020 0 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 0 0 0 {name=Mdmsn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l185 lab=dm_p}
C {lab_pin.sym} 3160 0 0 0 {name=l186 lab=ds_p}
C {lab_pin.sym} 3200 30 0 1 {name=l187 lab=dm_xs}
C {lab_pin.sym} 3200 0 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 0 0 0 {name=Mdmhp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 1 {name=l189 lab=dm_n}
C {lab_pin.sym} 3340 0 0 0 {name=l190 lab=dm_p}
C {lab_pin.sym} 3380 30 0 1 {name=l191 lab=dm_xh}
C {lab_pin.sym} 3380 0 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 130 0 0 {name=Mdmhn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 100 0 1 {name=l193 lab=dm_p}
C {lab_pin.sym} 2980 130 0 0 {name=l194 lab=dm_n}
C {lab_pin.sym} 3020 160 0 1 {name=l195 lab=dm_xh}
C {lab_pin.sym} 3020 130 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 130 0 0 {name=Mdmcs l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 100 0 1 {name=l197 lab=dm_xs}
C {lab_pin.sym} 3160 130 0 0 {name=l198 lab=cn}
C {lab_pin.sym} 3200 160 0 1 {name=l199 lab=dm_tail}
C {lab_pin.sym} 3200 130 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 130 0 0 {name=Mdmch l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 100 0 1 {name=l201 lab=dm_xh}
C {lab_pin.sym} 3340 130 0 0 {name=l202 lab=cp}
C {lab_pin.sym} 3380 160 0 1 {name=l203 lab=dm_tail}
C {lab_pin.sym} 3380 130 0 1 {name=l204 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 260 0 0 {name=Rdmp w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 230 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 3000 290 0 1 {name=l206 lab=dm_p}
C {sg13g2_pr/rppd.sym} 3180 260 0 0 {name=Rdmn w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3180 230 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 3180 290 0 1 {name=l208 lab=dm_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 260 0 0 {name=Mdmt l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 230 0 1 {name=l209 lab=dm_tail}
C {lab_pin.sym} 3340 260 0 0 {name=l210 lab=vblo}
C {lab_pin.sym} 3380 290 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 3380 260 0 1 {name=l212 lab=vss}
T {cml slave, 2 tail units, 0.4 V swing} -40 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=Mdssp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l213 lab=ds_n}
C {lab_pin.sym} -20 940 0 0 {name=l214 lab=dm_p}
C {lab_pin.sym} 20 970 0 1 {name=l215 lab=ds_xs}
C {lab_pin.sym} 20 940 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 940 0 0 {name=Mdssn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 910 0 1 {name=l217 lab=ds_p}
C {lab_pin.sym} 160 940 0 0 {name=l218 lab=dm_n}
C {lab_pin.sym} 200 970 0 1 {name=l219 lab=ds_xs}
C {lab_pin.sym} 200 940 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 940 0 0 {name=Mdshp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 910 0 1 {name=l221 lab=ds_n}
C {lab_pin.sym} 340 940 0 0 {name=l222 lab=ds_p}
C {lab_pin.sym} 380 970 0 1 {name=l223 lab=ds_xh}
C {lab_pin.sym} 380 940 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1070 0 0 {name=Mdshn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1040 0 1 {name=l225 lab=ds_p}
C {lab_pin.sym} -20 1070 0 0 {name=l226 lab=ds_n}
C {lab_pin.sym} 20 1100 0 1 {name=l227 lab=ds_xh}
C {lab_pin.sym} 20 1070 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1070 0 0 {name=Mdscs l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1040 0 1 {name=l229 lab=ds_xs}
C {lab_pin.sym} 160 1070 0 0 {name=l230 lab=cp}
C {lab_pin.sym} 200 1100 0 1 {name=l231 lab=ds_tail}
C {lab_pin.sym} 200 1070 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1070 0 0 {name=Mdsch l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1040 0 1 {name=l233 lab=ds_xh}
C {lab_pin.sym} 340 1070 0 0 {name=l234 lab=cn}
C {lab_pin.sym} 380 1100 0 1 {name=l235 lab=ds_tail}
C {lab_pin.sym} 380 1070 0 1 {name=l236 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rdsp w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 0 1230 0 1 {name=l238 lab=ds_p}
C {sg13g2_pr/rppd.sym} 180 1200 0 0 {name=Rdsn w=1u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 1170 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 180 1230 0 1 {name=l240 lab=ds_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 0 {name=Mdst l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l241 lab=ds_tail}
C {lab_pin.sym} 340 1200 0 0 {name=l242 lab=vblo}
C {lab_pin.sym} 380 1230 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 380 1200 0 1 {name=l244 lab=vss}
T {run low forces the master, 2 x its tail} 560 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 940 0 0 {name=Mfrc l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 910 0 1 {name=l245 lab=dm_p}
C {lab_pin.sym} 580 940 0 0 {name=l246 lab=run_b}
C {lab_pin.sym} 620 970 0 1 {name=l247 lab=frc_tail}
C {lab_pin.sym} 620 940 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 940 0 0 {name=Mfrct l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 910 0 1 {name=l249 lab=frc_tail}
C {lab_pin.sym} 760 940 0 0 {name=l250 lab=vblo}
C {lab_pin.sym} 800 970 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 800 940 0 1 {name=l252 lab=vss}
T {lo/2 converter, 2 tail units, buffered for the flops} 1160 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 940 0 0 {name=Mcvbp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 910 0 1 {name=l253 lab=cvb_diode}
C {lab_pin.sym} 1180 940 0 0 {name=l254 lab=ds_p}
C {lab_pin.sym} 1220 970 0 1 {name=l255 lab=cvb_tail}
C {lab_pin.sym} 1220 940 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 940 0 0 {name=Mcvbn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 910 0 1 {name=l257 lab=ck2_raw}
C {lab_pin.sym} 1360 940 0 0 {name=l258 lab=ds_n}
C {lab_pin.sym} 1400 970 0 1 {name=l259 lab=cvb_tail}
C {lab_pin.sym} 1400 940 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 940 0 0 {name=Mcvbd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 910 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1540 940 0 0 {name=l262 lab=cvb_diode}
C {lab_pin.sym} 1580 970 0 1 {name=l263 lab=cvb_diode}
C {lab_pin.sym} 1580 940 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1070 0 0 {name=Mcvbo l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1040 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 1180 1070 0 0 {name=l266 lab=cvb_diode}
C {lab_pin.sym} 1220 1100 0 1 {name=l267 lab=ck2_raw}
C {lab_pin.sym} 1220 1070 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1070 0 0 {name=Mcvbt l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1040 0 1 {name=l269 lab=cvb_tail}
C {lab_pin.sym} 1360 1070 0 0 {name=l270 lab=vblo}
C {lab_pin.sym} 1400 1100 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1400 1070 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1070 0 0 {name=Mc2ap l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1040 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 1540 1070 0 0 {name=l274 lab=ck2_raw}
C {lab_pin.sym} 1580 1100 0 1 {name=l275 lab=ck2_b}
C {lab_pin.sym} 1580 1070 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mc2an l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l277 lab=ck2_b}
C {lab_pin.sym} 1180 1200 0 0 {name=l278 lab=ck2_raw}
C {lab_pin.sym} 1220 1230 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1200 0 0 {name=Mc2bp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1360 1200 0 0 {name=l282 lab=ck2_b}
C {lab_pin.sym} 1400 1230 0 1 {name=l283 lab=ck2}
C {lab_pin.sym} 1400 1200 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=Mc2bn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l285 lab=ck2}
C {lab_pin.sym} 1540 1200 0 0 {name=l286 lab=ck2_b}
C {lab_pin.sym} 1580 1230 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1580 1200 0 1 {name=l288 lab=vss}
T {divide-by-4 flop 1} 1760 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 940 0 0 {name=Mdv1tmn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 910 0 1 {name=l289 lab=dv1_a}
C {lab_pin.sym} 1780 940 0 0 {name=l290 lab=ck2}
C {lab_pin.sym} 1820 970 0 1 {name=l291 lab=q2_b}
C {lab_pin.sym} 1820 940 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 940 0 0 {name=Mdv1tmp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 910 0 1 {name=l293 lab=q2_b}
C {lab_pin.sym} 1960 940 0 0 {name=l294 lab=ck2_b}
C {lab_pin.sym} 2000 970 0 1 {name=l295 lab=dv1_a}
C {lab_pin.sym} 2000 940 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 940 0 0 {name=Mdv1nbpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 910 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 2140 940 0 0 {name=l298 lab=dv1_a}
C {lab_pin.sym} 2180 970 0 1 {name=l299 lab=dv1_b}
C {lab_pin.sym} 2180 940 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1070 0 0 {name=Mdv1nbpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1040 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 1780 1070 0 0 {name=l302 lab=run_div}
C {lab_pin.sym} 1820 1100 0 1 {name=l303 lab=dv1_b}
C {lab_pin.sym} 1820 1070 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1070 0 0 {name=Mdv1nbna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1040 0 1 {name=l305 lab=dv1_b}
C {lab_pin.sym} 1960 1070 0 0 {name=l306 lab=dv1_a}
C {lab_pin.sym} 2000 1100 0 1 {name=l307 lab=dv1nb_x}
C {lab_pin.sym} 2000 1070 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1070 0 0 {name=Mdv1nbnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1040 0 1 {name=l309 lab=dv1nb_x}
C {lab_pin.sym} 2140 1070 0 0 {name=l310 lab=run_div}
C {lab_pin.sym} 2180 1100 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2180 1070 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=Mdv1fmpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l314 lab=dv1_b}
C {lab_pin.sym} 1820 1230 0 1 {name=l315 lab=dv1fm_xp}
C {lab_pin.sym} 1820 1200 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1200 0 0 {name=Mdv1fmpc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l317 lab=dv1fm_xp}
C {lab_pin.sym} 1960 1200 0 0 {name=l318 lab=ck2}
C {lab_pin.sym} 2000 1230 0 1 {name=l319 lab=dv1_a}
C {lab_pin.sym} 2000 1200 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1200 0 0 {name=Mdv1fmnc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1170 0 1 {name=l321 lab=dv1_a}
C {lab_pin.sym} 2140 1200 0 0 {name=l322 lab=ck2_b}
C {lab_pin.sym} 2180 1230 0 1 {name=l323 lab=dv1fm_xn}
C {lab_pin.sym} 2180 1200 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1330 0 0 {name=Mdv1fmna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1300 0 1 {name=l325 lab=dv1fm_xn}
C {lab_pin.sym} 1780 1330 0 0 {name=l326 lab=dv1_b}
C {lab_pin.sym} 1820 1360 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1820 1330 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1330 0 0 {name=Mdv1tsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1300 0 1 {name=l329 lab=dv1_s}
C {lab_pin.sym} 1960 1330 0 0 {name=l330 lab=ck2_b}
C {lab_pin.sym} 2000 1360 0 1 {name=l331 lab=dv1_b}
C {lab_pin.sym} 2000 1330 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1330 0 0 {name=Mdv1tsp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1300 0 1 {name=l333 lab=dv1_b}
C {lab_pin.sym} 2140 1330 0 0 {name=l334 lab=ck2}
C {lab_pin.sym} 2180 1360 0 1 {name=l335 lab=dv1_s}
C {lab_pin.sym} 2180 1330 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1460 0 0 {name=Mdv1nqpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 1 {name=l337 lab=dv1nq_x}
C {lab_pin.sym} 1780 1460 0 0 {name=l338 lab=dv1_s}
C {lab_pin.sym} 1820 1490 0 1 {name=l339 lab=q1}
C {lab_pin.sym} 1820 1460 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1460 0 0 {name=Mdv1nqpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1430 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 1960 1460 0 0 {name=l342 lab=hold}
C {lab_pin.sym} 2000 1490 0 1 {name=l343 lab=dv1nq_x}
C {lab_pin.sym} 2000 1460 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1460 0 0 {name=Mdv1nqna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1430 0 1 {name=l345 lab=q1}
C {lab_pin.sym} 2140 1460 0 0 {name=l346 lab=dv1_s}
C {lab_pin.sym} 2180 1490 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 2180 1460 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1590 0 0 {name=Mdv1nqnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1560 0 1 {name=l349 lab=q1}
C {lab_pin.sym} 1780 1590 0 0 {name=l350 lab=hold}
C {lab_pin.sym} 1820 1620 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1820 1590 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1590 0 0 {name=Mdv1fspa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1560 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 1960 1590 0 0 {name=l354 lab=q1}
C {lab_pin.sym} 2000 1620 0 1 {name=l355 lab=dv1fs_xp}
C {lab_pin.sym} 2000 1590 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1590 0 0 {name=Mdv1fspc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1560 0 1 {name=l357 lab=dv1fs_xp}
C {lab_pin.sym} 2140 1590 0 0 {name=l358 lab=ck2_b}
C {lab_pin.sym} 2180 1620 0 1 {name=l359 lab=dv1_s}
C {lab_pin.sym} 2180 1590 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1720 0 0 {name=Mdv1fsnc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1690 0 1 {name=l361 lab=dv1_s}
C {lab_pin.sym} 1780 1720 0 0 {name=l362 lab=ck2}
C {lab_pin.sym} 1820 1750 0 1 {name=l363 lab=dv1fs_xn}
C {lab_pin.sym} 1820 1720 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1720 0 0 {name=Mdv1fsna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1690 0 1 {name=l365 lab=dv1fs_xn}
C {lab_pin.sym} 1960 1720 0 0 {name=l366 lab=q1}
C {lab_pin.sym} 2000 1750 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 2000 1720 0 1 {name=l368 lab=vss}
T {divide-by-4 flop 2} 2360 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 940 0 0 {name=Mdv2tmn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 910 0 1 {name=l369 lab=dv2_a}
C {lab_pin.sym} 2380 940 0 0 {name=l370 lab=ck2}
C {lab_pin.sym} 2420 970 0 1 {name=l371 lab=q1}
C {lab_pin.sym} 2420 940 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 940 0 0 {name=Mdv2tmp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 910 0 1 {name=l373 lab=q1}
C {lab_pin.sym} 2560 940 0 0 {name=l374 lab=ck2_b}
C {lab_pin.sym} 2600 970 0 1 {name=l375 lab=dv2_a}
C {lab_pin.sym} 2600 940 0 1 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 940 0 0 {name=Mdv2nbpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 910 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 2740 940 0 0 {name=l378 lab=dv2_a}
C {lab_pin.sym} 2780 970 0 1 {name=l379 lab=dv2_b}
C {lab_pin.sym} 2780 940 0 1 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1070 0 0 {name=Mdv2nbpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1040 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 2380 1070 0 0 {name=l382 lab=run_div}
C {lab_pin.sym} 2420 1100 0 1 {name=l383 lab=dv2_b}
C {lab_pin.sym} 2420 1070 0 1 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1070 0 0 {name=Mdv2nbna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 1040 0 1 {name=l385 lab=dv2_b}
C {lab_pin.sym} 2560 1070 0 0 {name=l386 lab=dv2_a}
C {lab_pin.sym} 2600 1100 0 1 {name=l387 lab=dv2nb_x}
C {lab_pin.sym} 2600 1070 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 1070 0 0 {name=Mdv2nbnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1040 0 1 {name=l389 lab=dv2nb_x}
C {lab_pin.sym} 2740 1070 0 0 {name=l390 lab=run_div}
C {lab_pin.sym} 2780 1100 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 2780 1070 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=Mdv2fmpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=l394 lab=dv2_b}
C {lab_pin.sym} 2420 1230 0 1 {name=l395 lab=dv2fm_xp}
C {lab_pin.sym} 2420 1200 0 1 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 1200 0 0 {name=Mdv2fmpc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 1 {name=l397 lab=dv2fm_xp}
C {lab_pin.sym} 2560 1200 0 0 {name=l398 lab=ck2}
C {lab_pin.sym} 2600 1230 0 1 {name=l399 lab=dv2_a}
C {lab_pin.sym} 2600 1200 0 1 {name=l400 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 1200 0 0 {name=Mdv2fmnc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1170 0 1 {name=l401 lab=dv2_a}
C {lab_pin.sym} 2740 1200 0 0 {name=l402 lab=ck2_b}
C {lab_pin.sym} 2780 1230 0 1 {name=l403 lab=dv2fm_xn}
C {lab_pin.sym} 2780 1200 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1330 0 0 {name=Mdv2fmna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1300 0 1 {name=l405 lab=dv2fm_xn}
C {lab_pin.sym} 2380 1330 0 0 {name=l406 lab=dv2_b}
C {lab_pin.sym} 2420 1360 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 2420 1330 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1330 0 0 {name=Mdv2tsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 1300 0 1 {name=l409 lab=dv2_s}
C {lab_pin.sym} 2560 1330 0 0 {name=l410 lab=ck2_b}
C {lab_pin.sym} 2600 1360 0 1 {name=l411 lab=dv2_b}
C {lab_pin.sym} 2600 1330 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 1330 0 0 {name=Mdv2tsp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1300 0 1 {name=l413 lab=dv2_b}
C {lab_pin.sym} 2740 1330 0 0 {name=l414 lab=ck2}
C {lab_pin.sym} 2780 1360 0 1 {name=l415 lab=dv2_s}
C {lab_pin.sym} 2780 1330 0 1 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1460 0 0 {name=Mdv2nqpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1430 0 1 {name=l417 lab=dv2nq_x}
C {lab_pin.sym} 2380 1460 0 0 {name=l418 lab=dv2_s}
C {lab_pin.sym} 2420 1490 0 1 {name=l419 lab=q2}
C {lab_pin.sym} 2420 1460 0 1 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 1460 0 0 {name=Mdv2nqpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 1430 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 2560 1460 0 0 {name=l422 lab=hold}
C {lab_pin.sym} 2600 1490 0 1 {name=l423 lab=dv2nq_x}
C {lab_pin.sym} 2600 1460 0 1 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 1460 0 0 {name=Mdv2nqna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1430 0 1 {name=l425 lab=q2}
C {lab_pin.sym} 2740 1460 0 0 {name=l426 lab=dv2_s}
C {lab_pin.sym} 2780 1490 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 2780 1460 0 1 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1590 0 0 {name=Mdv2nqnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1560 0 1 {name=l429 lab=q2}
C {lab_pin.sym} 2380 1590 0 0 {name=l430 lab=hold}
C {lab_pin.sym} 2420 1620 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 2420 1590 0 1 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 1590 0 0 {name=Mdv2fspa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 1560 0 1 {name=l433 lab=vdd}
C {lab_pin.sym} 2560 1590 0 0 {name=l434 lab=q2}
C {lab_pin.sym} 2600 1620 0 1 {name=l435 lab=dv2fs_xp}
C {lab_pin.sym} 2600 1590 0 1 {name=l436 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 1590 0 0 {name=Mdv2fspc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1560 0 1 {name=l437 lab=dv2fs_xp}
C {lab_pin.sym} 2740 1590 0 0 {name=l438 lab=ck2_b}
C {lab_pin.sym} 2780 1620 0 1 {name=l439 lab=dv2_s}
C {lab_pin.sym} 2780 1590 0 1 {name=l440 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1720 0 0 {name=Mdv2fsnc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1690 0 1 {name=l441 lab=dv2_s}
C {lab_pin.sym} 2380 1720 0 0 {name=l442 lab=ck2}
C {lab_pin.sym} 2420 1750 0 1 {name=l443 lab=dv2fs_xn}
C {lab_pin.sym} 2420 1720 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1720 0 0 {name=Mdv2fsna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 1690 0 1 {name=l445 lab=dv2fs_xn}
C {lab_pin.sym} 2560 1720 0 0 {name=l446 lab=q2}
C {lab_pin.sym} 2600 1750 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 2600 1720 0 1 {name=l448 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 1720 0 0 {name=Mq2ip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1690 0 1 {name=l449 lab=vdd}
C {lab_pin.sym} 2740 1720 0 0 {name=l450 lab=q2}
C {lab_pin.sym} 2780 1750 0 1 {name=l451 lab=q2_b}
C {lab_pin.sym} 2780 1720 0 1 {name=l452 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1850 0 0 {name=Mq2in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1820 0 1 {name=l453 lab=q2_b}
C {lab_pin.sym} 2380 1850 0 0 {name=l454 lab=q2}
C {lab_pin.sym} 2420 1880 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 2420 1850 0 1 {name=l456 lab=vss}
T {enable decode} 2960 850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 940 0 0 {name=Mendpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 910 0 1 {name=l457 lab=vdd}
C {lab_pin.sym} 2980 940 0 0 {name=l458 lab=ck2}
C {lab_pin.sym} 3020 970 0 1 {name=l459 lab=en_raw_b}
C {lab_pin.sym} 3020 940 0 1 {name=l460 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 940 0 0 {name=Mendpb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 910 0 1 {name=l461 lab=vdd}
C {lab_pin.sym} 3160 940 0 0 {name=l462 lab=q1}
C {lab_pin.sym} 3200 970 0 1 {name=l463 lab=en_raw_b}
C {lab_pin.sym} 3200 940 0 1 {name=l464 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 940 0 0 {name=Mendpc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 910 0 1 {name=l465 lab=vdd}
C {lab_pin.sym} 3340 940 0 0 {name=l466 lab=q2_b}
C {lab_pin.sym} 3380 970 0 1 {name=l467 lab=en_raw_b}
C {lab_pin.sym} 3380 940 0 1 {name=l468 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1070 0 0 {name=Mendna l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1040 0 1 {name=l469 lab=en_raw_b}
C {lab_pin.sym} 2980 1070 0 0 {name=l470 lab=ck2}
C {lab_pin.sym} 3020 1100 0 1 {name=l471 lab=end_x1}
C {lab_pin.sym} 3020 1070 0 1 {name=l472 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 1070 0 0 {name=Mendnb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 1040 0 1 {name=l473 lab=end_x1}
C {lab_pin.sym} 3160 1070 0 0 {name=l474 lab=q1}
C {lab_pin.sym} 3200 1100 0 1 {name=l475 lab=end_x2}
C {lab_pin.sym} 3200 1070 0 1 {name=l476 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1070 0 0 {name=Mendnc l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1040 0 1 {name=l477 lab=end_x2}
C {lab_pin.sym} 3340 1070 0 0 {name=l478 lab=q2_b}
C {lab_pin.sym} 3380 1100 0 1 {name=l479 lab=vss}
C {lab_pin.sym} 3380 1070 0 1 {name=l480 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=Menrpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l481 lab=enr_x}
C {lab_pin.sym} 2980 1200 0 0 {name=l482 lab=en_raw_b}
C {lab_pin.sym} 3020 1230 0 1 {name=l483 lab=en_raw}
C {lab_pin.sym} 3020 1200 0 1 {name=l484 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 1200 0 0 {name=Menrpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 1170 0 1 {name=l485 lab=vdd}
C {lab_pin.sym} 3160 1200 0 0 {name=l486 lab=hold}
C {lab_pin.sym} 3200 1230 0 1 {name=l487 lab=enr_x}
C {lab_pin.sym} 3200 1200 0 1 {name=l488 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1200 0 0 {name=Menrna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1170 0 1 {name=l489 lab=en_raw}
C {lab_pin.sym} 3340 1200 0 0 {name=l490 lab=en_raw_b}
C {lab_pin.sym} 3380 1230 0 1 {name=l491 lab=vss}
C {lab_pin.sym} 3380 1200 0 1 {name=l492 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1330 0 0 {name=Menrnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1300 0 1 {name=l493 lab=en_raw}
C {lab_pin.sym} 2980 1330 0 0 {name=l494 lab=hold}
C {lab_pin.sym} 3020 1360 0 1 {name=l495 lab=vss}
C {lab_pin.sym} 3020 1330 0 1 {name=l496 lab=vss}
T {enable latch, open while the lo clock is low} -40 2050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=Menln l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l497 lab=en}
C {lab_pin.sym} -20 2140 0 0 {name=l498 lab=ck_lo_b}
C {lab_pin.sym} 20 2170 0 1 {name=l499 lab=en_raw}
C {lab_pin.sym} 20 2140 0 1 {name=l500 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2140 0 0 {name=Menlp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 2110 0 1 {name=l501 lab=en_raw}
C {lab_pin.sym} 160 2140 0 0 {name=l502 lab=ck_lo_d}
C {lab_pin.sym} 200 2170 0 1 {name=l503 lab=en}
C {lab_pin.sym} 200 2140 0 1 {name=l504 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2140 0 0 {name=Menip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2110 0 1 {name=l505 lab=vdd}
C {lab_pin.sym} 340 2140 0 0 {name=l506 lab=en}
C {lab_pin.sym} 380 2170 0 1 {name=l507 lab=en_b}
C {lab_pin.sym} 380 2140 0 1 {name=l508 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2270 0 0 {name=Menin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2240 0 1 {name=l509 lab=en_b}
C {lab_pin.sym} -20 2270 0 0 {name=l510 lab=en}
C {lab_pin.sym} 20 2300 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 20 2270 0 1 {name=l512 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2270 0 0 {name=Menfpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 2240 0 1 {name=l513 lab=vdd}
C {lab_pin.sym} 160 2270 0 0 {name=l514 lab=en_b}
C {lab_pin.sym} 200 2300 0 1 {name=l515 lab=enf_xp}
C {lab_pin.sym} 200 2270 0 1 {name=l516 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2270 0 0 {name=Menfpc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2240 0 1 {name=l517 lab=enf_xp}
C {lab_pin.sym} 340 2270 0 0 {name=l518 lab=ck_lo_b}
C {lab_pin.sym} 380 2300 0 1 {name=l519 lab=en}
C {lab_pin.sym} 380 2270 0 1 {name=l520 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Menfnc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l521 lab=en}
C {lab_pin.sym} -20 2400 0 0 {name=l522 lab=ck_lo_d}
C {lab_pin.sym} 20 2430 0 1 {name=l523 lab=enf_xn}
C {lab_pin.sym} 20 2400 0 1 {name=l524 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2400 0 0 {name=Menfna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 2370 0 1 {name=l525 lab=enf_xn}
C {lab_pin.sym} 160 2400 0 0 {name=l526 lab=en_b}
C {lab_pin.sym} 200 2430 0 1 {name=l527 lab=vss}
C {lab_pin.sym} 200 2400 0 1 {name=l528 lab=vss}
T {gated lo converter, lo8_g low only while the lo is high and en is high} 560 2050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2140 0 0 {name=Mcvgg l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2110 0 1 {name=l529 lab=vdd}
C {lab_pin.sym} 580 2140 0 0 {name=l530 lab=en}
C {lab_pin.sym} 620 2170 0 1 {name=l531 lab=lo8_g}
C {lab_pin.sym} 620 2140 0 1 {name=l532 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2140 0 0 {name=Mcvgp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2110 0 1 {name=l533 lab=cvg_diode}
C {lab_pin.sym} 760 2140 0 0 {name=l534 lab=cn}
C {lab_pin.sym} 800 2170 0 1 {name=l535 lab=cvg_tail}
C {lab_pin.sym} 800 2140 0 1 {name=l536 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2140 0 0 {name=Mcvgn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2110 0 1 {name=l537 lab=lo8_g}
C {lab_pin.sym} 940 2140 0 0 {name=l538 lab=cp}
C {lab_pin.sym} 980 2170 0 1 {name=l539 lab=cvg_tail}
C {lab_pin.sym} 980 2140 0 1 {name=l540 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2270 0 0 {name=Mcvgd l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2240 0 1 {name=l541 lab=vdd}
C {lab_pin.sym} 580 2270 0 0 {name=l542 lab=cvg_diode}
C {lab_pin.sym} 620 2300 0 1 {name=l543 lab=cvg_diode}
C {lab_pin.sym} 620 2270 0 1 {name=l544 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2270 0 0 {name=Mcvgo l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2240 0 1 {name=l545 lab=vdd}
C {lab_pin.sym} 760 2270 0 0 {name=l546 lab=cvg_diode}
C {lab_pin.sym} 800 2300 0 1 {name=l547 lab=lo8_g}
C {lab_pin.sym} 800 2270 0 1 {name=l548 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2270 0 0 {name=Mcvgt l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2240 0 1 {name=l549 lab=cvg_tail}
C {lab_pin.sym} 940 2270 0 0 {name=l550 lab=vblo}
C {lab_pin.sym} 980 2300 0 1 {name=l551 lab=vss}
C {lab_pin.sym} 980 2270 0 1 {name=l552 lab=vss}
T {lo8 predrivers, fanout about 3} 1160 2050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2140 0 0 {name=Mlp1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2110 0 1 {name=l553 lab=vdd}
C {lab_pin.sym} 1180 2140 0 0 {name=l554 lab=lo8_g}
C {lab_pin.sym} 1220 2170 0 1 {name=l555 lab=lo8_p1}
C {lab_pin.sym} 1220 2140 0 1 {name=l556 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 2140 0 0 {name=Mlp1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 2110 0 1 {name=l557 lab=lo8_p1}
C {lab_pin.sym} 1360 2140 0 0 {name=l558 lab=lo8_g}
C {lab_pin.sym} 1400 2170 0 1 {name=l559 lab=vss}
C {lab_pin.sym} 1400 2140 0 1 {name=l560 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2140 0 0 {name=Mlp2p l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2110 0 1 {name=l561 lab=vdd}
C {lab_pin.sym} 1540 2140 0 0 {name=l562 lab=lo8_p1}
C {lab_pin.sym} 1580 2170 0 1 {name=l563 lab=lo8_p2}
C {lab_pin.sym} 1580 2140 0 1 {name=l564 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2270 0 0 {name=Mlp2n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2240 0 1 {name=l565 lab=lo8_p2}
C {lab_pin.sym} 1180 2270 0 0 {name=l566 lab=lo8_p1}
C {lab_pin.sym} 1220 2300 0 1 {name=l567 lab=vss}
C {lab_pin.sym} 1220 2270 0 1 {name=l568 lab=vss}
T {lo8 buffer, ten latches and 60 fF} 1760 2050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2140 0 0 {name=Mlbp l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2110 0 1 {name=l569 lab=vdd}
C {lab_pin.sym} 1780 2140 0 0 {name=l570 lab=lo8_p2}
C {lab_pin.sym} 1820 2170 0 1 {name=l571 lab=lo8}
C {lab_pin.sym} 1820 2140 0 1 {name=l572 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2140 0 0 {name=Mlbn l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 2110 0 1 {name=l573 lab=lo8}
C {lab_pin.sym} 1960 2140 0 0 {name=l574 lab=lo8_p2}
C {lab_pin.sym} 2000 2170 0 1 {name=l575 lab=vss}
C {lab_pin.sym} 2000 2140 0 1 {name=l576 lab=vss}
