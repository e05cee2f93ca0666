v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=lo_p}
C {ipin.sym} -300 40 0 0 {name=p1 lab=lo_n}
C {opin.sym} -300 80 0 0 {name=p2 lab=gp}
C {opin.sym} -300 120 0 0 {name=p3 lab=gn}
C {opin.sym} -300 160 0 0 {name=p4 lab=cp}
C {opin.sym} -300 200 0 0 {name=p5 lab=cn}
C {ipin.sym} -300 240 0 0 {name=p6 lab=vblo}
C {ipin.sym} -300 280 0 0 {name=p7 lab=vlo_cm}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p9 lab=vss}
T {input termination, 2 x 50 ohm} -40 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rtp w=8u l=1.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=lo_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=term_mid}
C {sg13g2_pr/rppd.sym} 180 0 0 0 {name=Rtn w=8u l=1.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -30 0 1 {name=l3 lab=term_mid}
C {lab_pin.sym} 180 30 0 1 {name=l4 lab=lo_n}
T {input coupling, 0.4 pF against 30 fF gate} 560 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cip model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=lo_p}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=in_p}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=Cin model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=lo_n}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=in_n}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=Rip w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=bias1}
C {lab_pin.sym} 960 30 0 1 {name=l10 lab=in_p}
C {sg13g2_pr/rppd.sym} 600 130 0 0 {name=Rin w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 100 0 1 {name=l11 lab=bias1}
C {lab_pin.sym} 600 160 0 1 {name=l12 lab=in_n}
T {input bias replica, one tail unit} 1160 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rrep2 w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=bias2}
C {sg13g2_pr/rppd.sym} 1380 0 0 0 {name=Rrep1 w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 -30 0 1 {name=l15 lab=bias2}
C {lab_pin.sym} 1380 30 0 1 {name=l16 lab=bias1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=Mrep l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l17 lab=bias1}
C {lab_pin.sym} 1540 0 0 0 {name=l18 lab=bias1}
C {lab_pin.sym} 1580 30 0 1 {name=l19 lab=rep_tail}
C {lab_pin.sym} 1580 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 130 0 0 {name=Mtrep l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 100 0 1 {name=l21 lab=rep_tail}
C {lab_pin.sym} 1180 130 0 0 {name=l22 lab=vblo}
C {lab_pin.sym} 1220 160 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=l24 lab=vss}
T {stage 1 pair and loads} 1760 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M1p l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=cn}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=in_p}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=tail1}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=M1n l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l29 lab=cp}
C {lab_pin.sym} 1960 0 0 0 {name=l30 lab=in_n}
C {lab_pin.sym} 2000 30 0 1 {name=l31 lab=tail1}
C {lab_pin.sym} 2000 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=R1p w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2160 30 0 1 {name=l34 lab=cp}
C {sg13g2_pr/rppd.sym} 1800 130 0 0 {name=R1n w=2u l=1.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 100 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1800 160 0 1 {name=l36 lab=cn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 130 0 0 {name=M1t l=0.5u w=4u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 100 0 1 {name=l37 lab=tail1}
C {lab_pin.sym} 1960 130 0 0 {name=l38 lab=vblo}
C {lab_pin.sym} 2000 160 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2000 130 0 1 {name=l40 lab=vss}
T {stage 2 coupling, bias near vdd for tail headroom} 2360 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C2p model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l41 lab=cp}
C {lab_pin.sym} 2400 30 0 1 {name=l42 lab=in2_p}
C {sg13g2_pr/cap_cmim.sym} 2580 0 0 0 {name=C2n model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l43 lab=cn}
C {lab_pin.sym} 2580 30 0 1 {name=l44 lab=in2_n}
C {sg13g2_pr/rppd.sym} 2760 0 0 0 {name=R2bp w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 -30 0 1 {name=l45 lab=bias2}
C {lab_pin.sym} 2760 30 0 1 {name=l46 lab=in2_p}
C {sg13g2_pr/rppd.sym} 2400 130 0 0 {name=R2bn w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 100 0 1 {name=l47 lab=bias2}
C {lab_pin.sym} 2400 160 0 1 {name=l48 lab=in2_n}
T {stage 2 pair and loads} 2960 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M2p l=0.13u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l49 lab=out_n}
C {lab_pin.sym} 2980 0 0 0 {name=l50 lab=in2_p}
C {lab_pin.sym} 3020 30 0 1 {name=l51 lab=tail2}
C {lab_pin.sym} 3020 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 0 0 0 {name=M2n l=0.13u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l53 lab=out_p}
C {lab_pin.sym} 3160 0 0 0 {name=l54 lab=in2_n}
C {lab_pin.sym} 3200 30 0 1 {name=l55 lab=tail2}
C {lab_pin.sym} 3200 0 0 1 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 3360 0 0 0 {name=R2p w=4u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 3360 30 0 1 {name=l58 lab=out_p}
C {sg13g2_pr/rppd.sym} 3000 130 0 0 {name=R2n w=4u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 100 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 3000 160 0 1 {name=l60 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 130 0 0 {name=M2t l=0.5u w=4u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 100 0 1 {name=l61 lab=tail2}
C {lab_pin.sym} 3160 130 0 0 {name=l62 lab=vblo}
C {lab_pin.sym} 3200 160 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3200 130 0 1 {name=l64 lab=vss}
T {quad gate coupling and bias} -40 330 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=Cgp model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l65 lab=out_p}
C {lab_pin.sym} 0 450 0 1 {name=l66 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 180 420 0 0 {name=Cgn model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 180 390 0 1 {name=l67 lab=out_n}
C {lab_pin.sym} 180 450 0 1 {name=l68 lab=gn}
C {sg13g2_pr/rppd.sym} 360 420 0 0 {name=Rgp w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 390 0 1 {name=l69 lab=vlo_cm}
C {lab_pin.sym} 360 450 0 1 {name=l70 lab=gp}
C {sg13g2_pr/rppd.sym} 0 550 0 0 {name=Rgn w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 520 0 1 {name=l71 lab=vlo_cm}
C {lab_pin.sym} 0 580 0 1 {name=l72 lab=gn}
