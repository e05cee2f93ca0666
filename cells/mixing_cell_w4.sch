v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=lop}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=lon}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=src}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=vbbleed}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vcas}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=outp}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=outn}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=Mcasp l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 20 -170 0 1 {name=l12 lab=xp}
C {lab_pin.sym} 20 -200 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=vcas}
T {wide, small vgs spread on quad drains} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -200 0 0 {name=Mcasn l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 400 -170 0 1 {name=l16 lab=xn}
C {lab_pin.sym} 400 -200 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 360 -200 0 0 {name=l18 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mqap l=0.13u w=5.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 20 30 0 1 {name=l20 lab=csa}
C {lab_pin.sym} 20 0 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=lop}
T {vgs about 1.0 v at ss, off side 0.2 v below vth} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=Mqan l=0.13u w=5.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l23 lab=xn}
C {lab_pin.sym} 400 30 0 1 {name=l24 lab=csa}
C {lab_pin.sym} 400 0 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l26 lab=lon}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=Mqbp l=0.13u w=5.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l27 lab=xn}
C {lab_pin.sym} 780 30 0 1 {name=l28 lab=csb}
C {lab_pin.sym} 780 0 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l30 lab=lop}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=Mqbn l=0.13u w=5.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l31 lab=xp}
C {lab_pin.sym} 1160 30 0 1 {name=l32 lab=csb}
C {lab_pin.sym} 1160 0 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l34 lab=lon}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mswa l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=csa}
C {lab_pin.sym} 20 230 0 1 {name=l36 lab=src}
C {lab_pin.sym} 20 200 0 1 {name=l37 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=dp}
T {0.25 v overdrive at ss, narrower than the quad for ccs} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=Mswb l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l39 lab=csb}
C {lab_pin.sym} 400 230 0 1 {name=l40 lab=src}
C {lab_pin.sym} 400 200 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 360 200 0 0 {name=l42 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mbla l=1.4u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l43 lab=csa}
C {lab_pin.sym} 20 430 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=vbbleed}
T {1/8 of cell current, unit 1.75u/1.4u for ccs} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 400 0 0 {name=Mblb l=1.4u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l47 lab=csb}
C {lab_pin.sym} 400 430 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 400 400 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 360 400 0 0 {name=l50 lab=vbbleed}
C {sg13g2_pr/cap_cpara.sym} 760 200 0 0 {name=Cwa model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=l51 lab=csa}
C {lab_pin.sym} 760 230 0 1 {name=l52 lab=vss}
T {ccs wire load} 800 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 200 0 0 {name=Cwb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l53 lab=csb}
C {lab_pin.sym} 1140 230 0 1 {name=l54 lab=vss}
T {ccs wire load} 1180 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 400 0 0 {name=Mdump l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 780 430 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 780 400 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l58 lab=dp}
T {dummy gate, 8u + 8u switch = 16u on dp
as on weight 8, 2u fingers as the switch} 850 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 400 0 0 {name=Mdumn l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 370 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1160 430 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1160 400 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1120 400 0 0 {name=l62 lab=dn}
T {dummy gate, 8u + 8u switch = 16u on dn
as on weight 8, 2u fingers as the switch} 1230 380 0 0 0.2 0.2 {}
