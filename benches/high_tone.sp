voutmixdac high_tone: full-scale tone at fLO + 85.78 MHz (0.28 fs)

.include $ROOT/tests/cases/high_tone_codes.sp
.param trst={2*tsample} pd_start=0 tpd=1u trelease=2u tstep=15p
.include $ROOT/spice/burst_controller.spice
.include $ROOT/benches/frame.sp
.include $ROOT/benches/tone_body.sp
