v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=d}
C {ipin.sym} -300 40 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 80 0 0 {name=p2 lab=set}
C {ipin.sym} -300 120 0 0 {name=p3 lab=clr}
C {opin.sym} -300 160 0 0 {name=p4 lab=q}
C {opin.sym} -300 200 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vss}
T {clock inverter, drives the slave's capture edge; weak pmos, so that the outputs change at least 100 ps after the retimers' previous capturing edge} -40 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mckbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=Mckbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 160 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 200 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 200 0 0 1 {name=l8 lab=vss}
T {master, transparent while ck is high} 560 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mtmpa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tm_xp}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=Mtmpc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=tm_xp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=mb}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=Mtmnc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=mb}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=tm_xn}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 130 0 0 {name=Mtmna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l21 lab=tm_xn}
C {lab_pin.sym} 580 130 0 0 {name=l22 lab=d}
C {lab_pin.sym} 620 160 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 130 0 0 {name=Mimp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 100 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 760 130 0 0 {name=l26 lab=mb}
C {lab_pin.sym} 800 160 0 1 {name=l27 lab=m}
C {lab_pin.sym} 800 130 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 130 0 0 {name=Mimn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 1 {name=l29 lab=m}
C {lab_pin.sym} 940 130 0 0 {name=l30 lab=mb}
C {lab_pin.sym} 980 160 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 980 130 0 1 {name=l32 lab=vss}
T {master keeper, long and weak so the master overrides it} 1160 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mkmp l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=m}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=mb}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=Mkmn l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l37 lab=mb}
C {lab_pin.sym} 1360 0 0 0 {name=l38 lab=m}
C {lab_pin.sym} 1400 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1400 0 0 1 {name=l40 lab=vss}
T {slave set and reset on ckb: the falling lo8 edge captures, half a sample from the controller's launch} 1760 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mss l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l41 lab=sb}
C {lab_pin.sym} 1780 0 0 0 {name=l42 lab=m}
C {lab_pin.sym} 1820 30 0 1 {name=l43 lab=sx}
C {lab_pin.sym} 1820 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=Msr l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l45 lab=s}
C {lab_pin.sym} 1960 0 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 2000 30 0 1 {name=l47 lab=sx}
C {lab_pin.sym} 2000 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=Msck l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l49 lab=sx}
C {lab_pin.sym} 2140 0 0 0 {name=l50 lab=ckb}
C {lab_pin.sym} 2180 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2180 0 0 1 {name=l52 lab=vss}
T {slave cross-coupled pair, weak pmos the stack overrides} 2360 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=Mxsp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l54 lab=s}
C {lab_pin.sym} 2420 30 0 1 {name=l55 lab=sb}
C {lab_pin.sym} 2420 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 0 0 0 {name=Mxsn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 2560 0 0 0 {name=l58 lab=s}
C {lab_pin.sym} 2600 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2600 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 0 0 0 {name=Mxsbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2740 0 0 0 {name=l62 lab=sb}
C {lab_pin.sym} 2780 30 0 1 {name=l63 lab=s}
C {lab_pin.sym} 2780 0 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 130 0 0 {name=Mxsbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 100 0 1 {name=l65 lab=s}
C {lab_pin.sym} 2380 130 0 0 {name=l66 lab=sb}
C {lab_pin.sym} 2420 160 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2420 130 0 1 {name=l68 lab=vss}
T {outputs into the retimer's master pair, small and balanced} 2960 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=Moqp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l70 lab=sb}
C {lab_pin.sym} 3020 30 0 1 {name=l71 lab=q}
C {lab_pin.sym} 3020 0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 0 0 0 {name=Moqn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l73 lab=q}
C {lab_pin.sym} 3160 0 0 0 {name=l74 lab=sb}
C {lab_pin.sym} 3200 30 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3200 0 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 0 0 0 {name=Moqbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3340 0 0 0 {name=l78 lab=s}
C {lab_pin.sym} 3380 30 0 1 {name=l79 lab=qb}
C {lab_pin.sym} 3380 0 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 130 0 0 {name=Moqbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 100 0 1 {name=l81 lab=qb}
C {lab_pin.sym} 2980 130 0 0 {name=l82 lab=s}
C {lab_pin.sym} 3020 160 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3020 130 0 1 {name=l84 lab=vss}
T {preset, level-sensitive: set pulls mb and sb low (q high), clr pulls m and s low (q low); each beats a weak keeper or cross-coupled pmos, m's pull-down beats the 1 um inverter pmos} -40 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=Mstm l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l85 lab=mb}
C {lab_pin.sym} -20 340 0 0 {name=l86 lab=set}
C {lab_pin.sym} 20 370 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 340 0 0 {name=Msts l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 310 0 1 {name=l89 lab=sb}
C {lab_pin.sym} 160 340 0 0 {name=l90 lab=set}
C {lab_pin.sym} 200 370 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 200 340 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 340 0 0 {name=Mclm l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 310 0 1 {name=l93 lab=m}
C {lab_pin.sym} 340 340 0 0 {name=l94 lab=clr}
C {lab_pin.sym} 380 370 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 380 340 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 340 0 0 {name=Mcls l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 310 0 1 {name=l97 lab=s}
C {lab_pin.sym} 520 340 0 0 {name=l98 lab=clr}
C {lab_pin.sym} 560 370 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 560 340 0 1 {name=l100 lab=vss}
