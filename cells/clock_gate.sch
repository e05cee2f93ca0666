v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 40 0 0 {name=p2 lab=pd}
C {opin.sym} -300 80 0 0 {name=p3 lab=clk_g}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
T {pd inverter, minimum size} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 240 30 0 1 {name=l6 lab=pdb}
C {lab_pin.sym} 200 0 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vdd}
T {nand, small clk gates} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=clkb}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=stack}
C {lab_pin.sym} -20 260 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 260 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l13 lab=stack}
C {lab_pin.sym} 240 290 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 200 260 0 0 {name=l15 lab=pdb}
C {lab_pin.sym} 240 260 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 260 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 460 290 0 1 {name=l18 lab=clkb}
C {lab_pin.sym} 420 260 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 460 260 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 260 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 680 290 0 1 {name=l22 lab=clkb}
C {lab_pin.sym} 640 260 0 0 {name=l23 lab=pdb}
C {lab_pin.sym} 680 260 0 1 {name=l24 lab=vdd}
T {output inverter, drives a buf_4 input} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l25 lab=clk_g}
C {lab_pin.sym} 20 550 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l27 lab=clkb}
C {lab_pin.sym} 20 520 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 520 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 490 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 240 550 0 1 {name=l30 lab=clk_g}
C {lab_pin.sym} 200 520 0 0 {name=l31 lab=clkb}
C {lab_pin.sym} 240 520 0 1 {name=l32 lab=vdd}
