* The test frame without the IP: supplies, reference, clock, LO and control pins.
* The including deck sets trst (rst_n release), pd_start (1 starts in power-down), tpd (pd rise) and trelease
* (pd release, after tpd).

* The whole circuit runs at the default reltol, which holds a -54 dBc line, with KLU for speed. A 1 Tohm
* shunt on every node (1 pA per volt) lets gmin stepping find the operating point at every corner; without it
* the cross-coupled level shifters of master_bias leave the matrix singular.
.option reltol=1e-3 klu rshunt=1e12

* supplies; the reference and the bench's drivers have supplies of their own, so that neither rail counts them
vvdd vdd 0 {vdd}
vvddo vddo 0 {vddo}
vvref vref 0 {vddo}
iiref vref iref 100u
vvdrv vdrv 0 {vdd}

* sample clock and LO, phase-locked: lo_p rises 25 ps after every clk rise, 0.3 V per side at the pins
.param tlo={tsample/8}
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {tsample/2-50p} {tsample})
xbclk clk clk_src vdrv 0 sg13g2_buf_4
* The LO trapezoid (40 ps edges) is written as a function of time. A pulse source would set a breakpoint at
* each of its four corners in every LO period, and ngspice cuts the steps after each breakpoint.
.func lo_ramp(x) {min(1, max(0, min((x-tlo*floor(x/tlo))/40p, (tlo/2+40p-(x-tlo*floor(x/tlo)))/40p)))}
blop lo_p_src 0 v=-0.6+1.2*lo_ramp(time-25p)
blon lo_n_src 0 v=0.6-1.2*lo_ramp(time-25p)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* control pins through kit buffers
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
vpd pd_src 0 pwl(0 {pd_start*vdd} {tpd} {pd_start*vdd} {tpd+50p} {vdd} {trelease} {vdd} {trelease+50p} 0)
xbrst rst_n rst_src vdrv 0 sg13g2_buf_1
xbpd pd pd_src vdrv 0 sg13g2_buf_1
xbc5 code5 code_src5 vdrv 0 sg13g2_buf_1
xbc4 code4 code_src4 vdrv 0 sg13g2_buf_1
xbc3 code3 code_src3 vdrv 0 sg13g2_buf_1
xbc2 code2 code_src2 vdrv 0 sg13g2_buf_1
xbc1 code1 code_src1 vdrv 0 sg13g2_buf_1
xbc0 code0 code_src0 vdrv 0 sg13g2_buf_1
