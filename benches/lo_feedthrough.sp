voutmixdac lo_feedthrough: LO line of the short tone, one mismatch sample

.include $ROOT/tests/cases/short_tone_codes.sp
.param trst={2*tsample} pd_start=0 tpd=1u trelease=2u tstep=15p
.include $ROOT/spice/burst_controller.spice
.include $ROOT/benches/frame.sp

.save v(outp) v(outn) v(xdut.gp) v(xdut.gn)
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
set wr_singlescale
set wr_vecnames
wrdata feedthrough.txt outd lod
rusage time
.endc
