voutmixdac tone_reference: the full-scale tone with the first cut's 18-sample lead-in and 5 ps step

.include $ROOT/tests/cases/tone_reference_codes.sp
.param trst={2*tsample} pd_start=0 tpd=1u trelease=2u tstep=5p
.include $ROOT/spice/burst_controller.spice
.include $ROOT/benches/frame.sp
.include $ROOT/benches/tone_body.sp
