voutmixdac power_down: both rails with pd high, clk and the LO running at the pins

.include $ROOT/tests/cases/short_tone_codes.sp
.param trst=0.1n pd_start=1 tpd=1u trelease=2u
.include $ROOT/build/flow/burst_controller.spice
.include $ROOT/benches/frame.sp

.save i(vvdd) i(vvddo)

.control
* The bridges of the cosimulated controller would cut trtol to 1, and with it every analog step.
set xtrtol=7
* Should gmin stepping fail all the same, the transient fallback ramps in 50 ps steps over 20 ns.
optran 1 1 1 50p 20n 0
tran 10p 30n 0 10p
* magnitudes, so that a current flowing from one rail into the other cannot cancel
meas tran idd avg i(vvdd) from=10n to=30n
meas tran iddo avg i(vvddo) from=10n to=30n
let ipd_ua = (abs(idd) + abs(iddo)) * 1e6
print ipd_ua
rusage time
.endc
