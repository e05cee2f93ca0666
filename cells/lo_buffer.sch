v {xschem version=3.4.7 file_version=1.2}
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
C {ipin.sym} -300 240 0 0 {name=p6 lab=vbtail}
C {ipin.sym} -300 280 0 0 {name=p7 lab=vlo_cm}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p9 lab=vss}
T {input termination, 2 x 50 ohm} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rtp w=8u l=1.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=lo_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=term_mid}
C {sg13g2_pr/rppd.sym} 220 0 0 0 {name=Rtn w=8u l=1.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=term_mid}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=lo_n}
T {input coupling to the stage 1 bias} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=Cip model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l5 lab=lo_p}
C {lab_pin.sym} 0 290 0 1 {name=l6 lab=in_p}
T {0.4 pF against the 32 um pair} 60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 220 260 0 0 {name=Cin model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=lo_n}
C {lab_pin.sym} 220 290 0 1 {name=l8 lab=in_n}
C {sg13g2_pr/rppd.sym} 440 260 0 0 {name=Rip w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 230 0 1 {name=l9 lab=bias1}
C {lab_pin.sym} 440 290 0 1 {name=l10 lab=in_p}
C {sg13g2_pr/rppd.sym} 660 260 0 0 {name=Rin w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 230 0 1 {name=l11 lab=bias1}
C {lab_pin.sym} 660 290 0 1 {name=l12 lab=in_n}
T {replica bias: pair finger at balance density on a resistor, so the tails sit near 0.2 V} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mlr l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l13 lab=pl}
C {lab_pin.sym} 20 550 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l15 lab=vbtail}
C {lab_pin.sym} 20 520 0 1 {name=l16 lab=vss}
T {one tail unit} 60 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 520 0 0 {name=Mpl l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 490 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 240 550 0 1 {name=l18 lab=pl}
C {lab_pin.sym} 200 520 0 0 {name=l19 lab=pl}
C {lab_pin.sym} 240 520 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 520 0 0 {name=Mpr1 l=0.5u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 490 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 460 550 0 1 {name=l22 lab=bias1}
C {lab_pin.sym} 420 520 0 0 {name=l23 lab=pl}
C {lab_pin.sym} 460 520 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 520 0 0 {name=Mrep1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 490 0 1 {name=l25 lab=bias1}
C {lab_pin.sym} 680 550 0 1 {name=l26 lab=rep1}
C {lab_pin.sym} 640 520 0 0 {name=l27 lab=bias1}
C {lab_pin.sym} 680 520 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 880 520 0 0 {name=Rrep1 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 490 0 1 {name=l29 lab=rep1}
C {lab_pin.sym} 880 550 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=Mpr2 l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1120 550 0 1 {name=l32 lab=bias2}
C {lab_pin.sym} 1080 520 0 0 {name=l33 lab=pl}
C {lab_pin.sym} 1120 520 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=Mrep2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 490 0 1 {name=l35 lab=bias2}
C {lab_pin.sym} 1340 550 0 1 {name=l36 lab=rep2}
C {lab_pin.sym} 1300 520 0 0 {name=l37 lab=bias2}
C {lab_pin.sym} 1340 520 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 1540 520 0 0 {name=Rrep2 w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 490 0 1 {name=l39 lab=rep2}
C {lab_pin.sym} 1540 550 0 1 {name=l40 lab=vss}
T {stage 1, 26 tail units} -40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M1p l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l41 lab=cn}
C {lab_pin.sym} 20 810 0 1 {name=l42 lab=tail1}
C {lab_pin.sym} -20 780 0 0 {name=l43 lab=in_p}
C {lab_pin.sym} 20 780 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 780 0 0 {name=M1n l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 750 0 1 {name=l45 lab=cp}
C {lab_pin.sym} 240 810 0 1 {name=l46 lab=tail1}
C {lab_pin.sym} 200 780 0 0 {name=l47 lab=in_n}
C {lab_pin.sym} 240 780 0 1 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 440 780 0 0 {name=R1p w=3u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 750 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 440 810 0 1 {name=l50 lab=cp}
C {sg13g2_pr/rppd.sym} 660 780 0 0 {name=R1n w=3u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 750 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 660 810 0 1 {name=l52 lab=cn}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 780 0 0 {name=M1t l=0.5u w=16u ng=2 m=26 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 750 0 1 {name=l53 lab=tail1}
C {lab_pin.sym} 900 810 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 860 780 0 0 {name=l55 lab=vbtail}
C {lab_pin.sym} 900 780 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 780 0 0 {name=Ct1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 750 0 1 {name=l57 lab=tail1}
C {lab_pin.sym} 1100 810 0 1 {name=l58 lab=vss}
T {holds the tail through the lo crossings} 1160 820 0 0 0.15 0.15 {}
T {stage 2 coupling} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C2p model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l59 lab=cp}
C {lab_pin.sym} 0 1070 0 1 {name=l60 lab=in2_p}
C {sg13g2_pr/cap_cmim.sym} 220 1040 0 0 {name=C2n model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l61 lab=cn}
C {lab_pin.sym} 220 1070 0 1 {name=l62 lab=in2_n}
C {sg13g2_pr/rppd.sym} 440 1040 0 0 {name=R2bp w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1010 0 1 {name=l63 lab=bias2}
C {lab_pin.sym} 440 1070 0 1 {name=l64 lab=in2_p}
C {sg13g2_pr/rppd.sym} 660 1040 0 0 {name=R2bn w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1010 0 1 {name=l65 lab=bias2}
C {lab_pin.sym} 660 1070 0 1 {name=l66 lab=in2_n}
T {stage 2, 62 tail units, load set by the 20 to 80 % edge into the quad gates} -40 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M2p l=0.13u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l67 lab=out_n}
C {lab_pin.sym} 20 1330 0 1 {name=l68 lab=tail2}
C {lab_pin.sym} -20 1300 0 0 {name=l69 lab=in2_p}
C {lab_pin.sym} 20 1300 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1300 0 0 {name=M2n l=0.13u w=52u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1270 0 1 {name=l71 lab=out_p}
C {lab_pin.sym} 240 1330 0 1 {name=l72 lab=tail2}
C {lab_pin.sym} 200 1300 0 0 {name=l73 lab=in2_n}
C {lab_pin.sym} 240 1300 0 1 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 440 1300 0 0 {name=R2p w=6.6u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1270 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 440 1330 0 1 {name=l76 lab=out_p}
C {sg13g2_pr/rppd.sym} 660 1300 0 0 {name=R2n w=6.6u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1270 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 660 1330 0 1 {name=l78 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1300 0 0 {name=M2t l=0.5u w=16u ng=2 m=62 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1270 0 1 {name=l79 lab=tail2}
C {lab_pin.sym} 900 1330 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 860 1300 0 0 {name=l81 lab=vbtail}
C {lab_pin.sym} 900 1300 0 1 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 1300 0 0 {name=Ct2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 1 {name=l83 lab=tail2}
C {lab_pin.sym} 1100 1330 0 1 {name=l84 lab=vss}
T {quad gate coupling and bias to vlo_cm} -40 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=Cgp model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l85 lab=out_p}
C {lab_pin.sym} 0 1590 0 1 {name=l86 lab=gp}
T {3.7 pF against 0.25 pF of gates and wire} 60 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 220 1560 0 0 {name=Cgn model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l87 lab=out_n}
C {lab_pin.sym} 220 1590 0 1 {name=l88 lab=gn}
C {sg13g2_pr/rppd.sym} 440 1560 0 0 {name=Rgp w=0.5u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1530 0 1 {name=l89 lab=vlo_cm}
C {lab_pin.sym} 440 1590 0 1 {name=l90 lab=gp}
C {sg13g2_pr/rppd.sym} 660 1560 0 0 {name=Rgn w=0.5u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1530 0 1 {name=l91 lab=vlo_cm}
C {lab_pin.sym} 660 1590 0 1 {name=l92 lab=gn}
T {power-down: vlo_cm sits at ground, so the pair gates go to ground and stack on the tails} -40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=Mpdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=qMpdpd lab=vdd}
C {lab_pin.sym} 20 1850 0 1 {name=qMpdps lab=pdl}
C {lab_pin.sym} -20 1820 0 0 {name=qMpdpg lab=vlo_cm}
C {lab_pin.sym} 20 1820 0 1 {name=qMpdpb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1820 0 0 {name=Mpdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1790 0 1 {name=qMpdnd lab=pdl}
C {lab_pin.sym} 240 1850 0 1 {name=qMpdns lab=vss}
C {lab_pin.sym} 200 1820 0 0 {name=qMpdng lab=vlo_cm}
C {lab_pin.sym} 240 1820 0 1 {name=qMpdnb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1820 0 0 {name=Mpd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1790 0 1 {name=qMpd1d lab=bias1}
C {lab_pin.sym} 460 1850 0 1 {name=qMpd1s lab=vss}
C {lab_pin.sym} 420 1820 0 0 {name=qMpd1g lab=pdl}
C {lab_pin.sym} 460 1820 0 1 {name=qMpd1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1820 0 0 {name=Mpd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1790 0 1 {name=qMpd2d lab=bias2}
C {lab_pin.sym} 680 1850 0 1 {name=qMpd2s lab=vss}
C {lab_pin.sym} 640 1820 0 0 {name=qMpd2g lab=pdl}
C {lab_pin.sym} 680 1820 0 1 {name=qMpd2b lab=vss}
T {gate precharge: after a release the switches tie the quad gates to vlo_cm until prerc reaches the inverter's threshold} -40 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=Mprp l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=qMprpd lab=gp}
C {lab_pin.sym} 20 2110 0 1 {name=qMprps lab=vlo_cm}
C {lab_pin.sym} -20 2080 0 0 {name=qMprpg lab=preb}
C {lab_pin.sym} 20 2080 0 1 {name=qMprpb lab=vlo_cm}
T {well on vlo_cm, so a gate at vlo_cm keeps it off through the lo swing} 60 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2080 0 0 {name=Mprn l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2050 0 1 {name=qMprnd lab=gn}
C {lab_pin.sym} 240 2110 0 1 {name=qMprns lab=vlo_cm}
C {lab_pin.sym} 200 2080 0 0 {name=qMprng lab=preb}
C {lab_pin.sym} 240 2080 0 1 {name=qMprnb lab=vlo_cm}
C {sg13g2_pr/rppd.sym} 440 2080 0 0 {name=Rpre w=0.5u l=70u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 2050 0 1 {name=qRprea lab=vlo_cm}
C {lab_pin.sym} 440 2110 0 1 {name=qRpreb lab=prerc}
T {hold time, covers the stage 2 outputs falling as their tails start; rppd, because rhigh doubles it from ff_hot to ss_cold} 500 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 660 2080 0 0 {name=Cpre model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 660 2050 0 1 {name=qCprea lab=prerc}
C {lab_pin.sym} 660 2110 0 1 {name=qCpreb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2080 0 0 {name=Mpre l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2050 0 1 {name=qMpred lab=prerc}
C {lab_pin.sym} 900 2110 0 1 {name=qMpres lab=vss}
C {lab_pin.sym} 860 2080 0 0 {name=qMpreg lab=pdl}
C {lab_pin.sym} 900 2080 0 1 {name=qMpreb lab=vss}
T {two inverters on vlo_cm end the hold in about a nanosecond; the RC alone left the switches half on for 100 ns} -40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=Mh1p l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=qMh1pd lab=vlo_cm}
C {lab_pin.sym} 20 2370 0 1 {name=qMh1ps lab=pre}
C {lab_pin.sym} -20 2340 0 0 {name=qMh1pg lab=prerc}
C {lab_pin.sym} 20 2340 0 1 {name=qMh1pb lab=vlo_cm}
T {pMOS at 0.2 um: at 0.13 um on the vlo_cm well the mixing_cell bench found no operating point at tt} 60 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2340 0 0 {name=Mh1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2310 0 1 {name=qMh1nd lab=pre}
C {lab_pin.sym} 240 2370 0 1 {name=qMh1ns lab=vss}
C {lab_pin.sym} 200 2340 0 0 {name=qMh1ng lab=prerc}
C {lab_pin.sym} 240 2340 0 1 {name=qMh1nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2340 0 0 {name=Mh2p l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2310 0 1 {name=qMh2pd lab=vlo_cm}
C {lab_pin.sym} 460 2370 0 1 {name=qMh2ps lab=preb}
C {lab_pin.sym} 420 2340 0 0 {name=qMh2pg lab=pre}
C {lab_pin.sym} 460 2340 0 1 {name=qMh2pb lab=vlo_cm}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2340 0 0 {name=Mh2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2310 0 1 {name=qMh2nd lab=preb}
C {lab_pin.sym} 680 2370 0 1 {name=qMh2ns lab=vss}
C {lab_pin.sym} 640 2340 0 0 {name=qMh2ng lab=pre}
C {lab_pin.sym} 680 2340 0 1 {name=qMh2nb lab=vss}
