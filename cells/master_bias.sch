v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -300 40 0 0 {name=p2 lab=pd}
C {opin.sym} -300 80 0 0 {name=p3 lab=vbsrc}
C {opin.sym} -300 120 0 0 {name=p4 lab=vbbleed}
C {opin.sym} -300 160 0 0 {name=p5 lab=vblo}
C {opin.sym} -300 180 0 0 {name=p11 lab=vbtail}
C {opin.sym} -300 200 0 0 {name=p6 lab=vlo_cm}
C {opin.sym} -300 240 0 0 {name=p7 lab=vcas}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vddo}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vss}
T {pd buffer, minimum logic} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 240 30 0 1 {name=l6 lab=pdb}
C {lab_pin.sym} 200 0 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=pdi}
C {lab_pin.sym} 460 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=pdb}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 680 30 0 1 {name=l14 lab=pdi}
C {lab_pin.sym} 640 0 0 0 {name=l15 lab=pdb}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=vdd}
T {delay chain, long l for 0.6 to 0.8 ns} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=pdi}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 260 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 240 290 0 1 {name=l22 lab=d1}
C {lab_pin.sym} 200 260 0 0 {name=l23 lab=pdi}
C {lab_pin.sym} 240 260 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 260 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 230 0 1 {name=l25 lab=d2}
C {lab_pin.sym} 460 290 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 460 260 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 260 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 680 290 0 1 {name=l30 lab=d2}
C {lab_pin.sym} 640 260 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 680 260 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 260 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 230 0 1 {name=l33 lab=d3}
C {lab_pin.sym} 900 290 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l35 lab=d2}
C {lab_pin.sym} 900 260 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1120 290 0 1 {name=l38 lab=d3}
C {lab_pin.sym} 1080 260 0 0 {name=l39 lab=d2}
C {lab_pin.sym} 1120 260 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 260 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 230 0 1 {name=l41 lab=pdd}
C {lab_pin.sym} 1340 290 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l43 lab=d3}
C {lab_pin.sym} 1340 260 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 260 0 0 {name=M12 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1560 290 0 1 {name=l46 lab=pdd}
C {lab_pin.sym} 1520 260 0 0 {name=l47 lab=d3}
C {lab_pin.sym} 1560 260 0 1 {name=l48 lab=vdd}
T {run = nor(pdi, pdd): vcas and vlo_cm generator off at once, on after the delay} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=run}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l51 lab=pdi}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 490 0 1 {name=l53 lab=run}
C {lab_pin.sym} 240 550 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 200 520 0 0 {name=l55 lab=pdd}
C {lab_pin.sym} 240 520 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 520 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 460 550 0 1 {name=l58 lab=runm}
C {lab_pin.sym} 420 520 0 0 {name=l59 lab=pdi}
C {lab_pin.sym} 460 520 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 520 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 490 0 1 {name=l61 lab=runm}
C {lab_pin.sym} 680 550 0 1 {name=l62 lab=run}
C {lab_pin.sym} 640 520 0 0 {name=l63 lab=pdd}
C {lab_pin.sym} 680 520 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 520 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 490 0 1 {name=l65 lab=runb}
C {lab_pin.sym} 900 550 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 860 520 0 0 {name=l67 lab=run}
C {lab_pin.sym} 900 520 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1120 550 0 1 {name=l70 lab=runb}
C {lab_pin.sym} 1080 520 0 0 {name=l71 lab=run}
C {lab_pin.sym} 1120 520 0 1 {name=l72 lab=vdd}
T {biasoff = and(pdi, pdd): source, bleed, vblo and vlo_cm pull-downs on after the delay, once vcas is clamped, off at once} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=biasoffb}
C {lab_pin.sym} 20 810 0 1 {name=l74 lab=biasoffm}
C {lab_pin.sym} -20 780 0 0 {name=l75 lab=pdi}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 780 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 750 0 1 {name=l77 lab=biasoffm}
C {lab_pin.sym} 240 810 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 200 780 0 0 {name=l79 lab=pdd}
C {lab_pin.sym} 240 780 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 780 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 750 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 460 810 0 1 {name=l82 lab=biasoffb}
C {lab_pin.sym} 420 780 0 0 {name=l83 lab=pdi}
C {lab_pin.sym} 460 780 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 780 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 750 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 680 810 0 1 {name=l86 lab=biasoffb}
C {lab_pin.sym} 640 780 0 0 {name=l87 lab=pdd}
C {lab_pin.sym} 680 780 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 780 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 750 0 1 {name=l89 lab=biasoff}
C {lab_pin.sym} 900 810 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 860 780 0 0 {name=l91 lab=biasoffb}
C {lab_pin.sym} 900 780 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 780 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1120 810 0 1 {name=l94 lab=biasoff}
C {lab_pin.sym} 1080 780 0 0 {name=l95 lab=biasoffb}
C {lab_pin.sym} 1120 780 0 1 {name=l96 lab=vdd}
T {level shifters to vddo, wide pull-downs win at vdd 1.08 V} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=runhb}
C {lab_pin.sym} 20 1070 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -20 1040 0 0 {name=l99 lab=run}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1040 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1010 0 1 {name=l101 lab=runh}
C {lab_pin.sym} 240 1070 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 200 1040 0 0 {name=l103 lab=runb}
C {lab_pin.sym} 240 1040 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1040 0 0 {name=M27 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1010 0 1 {name=l105 lab=vddo}
C {lab_pin.sym} 460 1070 0 1 {name=l106 lab=runhb}
C {lab_pin.sym} 420 1040 0 0 {name=l107 lab=runh}
C {lab_pin.sym} 460 1040 0 1 {name=l108 lab=vddo}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1040 0 0 {name=M28 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1010 0 1 {name=l109 lab=vddo}
C {lab_pin.sym} 680 1070 0 1 {name=l110 lab=runh}
C {lab_pin.sym} 640 1040 0 0 {name=l111 lab=runhb}
C {lab_pin.sym} 680 1040 0 1 {name=l112 lab=vddo}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1040 0 0 {name=M29 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1010 0 1 {name=l113 lab=clamphb}
C {lab_pin.sym} 900 1070 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 860 1040 0 0 {name=l115 lab=pdi}
C {lab_pin.sym} 900 1040 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1040 0 0 {name=M30 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 1 {name=l117 lab=clamph}
C {lab_pin.sym} 1120 1070 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1080 1040 0 0 {name=l119 lab=pdb}
C {lab_pin.sym} 1120 1040 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1040 0 0 {name=M31 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1010 0 1 {name=l121 lab=vddo}
C {lab_pin.sym} 1340 1070 0 1 {name=l122 lab=clamphb}
C {lab_pin.sym} 1300 1040 0 0 {name=l123 lab=clamph}
C {lab_pin.sym} 1340 1040 0 1 {name=l124 lab=vddo}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1040 0 0 {name=M32 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1010 0 1 {name=l125 lab=vddo}
C {lab_pin.sym} 1560 1070 0 1 {name=l126 lab=clamph}
C {lab_pin.sym} 1520 1040 0 0 {name=l127 lab=clamphb}
C {lab_pin.sym} 1560 1040 0 1 {name=l128 lab=vddo}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1040 0 0 {name=M73 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1010 0 1 {name=l259 lab=vddo}
C {lab_pin.sym} 1780 1070 0 1 {name=l260 lab=clampdrive}
C {lab_pin.sym} 1740 1040 0 0 {name=l261 lab=clamphb}
C {lab_pin.sym} 1780 1040 0 1 {name=l262 lab=vddo}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1040 0 0 {name=M74 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 1 {name=l263 lab=clampdrive}
C {lab_pin.sym} 2000 1070 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 1960 1040 0 0 {name=l265 lab=clamphb}
C {lab_pin.sym} 2000 1040 0 1 {name=l266 lab=vss}
T {vcas clamp shifter on pdi, 4x the run shifter to release within about 1 ns} 860 1110 0 0 0.15 0.15 {}
T {driver on the fast edge of clamphb} 1740 1110 0 0 0.15 0.15 {}
T {reference: iref diode, 8/7 into the pmos diode, its vds near the diode's at tt} -40 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M33 l=2u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l129 lab=iref}
C {lab_pin.sym} 20 1330 0 1 {name=l130 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l131 lab=iref}
C {lab_pin.sym} 20 1300 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1300 0 0 {name=M34 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1270 0 1 {name=l133 lab=pm}
C {lab_pin.sym} 240 1330 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 200 1300 0 0 {name=l135 lab=iref}
C {lab_pin.sym} 240 1300 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1300 0 0 {name=M35 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1270 0 1 {name=l137 lab=pbias}
C {lab_pin.sym} 460 1330 0 1 {name=l138 lab=pm}
C {lab_pin.sym} 420 1300 0 0 {name=l139 lab=pdb}
C {lab_pin.sym} 460 1300 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1300 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1270 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 680 1330 0 1 {name=l142 lab=pbias}
C {lab_pin.sym} 640 1300 0 0 {name=l143 lab=pdb}
C {lab_pin.sym} 680 1300 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1300 0 0 {name=M37 l=0.5u w=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1270 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 900 1330 0 1 {name=l146 lab=pbias}
C {lab_pin.sym} 860 1300 0 0 {name=l147 lab=pbias}
C {lab_pin.sym} 900 1300 0 1 {name=l148 lab=vdd}
T {vbsrc: 3 source units at 127.0 uA each, current sets settling on the bus} -40 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M38 l=0.5u w=2u ng=1 m=30 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 20 1590 0 1 {name=l150 lab=vbsrc}
C {lab_pin.sym} -20 1560 0 0 {name=l151 lab=pbias}
C {lab_pin.sym} 20 1560 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1560 0 0 {name=M39 l=2u w=20u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1530 0 1 {name=l153 lab=vbsrc}
C {lab_pin.sym} 240 1590 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 200 1560 0 0 {name=l155 lab=vbsrc}
C {lab_pin.sym} 240 1560 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1560 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1530 0 1 {name=l157 lab=vbsrc}
C {lab_pin.sym} 460 1590 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 420 1560 0 0 {name=l159 lab=biasoff}
C {lab_pin.sym} 460 1560 0 1 {name=l160 lab=vss}
T {vbbleed: 8 bleed units at 15.9 uA, own branch} -40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M41 l=0.5u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 20 1850 0 1 {name=l162 lab=vbbleed}
C {lab_pin.sym} -20 1820 0 0 {name=l163 lab=pbias}
C {lab_pin.sym} 20 1820 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1820 0 0 {name=M42 l=1.4u w=1.75u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1790 0 1 {name=l165 lab=vbbleed}
C {lab_pin.sym} 240 1850 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 200 1820 0 0 {name=l167 lab=vbbleed}
C {lab_pin.sym} 240 1820 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1820 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1790 0 1 {name=l169 lab=vbbleed}
C {lab_pin.sym} 460 1850 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 420 1820 0 0 {name=l171 lab=biasoff}
C {lab_pin.sym} 460 1820 0 1 {name=l172 lab=vss}
T {vblo: one tail unit at 203 uA} -40 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M44 l=0.5u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 20 2110 0 1 {name=l174 lab=vblo}
C {lab_pin.sym} -20 2080 0 0 {name=l175 lab=pbias}
C {lab_pin.sym} 20 2080 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2080 0 0 {name=M45 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2050 0 1 {name=l177 lab=vblo}
C {lab_pin.sym} 240 2110 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 200 2080 0 0 {name=l179 lab=vblo}
C {lab_pin.sym} 240 2080 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2080 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2050 0 1 {name=l181 lab=vblo}
C {lab_pin.sym} 460 2110 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 420 2080 0 0 {name=l183 lab=biasoff}
C {lab_pin.sym} 460 2080 0 1 {name=l184 lab=vss}
T {vddo reference, 57 uA for a fast release, hv cascode keeps the lv mirror below vdd} -40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M47 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l185 lab=hm}
C {lab_pin.sym} 20 2370 0 1 {name=l186 lab=vss}
C {lab_pin.sym} -20 2340 0 0 {name=l187 lab=iref}
C {lab_pin.sym} 20 2340 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 2340 0 0 {name=M48 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2310 0 1 {name=l189 lab=hbias}
C {lab_pin.sym} 240 2370 0 1 {name=l190 lab=hm}
C {lab_pin.sym} 200 2340 0 0 {name=l191 lab=pdb}
C {lab_pin.sym} 240 2340 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2340 0 0 {name=M49 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2310 0 1 {name=l193 lab=vddo}
C {lab_pin.sym} 460 2370 0 1 {name=l194 lab=hbias}
C {lab_pin.sym} 420 2340 0 0 {name=l195 lab=hbias}
C {lab_pin.sym} 460 2340 0 1 {name=l196 lab=vddo}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 2340 0 0 {name=M50 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2310 0 1 {name=l197 lab=vddo}
C {lab_pin.sym} 680 2370 0 1 {name=l198 lab=hbias}
C {lab_pin.sym} 640 2340 0 0 {name=l199 lab=runh}
C {lab_pin.sym} 680 2340 0 1 {name=l200 lab=vddo}
T {vcas: 143 uA into two hv diodes, m of M52 sets the level, stack held until biasoff} -40 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=M51 l=1u w=10u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l201 lab=vddo}
C {lab_pin.sym} 20 2630 0 1 {name=l202 lab=vcas}
C {lab_pin.sym} -20 2600 0 0 {name=l203 lab=hbias}
C {lab_pin.sym} 20 2600 0 1 {name=l204 lab=vddo}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 2600 0 0 {name=M52 l=1u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2570 0 1 {name=l205 lab=vcas}
C {lab_pin.sym} 240 2630 0 1 {name=l206 lab=cas1}
C {lab_pin.sym} 200 2600 0 0 {name=l207 lab=vcas}
C {lab_pin.sym} 240 2600 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 2600 0 0 {name=M53 l=1u w=16u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2570 0 1 {name=l209 lab=cas1}
C {lab_pin.sym} 460 2630 0 1 {name=l210 lab=cas0}
C {lab_pin.sym} 420 2600 0 0 {name=l211 lab=cas1}
C {lab_pin.sym} 460 2600 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2600 0 0 {name=M54 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2570 0 1 {name=l213 lab=cas0}
C {lab_pin.sym} 680 2630 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 640 2600 0 0 {name=l215 lab=stackon}
C {lab_pin.sym} 680 2600 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2600 0 0 {name=M55 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2570 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 900 2630 0 1 {name=l218 lab=vcas}
C {lab_pin.sym} 860 2600 0 0 {name=l219 lab=clampdrive}
C {lab_pin.sym} 900 2600 0 1 {name=l220 lab=vss}
T {clamp to vdd: 20u takes the bus down in 3 ns at tt, a wider gate kicks vcas up as it turns on} 860 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2600 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2570 0 1 {name=l267 lab=stackon}
C {lab_pin.sym} 1340 2630 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 1300 2600 0 0 {name=l269 lab=biasoff}
C {lab_pin.sym} 1340 2600 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2600 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2570 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1560 2630 0 1 {name=l272 lab=stackon}
C {lab_pin.sym} 1520 2600 0 0 {name=l273 lab=biasoff}
C {lab_pin.sym} 1560 2600 0 1 {name=l274 lab=vdd}
T {stack switch drive: the stack sinks the generator's current until biasoff, while hbias is still rising} 1300 2650 0 0 0.15 0.15 {}
T {vlo_cm replica: 114 uA, a long and a short lv diode on rppd, about 1.23 V at tt and 1.20 V at ff_hot} -40 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=M56 l=1u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l221 lab=vddo}
C {lab_pin.sym} 20 2890 0 1 {name=l222 lab=follow}
C {lab_pin.sym} -20 2860 0 0 {name=l223 lab=hbias}
C {lab_pin.sym} 20 2860 0 1 {name=l224 lab=vddo}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 2860 0 0 {name=M57 l=0.5u w=2u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2830 0 1 {name=l225 lab=follow}
C {lab_pin.sym} 240 2890 0 1 {name=l226 lab=rep2}
C {lab_pin.sym} 200 2860 0 0 {name=l227 lab=follow}
C {lab_pin.sym} 240 2860 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2860 0 0 {name=M58 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2830 0 1 {name=l229 lab=rep2}
C {lab_pin.sym} 460 2890 0 1 {name=l230 lab=rep1}
C {lab_pin.sym} 420 2860 0 0 {name=l231 lab=rep2}
C {lab_pin.sym} 460 2860 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2860 0 0 {name=M59 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2830 0 1 {name=l233 lab=rep1}
C {lab_pin.sym} 680 2890 0 1 {name=l234 lab=rep0}
C {lab_pin.sym} 640 2860 0 0 {name=l235 lab=rep1}
C {lab_pin.sym} 680 2860 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2860 0 0 {name=M60 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2830 0 1 {name=l237 lab=follow}
C {lab_pin.sym} 900 2890 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 860 2860 0 0 {name=l239 lab=biasoff}
C {lab_pin.sym} 900 2860 0 1 {name=l240 lab=vss}
T {vlo_cm follower: four replica units, 228 uA, for a low output resistance into the quad gate load} -40 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3120 0 0 {name=M61 l=0.5u w=2u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l241 lab=vddo}
C {lab_pin.sym} 20 3150 0 1 {name=l242 lab=vlo_cm}
C {lab_pin.sym} -20 3120 0 0 {name=l243 lab=follow}
C {lab_pin.sym} 20 3120 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3120 0 0 {name=M62 l=0.5u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3090 0 1 {name=l245 lab=vlo_cm}
C {lab_pin.sym} 240 3150 0 1 {name=l246 lab=lo1}
C {lab_pin.sym} 200 3120 0 0 {name=l247 lab=vlo_cm}
C {lab_pin.sym} 240 3120 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3120 0 0 {name=M63 l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3090 0 1 {name=l249 lab=lo1}
C {lab_pin.sym} 460 3150 0 1 {name=l250 lab=lo0}
C {lab_pin.sym} 420 3120 0 0 {name=l251 lab=lo1}
C {lab_pin.sym} 460 3120 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 3120 0 0 {name=M64 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3090 0 1 {name=l253 lab=vlo_cm}
C {lab_pin.sym} 680 3150 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 640 3120 0 0 {name=l255 lab=biasoff}
C {lab_pin.sym} 680 3120 0 1 {name=l256 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 3120 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 880 3090 0 1 {name=l257 lab=vlo_cm}
C {lab_pin.sym} 880 3150 0 1 {name=l258 lab=vss}
T {vbtail: LO buffer tails, 16u/0.5u unit at 200 uA (tt), one third fixed and two thirds set by a voltage across rppd} -40 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=M65 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=t1 lab=vdd}
C {lab_pin.sym} 20 3430 0 1 {name=t2 lab=vbtail}
C {lab_pin.sym} -20 3400 0 0 {name=t3 lab=pbias}
C {lab_pin.sym} 20 3400 0 1 {name=t4 lab=vdd}
T {fixed share, 100 uA} 60 3440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3400 0 0 {name=M66 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3370 0 1 {name=t5 lab=vbtail}
C {lab_pin.sym} 240 3430 0 1 {name=t6 lab=vss}
C {lab_pin.sym} 200 3400 0 0 {name=t7 lab=vbtail}
C {lab_pin.sym} 240 3400 0 1 {name=t8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3400 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3370 0 1 {name=t9 lab=vbtail}
C {lab_pin.sym} 460 3430 0 1 {name=t10 lab=vss}
C {lab_pin.sym} 420 3400 0 0 {name=t11 lab=pdi}
C {lab_pin.sym} 460 3400 0 1 {name=t12 lab=vss}
T {power-down clamp} 500 3440 0 0 0.15 0.15 {}
T {tracking share: the iref diode against 14 units on an rppd, so the current follows 1/R and rises with temperature} -40 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3660 0 0 {name=M68 l=2u w=2u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=t13 lab=trackd}
C {lab_pin.sym} 20 3690 0 1 {name=t14 lab=tracks}
C {lab_pin.sym} -20 3660 0 0 {name=t15 lab=iref}
C {lab_pin.sym} 20 3660 0 1 {name=t16 lab=vss}
C {sg13g2_pr/rppd.sym} 220 3660 0 0 {name=R1 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 3630 0 1 {name=t17 lab=tracks}
C {lab_pin.sym} 220 3690 0 1 {name=t18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3660 0 0 {name=M69 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3630 0 1 {name=t19 lab=ptrack}
C {lab_pin.sym} 460 3690 0 1 {name=t20 lab=trackd}
C {lab_pin.sym} 420 3660 0 0 {name=t21 lab=pdb}
C {lab_pin.sym} 460 3660 0 1 {name=t22 lab=vss}
T {cut in power-down, iref keeps flowing} 500 3700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3660 0 0 {name=M70 l=0.5u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 3630 0 1 {name=t23 lab=vdd}
C {lab_pin.sym} 680 3690 0 1 {name=t24 lab=ptrack}
C {lab_pin.sym} 640 3660 0 0 {name=t25 lab=ptrack}
C {lab_pin.sym} 680 3660 0 1 {name=t26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3660 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3630 0 1 {name=t27 lab=vdd}
C {lab_pin.sym} 900 3690 0 1 {name=t28 lab=ptrack}
C {lab_pin.sym} 860 3660 0 0 {name=t29 lab=pdb}
C {lab_pin.sym} 900 3660 0 1 {name=t30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3660 0 0 {name=M72 l=0.5u w=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 3630 0 1 {name=t31 lab=vdd}
C {lab_pin.sym} 1120 3690 0 1 {name=t32 lab=vbtail}
C {lab_pin.sym} 1080 3660 0 0 {name=t33 lab=ptrack}
C {lab_pin.sym} 1120 3660 0 1 {name=t34 lab=vdd}
C {sg13g2_pr/rppd.sym} 1100 2860 0 0 {name=R2 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1100 2830 0 1 {name=qR2a lab=rep0}
C {lab_pin.sym} 1100 2890 0 1 {name=qR2b lab=vss}
T {sets the level at tt} 1160 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 3120 0 0 {name=R3 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1100 3090 0 1 {name=qR3a lab=lo0}
C {lab_pin.sym} 1100 3150 0 1 {name=qR3b lab=vss}
T {vbsrc decoupling: holds the bus against the source drains' kicks when switch pairs change state} -40 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3920 0 0 {name=M86 l=1u w=40u ng=8 m=220 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3890 0 1 {name=w1 lab=vss}
C {lab_pin.sym} 20 3950 0 1 {name=w2 lab=vss}
C {lab_pin.sym} -20 3920 0 0 {name=w3 lab=vbsrc}
C {lab_pin.sym} 20 3920 0 1 {name=w4 lab=vss}
T {about 97 pF, short l so that the channel follows the kick} 60 3960 0 0 0.15 0.15 {}
T {vbsrc wake-up boost: twelve times the bus current into twelve times its diode, on the bus through M85 until the timer ends} -40 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4180 0 0 {name=M79 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4150 0 1 {name=w5 lab=bm}
C {lab_pin.sym} 20 4210 0 1 {name=w6 lab=vss}
C {lab_pin.sym} -20 4180 0 0 {name=w7 lab=iref}
C {lab_pin.sym} 20 4180 0 1 {name=w8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 4180 0 0 {name=M80 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 4150 0 1 {name=w9 lab=pb2}
C {lab_pin.sym} 240 4210 0 1 {name=w10 lab=bm}
C {lab_pin.sym} 200 4180 0 0 {name=w11 lab=boost}
C {lab_pin.sym} 240 4180 0 1 {name=w12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 4180 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 4150 0 1 {name=w13 lab=vdd}
C {lab_pin.sym} 460 4210 0 1 {name=w14 lab=pb2}
C {lab_pin.sym} 420 4180 0 0 {name=w15 lab=boost}
C {lab_pin.sym} 460 4180 0 1 {name=w16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 4180 0 0 {name=M82 l=0.26u w=1.04u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 4150 0 1 {name=w17 lab=vdd}
C {lab_pin.sym} 680 4210 0 1 {name=w18 lab=pb2}
C {lab_pin.sym} 640 4180 0 0 {name=w19 lab=pb2}
C {lab_pin.sym} 680 4180 0 1 {name=w20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 4180 0 0 {name=M83 l=0.26u w=1.04u ng=1 m=360 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 4150 0 1 {name=w21 lab=vdd}
C {lab_pin.sym} 900 4210 0 1 {name=w22 lab=bx}
C {lab_pin.sym} 860 4180 0 0 {name=w23 lab=pb2}
C {lab_pin.sym} 900 4180 0 1 {name=w24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 4180 0 0 {name=M84 l=2u w=20u ng=2 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 4150 0 1 {name=w25 lab=bx}
C {lab_pin.sym} 1120 4210 0 1 {name=w26 lab=vss}
C {lab_pin.sym} 1080 4180 0 0 {name=w27 lab=bx}
C {lab_pin.sym} 1120 4180 0 1 {name=w28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 4180 0 0 {name=M85 l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 4150 0 1 {name=w29 lab=vbsrc}
C {lab_pin.sym} 1340 4210 0 1 {name=w30 lab=bx}
C {lab_pin.sym} 1300 4180 0 0 {name=w31 lab=boost}
C {lab_pin.sym} 1340 4180 0 1 {name=w32 lab=vss}
T {a copy of the pbias leg, so that cutting it hardly kicks iref; l=0.26u keeps pb2 fast and M83's leakage in power-down at 0.2 uA} 60 4220 0 0 0.15 0.15 {}
T {36 source units at their own current density, so the bus level does not move when M85 opens} 940 4220 0 0 0.15 0.15 {}
T {boost timer: boost = nor(pdi, tmr), high for 30 to 40 ns after a release (rhigh into 0.6 pF)} -40 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4440 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4410 0 1 {name=w33 lab=vdd}
C {lab_pin.sym} 20 4470 0 1 {name=w34 lab=tmrs}
C {lab_pin.sym} -20 4440 0 0 {name=w35 lab=pdi}
C {lab_pin.sym} 20 4440 0 1 {name=w36 lab=vdd}
C {sg13g2_pr/rhigh.sym} 220 4440 0 0 {name=R4 w=0.5u l=14u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 4410 0 1 {name=w37 lab=tmrs}
C {lab_pin.sym} 220 4470 0 1 {name=w38 lab=tmr}
C {sg13g2_pr/cap_cmim.sym} 440 4440 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 440 4410 0 1 {name=w39 lab=tmr}
C {lab_pin.sym} 440 4470 0 1 {name=w40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 4440 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 4410 0 1 {name=w41 lab=tmr}
C {lab_pin.sym} 680 4470 0 1 {name=w42 lab=vss}
C {lab_pin.sym} 640 4440 0 0 {name=w43 lab=pdi}
C {lab_pin.sym} 680 4440 0 1 {name=w44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 4440 0 0 {name=M87 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 4410 0 1 {name=w45 lab=vdd}
C {lab_pin.sym} 900 4470 0 1 {name=w46 lab=nx}
C {lab_pin.sym} 860 4440 0 0 {name=w47 lab=pdi}
C {lab_pin.sym} 900 4440 0 1 {name=w48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 4440 0 0 {name=M88 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 4410 0 1 {name=w49 lab=nx}
C {lab_pin.sym} 1120 4470 0 1 {name=w50 lab=boost}
C {lab_pin.sym} 1080 4440 0 0 {name=w51 lab=tmr}
C {lab_pin.sym} 1120 4440 0 1 {name=w52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 4440 0 0 {name=M89 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 4410 0 1 {name=w53 lab=boost}
C {lab_pin.sym} 1340 4470 0 1 {name=w54 lab=vss}
C {lab_pin.sym} 1300 4440 0 0 {name=w55 lab=pdi}
C {lab_pin.sym} 1340 4440 0 1 {name=w56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 4440 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 4410 0 1 {name=w57 lab=boost}
C {lab_pin.sym} 1560 4470 0 1 {name=w58 lab=vss}
C {lab_pin.sym} 1520 4440 0 0 {name=w59 lab=tmr}
C {lab_pin.sym} 1560 4440 0 1 {name=w60 lab=vss}
T {no current in power-down} 60 4480 0 0 0.15 0.15 {}
