* voutmixdac: the whole IP, with the estimated wire loads between its blocks

.include mixing_array.spice

.subckt voutmixdac vdd vddo vss clk code5 code4 code3 code2 code1 code0 rst_n pd lo_p lo_n iref outp outn

* bias and clock gate
xbias iref pd vbsrc vbbleed vblo vbtail vlo_cm vcas vdd vddo vss master_bias
xclkgate clk pd clk_g vdd vss clock_gate

* burst controller
* The deck includes the controller it simulates: the RTL through d_cosim (spice/burst_controller.spice) or the
* routed netlist at transistor level (build/flow/burst_controller.spice). Each output reaches its latch through
* a kit buffer.
xctl clk_g rst_n pd code5 code4 code3 code2 code1 code0 rth6 rth5 rth4 rth3 rth2 rth1 rth0 rbin2 rbin1 rbin0 rrun
+ vdd vss burst_controller
xbth0 th0 rth0 vdd vss sg13g2_buf_2
xbth1 th1 rth1 vdd vss sg13g2_buf_2
xbth2 th2 rth2 vdd vss sg13g2_buf_2
xbth3 th3 rth3 vdd vss sg13g2_buf_2
xbth4 th4 rth4 vdd vss sg13g2_buf_2
xbth5 th5 rth5 vdd vss sg13g2_buf_2
xbth6 th6 rth6 vdd vss sg13g2_buf_2
xbbin2 bin2 rbin2 vdd vss sg13g2_buf_2
xbbin1 bin1 rbin1 vdd vss sg13g2_buf_2
xbbin0 bin0 rbin0 vdd vss sg13g2_buf_2
xbrun run rrun vdd vss sg13g2_buf_2

* LO path
xlobuf lo_p lo_n gp gn cp cn vbtail vlo_cm vdd vss lo_buffer
xdiv cp cn run ck2p ck2n lo8 vblo vdd vss lo_divider

* retiming latches, one per cell, preset to code 32 while pd is high (cells 0 to 3 set, 4 to 9 clear)
xlat0 th0 lo8 pd vss lq0 lqb0 vdd vss retiming_latch
xlat1 th1 lo8 pd vss lq1 lqb1 vdd vss retiming_latch
xlat2 th2 lo8 pd vss lq2 lqb2 vdd vss retiming_latch
xlat3 th3 lo8 pd vss lq3 lqb3 vdd vss retiming_latch
xlat4 th4 lo8 vss pd lq4 lqb4 vdd vss retiming_latch
xlat5 th5 lo8 vss pd lq5 lqb5 vdd vss retiming_latch
xlat6 th6 lo8 vss pd lq6 lqb6 vdd vss retiming_latch
xlat7 bin2 lo8 vss pd lq7 lqb7 vdd vss retiming_latch
xlat8 bin1 lo8 vss pd lq8 lqb8 vdd vss retiming_latch
xlat9 bin0 lo8 vss pd lq9 lqb9 vdd vss retiming_latch

* retimers on ck2, one per cell, into the data switch pairs
xrt0 lq0 lqb0 ck2p ck2n sp0 sn0 vdd vss retimer
xrt1 lq1 lqb1 ck2p ck2n sp1 sn1 vdd vss retimer
xrt2 lq2 lqb2 ck2p ck2n sp2 sn2 vdd vss retimer
xrt3 lq3 lqb3 ck2p ck2n sp3 sn3 vdd vss retimer
xrt4 lq4 lqb4 ck2p ck2n sp4 sn4 vdd vss retimer
xrt5 lq5 lqb5 ck2p ck2n sp5 sn5 vdd vss retimer
xrt6 lq6 lqb6 ck2p ck2n sp6 sn6 vdd vss retimer
xrt7 lq7 lqb7 ck2p ck2n sp7 sn7 vdd vss retimer
xrt8 lq8 lqb8 ck2p ck2n sp8 sn8 vdd vss retimer
xrt9 lq9 lqb9 ck2p ck2n sp9 sn9 vdd vss retimer

* the drawn core
xarr sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 sp6 sn6 sp7 sn7 sp8 sn8 sp9 sn9
+ gp gn vbsrc vbbleed vcas outp outn vss mixing_array

* estimated wire loads of the undrawn wiring
* The array's extraction holds its LO and output combs (lop 55.9 fF, lon 52.6 fF, outp 122.3 fF, outn 116.9 fF),
* so the leads from lo_buffer and to the pins keep the rest of the 100 fF and 150 fF budgets, equal on both sides.
xwire_gp gp vss cparasitic c=44f
xwire_gn gn vss cparasitic c=44f
xwire_lo8 lo8 vss cparasitic c=60f
xwire_ck2p ck2p vss cparasitic c=60f
xwire_ck2n ck2n vss cparasitic c=60f
xwire_outp outp vss cparasitic c=28f
xwire_outn outn vss cparasitic c=28f
.ends voutmixdac
