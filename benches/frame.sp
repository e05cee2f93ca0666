* The whole IP in its test frame: supplies, reference, clock, LO, control pins and loads.
* The including deck also includes one of the two burst_controller netlists.

.include $ROOT/spice/voutmixdac.spice
.include $ROOT/benches/frame_sources.sp

* the IP and its external loads
xdut vdd vddo 0 clk code5 code4 code3 code2 code1 code0 rst_n pd lo_p lo_n iref outp outn voutmixdac
rloadp vddo outp 25
rloadn vddo outn 25
