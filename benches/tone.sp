voutmixdac tone: full-scale tone at fLO + 47.66 MHz

.include $ROOT/tests/cases/tone_codes.sp
.param trst={2*tsample} pd_start=0 tpd=1u trelease=2u tstep=15p
.include $ROOT/spice/burst_controller.spice
.include $ROOT/benches/frame.sp
.include $ROOT/benches/tone_body.sp
