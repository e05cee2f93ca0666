clock_gate pass and hold with a running clock

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* clock and pd drivers on their own supply
vdrv drvsupply 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 0 100p 100p 1.54n 3.279n)
xclkbuf clk clkin drvsupply vss sg13g2_buf_1
vpd pdin 0 pulse(0 {vdd} 33.3n 100p 100p 1 2)
xpdbuf pd pdin drvsupply vss sg13g2_buf_1

xdut clk pd clk_g vdd vss clock_gate

* controller clock tree input on the driver supply
xload clk_load clk_g drvsupply vss sg13g2_buf_4

.control
tran 20p 100n

meas tran run_high_v max v(clk_g) from=10n to=33n
meas tran run_low_v min v(clk_g) from=10n to=33n
meas tran pd_high_v max v(clk_g) from=40n to=100n
meas tran ipd_avg avg i(vdd) from=40n to=99.022n
meas tran irun_avg avg i(vdd) from=3.4n to=29.632n

let ipd_ua = abs(ipd_avg) * 1e6
let irun_ua = abs(irun_avg) * 1e6
echo "ipd_ua = $&ipd_ua"
echo "irun_ua = $&irun_ua"
.endc
.end
