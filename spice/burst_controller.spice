* burst_controller: the RTL in Icarus through d_cosim
* build/flow/burst_controller.spice, the routed netlist at transistor level, defines the same subcircuit with
* the same ports. The outputs drive through bridges with real edges, and vdd and vss stay unconnected here.

.subckt burst_controller clk rst_n pd code5 code4 code3 code2 code1 code0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin2 bin1 bin0 run_enable vdd vss
actlin [clk rst_n pd code5 code4 code3 code2 code1 code0]
+ [dclk drst_n dpd dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] ctl_in
* One threshold: between two, the bridge passes an unknown state, and Icarus takes 0 to x and x to 1 as two
* rising edges, which counted some clock edges twice.
.model ctl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
actl [dclk drst_n dpd dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [dth6 dth5 dth4 dth3 dth2 dth1 dth0 dbin2 dbin1 dbin0 drun] controller
* The outputs change after sg13g2_dfrbp_1's clk-to-Q with a buffer's load and a 0.1 ns clock edge, from the
* kit's Liberty corners, picked by the supply that each corner shares with them: 0.34 ns slow (1.08 V),
* 0.23 ns typical (1.20 V), 0.16 ns fast (1.32 V).
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/burst_controller.vvp"]
+ delay={vdd < 1.14 ? 0.34n : vdd > 1.26 ? 0.16n : 0.23n}
actlout [dth6 dth5 dth4 dth3 dth2 dth1 dth0 dbin2 dbin1 dbin0 drun]
+ [therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin2 bin1 bin0 run_enable] ctl_out
.model ctl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p
.ends burst_controller
