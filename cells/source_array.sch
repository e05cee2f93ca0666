v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=t0}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=t1}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=t2}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=t3}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=t4}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=t5}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=t6}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=b2}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=b1}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=b0}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=vbsrc}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mt0 l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=t0}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=vbsrc}
T {8 lsb, one long device} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=Mt1 l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l17 lab=t1}
C {lab_pin.sym} 400 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 400 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l20 lab=vbsrc}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=Mt2 l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l21 lab=t2}
C {lab_pin.sym} 780 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 780 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l24 lab=vbsrc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=Mt3 l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l25 lab=t3}
C {lab_pin.sym} 1160 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1160 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l28 lab=vbsrc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 0 0 0 {name=Mt4 l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l29 lab=t4}
C {lab_pin.sym} 1540 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l32 lab=vbsrc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mt5 l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=t5}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=vbsrc}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=Mt6 l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l37 lab=t6}
C {lab_pin.sym} 400 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 400 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 360 200 0 0 {name=l40 lab=vbsrc}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=Mb2 l=2u w=81.12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l41 lab=b2}
C {lab_pin.sym} 780 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 780 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l44 lab=vbsrc}
T {4 lsb, units 1.4 % wider} 850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 200 0 0 {name=Mb1 l=2u w=40.96u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 170 0 1 {name=l45 lab=b1}
C {lab_pin.sym} 1160 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1160 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 200 0 0 {name=l48 lab=vbsrc}
T {2 lsb, units 2.4 % wider} 1230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 200 0 0 {name=Mb0 l=2u w=21.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 170 0 1 {name=l49 lab=b0}
C {lab_pin.sym} 1540 230 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1540 200 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1500 200 0 0 {name=l52 lab=vbsrc}
T {1 lsb, 6.3 % wider} 1610 180 0 0 0.2 0.2 {}
T {unit 20u/2u ng=2, 127 ua at about 0.47 v (tt)} -420 -80 0 0 0.2 0.2 {}
T {binary units wider: their cells lose more in the commutation, from wiring that does not scale with weight} -420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=Mdummy l=2u w=20u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -20 420 0 0 {name=l56 lab=vss}
T {dummy ring, 8 units} 90 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 380 420 0 0 {name=Cbus model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 380 390 0 1 {name=l57 lab=vbsrc}
C {lab_pin.sym} 380 450 0 1 {name=l58 lab=vss}
T {gate bus wire load} 420 410 0 0 0.2 0.2 {}
