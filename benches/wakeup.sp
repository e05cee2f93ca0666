voutmixdac wakeup: a burst's end, power-down and the short tone from the release (run by measure/wakeup.py)

* The command sets release_run and includes the code record of each run: the release run enters power-down
* from run with a full-scale code at the switches and releases it 6.6 ns later; the steady run gives the
* settled level of the same short tone.
.param trst={2*tsample} pd_start=0 tstep=15p
.param tpd={release_run > 0.5 ? 16.4n : 1u}
.param trelease={release_run > 0.5 ? 23n : 2u}
.param tstop={release_run > 0.5 ? 115n : trecord_stop+0.2n}
.include $ROOT/spice/burst_controller.spice
.include $ROOT/benches/frame.sp

.save v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(pd) v(xdut.clk_g) v(xdut.lo8)
.save v(xdut.th0) v(xdut.th1) v(xdut.th2) v(xdut.th3) v(xdut.th4) v(xdut.th5) v(xdut.th6)
.save v(xdut.bin2) v(xdut.bin1) v(xdut.bin0)
.save v(xdut.xarr.xc0.xp) v(xdut.xarr.xc0.xn) v(xdut.xarr.xc1.xp) v(xdut.xarr.xc1.xn)
.save v(xdut.xarr.xc2.xp) v(xdut.xarr.xc2.xn) v(xdut.xarr.xc3.xp) v(xdut.xarr.xc3.xn)
.save v(xdut.xarr.xc4.xp) v(xdut.xarr.xc4.xn) v(xdut.xarr.xc5.xp) v(xdut.xarr.xc5.xn)
.save v(xdut.xarr.xc6.xp) v(xdut.xarr.xc6.xn) v(xdut.xarr.xc7.xp) v(xdut.xarr.xc7.xn)
.save v(xdut.xarr.xc8.xp) v(xdut.xarr.xc8.xn) v(xdut.xarr.xc9.xp) v(xdut.xarr.xc9.xn)
.csparam tstop={tstop}
.csparam tstep={tstep}

.control
* The bridges of the cosimulated controller would cut trtol to 1, and with it every analog step.
set xtrtol=7
* Should gmin stepping fail all the same, the transient fallback ramps in 50 ps steps over 20 ns.
optran 1 1 1 50p 20n 0
tran $&tstep $&tstop 0 $&tstep
let outd = v(outp) - v(outn)
let lod = v(xdut.gp) - v(xdut.gn)
let pd = v(pd)
let clk_g = v(xdut.clk_g)
let lo8 = v(xdut.lo8)
let th0 = v(xdut.th0)
let th1 = v(xdut.th1)
let th2 = v(xdut.th2)
let th3 = v(xdut.th3)
let th4 = v(xdut.th4)
let th5 = v(xdut.th5)
let th6 = v(xdut.th6)
let bin2 = v(xdut.bin2)
let bin1 = v(xdut.bin1)
let bin0 = v(xdut.bin0)
let qd0 = v(xdut.xarr.xc0.xp)
let qd1 = v(xdut.xarr.xc0.xn)
let qd2 = v(xdut.xarr.xc1.xp)
let qd3 = v(xdut.xarr.xc1.xn)
let qd4 = v(xdut.xarr.xc2.xp)
let qd5 = v(xdut.xarr.xc2.xn)
let qd6 = v(xdut.xarr.xc3.xp)
let qd7 = v(xdut.xarr.xc3.xn)
let qd8 = v(xdut.xarr.xc4.xp)
let qd9 = v(xdut.xarr.xc4.xn)
let qd10 = v(xdut.xarr.xc5.xp)
let qd11 = v(xdut.xarr.xc5.xn)
let qd12 = v(xdut.xarr.xc6.xp)
let qd13 = v(xdut.xarr.xc6.xn)
let qd14 = v(xdut.xarr.xc7.xp)
let qd15 = v(xdut.xarr.xc7.xn)
let qd16 = v(xdut.xarr.xc8.xp)
let qd17 = v(xdut.xarr.xc8.xn)
let qd18 = v(xdut.xarr.xc9.xp)
let qd19 = v(xdut.xarr.xc9.xn)
set wr_singlescale
set wr_vecnames
wrdata wake.txt outd lod pd clk_g lo8 th0 th1 th2 th3 th4 th5 th6 bin2 bin1 bin0 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 qd16 qd17 qd18 qd19
rusage time
.endc
