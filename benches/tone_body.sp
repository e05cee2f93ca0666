* The tone run after its frame, shared by tone.sp, high_tone.sp, tone_reference.sp and phase_sweep.sp, which set
* its code record, lead-in and step.

.save v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.lo8) v(xdut.sp0) v(xdut.sn0) v(xdut.sp9) v(xdut.sn9)
.save v(xdut.xarr.xc0.xp) v(xdut.xarr.xc0.xn) v(xdut.xarr.xc1.xp) v(xdut.xarr.xc1.xn)
.save v(xdut.xarr.xc2.xp) v(xdut.xarr.xc2.xn) v(xdut.xarr.xc3.xp) v(xdut.xarr.xc3.xn)
.save v(xdut.xarr.xc4.xp) v(xdut.xarr.xc4.xn) v(xdut.xarr.xc5.xp) v(xdut.xarr.xc5.xn)
.save v(xdut.xarr.xc6.xp) v(xdut.xarr.xc6.xn) v(xdut.xarr.xc7.xp) v(xdut.xarr.xc7.xn)
.save v(xdut.xarr.xc8.xp) v(xdut.xarr.xc8.xn) v(xdut.xarr.xc9.xp) v(xdut.xarr.xc9.xn)
.save i(vvdd) i(vvddo)

.param tstop={trecord_stop+0.2n}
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
let lo8 = v(xdut.lo8)
let sw0 = v(xdut.sp0) - v(xdut.sn0)
let sw9 = v(xdut.sp9) - v(xdut.sn9)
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
let idd = i(vvdd)
let iddo = i(vvddo)
set wr_singlescale
set wr_vecnames
wrdata tone.txt outd lod lo8 sw0 sw9 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 qd16 qd17 qd18 qd19 idd iddo
rusage time
.endc
