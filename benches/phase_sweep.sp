voutmixdac phase_sweep: the full-scale tone with lo_divider clocked phase eighths of an LO period late

.include $ROOT/tests/cases/tone_codes.sp
.param trst={2*tsample} pd_start=0 tpd=1u trelease=2u tstep=15p
.param phase=0
.include $ROOT/spice/burst_controller.spice
.include $ROOT/build/spice/voutmixdac_swept.spice
.include $ROOT/benches/frame_sources.sp
.param lo_late={25e-12+phase*tlo/8}

* LO path of the divider
* A second lo_buffer, on a master_bias of its own, drives lo_divider from a copy of the LO that starts later.
* Each lo_buffer then carries the loads of the product, and the delay is exact.
blop_late lo_p_late_src 0 v=-0.6+1.2*lo_ramp(time-{lo_late})
blon_late lo_n_late_src 0 v=0.6-1.2*lo_ramp(time-{lo_late})
rlop_late lo_p_late_src lo_p_late 50
rlon_late lo_n_late_src lo_n_late 50
vvlate vdd_late 0 {vdd}
vvddo_late vddo_late 0 {vddo}
iiref_late vref iref_late 100u
xbias_late iref_late 0 vbsrc_late vbbleed_late vblo_late vbtail_late vlo_cm_late vcas_late vdd_late vddo_late 0
+ master_bias
xlobuf_late lo_p_late lo_n_late gp_late gn_late ckp ckn vbtail_late vlo_cm_late vdd_late 0 lo_buffer

* quad gates of the array on the second buffer
* 176.4 um per phase in 1.4 um fingers, at the mean drain and common-source levels of the tone (the data and
* bleed halves average 0.73 V), and the 100 fF of comb and wire that gp and gn carry in the product
xquad_p quad_drain gp_late quad_source 0 sg13_lv_nmos w=176.4u l=0.13u ng=126 m=1
xquad_n quad_drain gn_late quad_source 0 sg13_lv_nmos w=176.4u l=0.13u ng=126 m=1
vquad_drain quad_drain 0 1.15
vquad_source quad_source 0 0.73
xcomb_p gp_late 0 cparasitic c=100f
xcomb_n gn_late 0 cparasitic c=100f

* the IP and its external loads
xdut vdd vddo 0 clk code5 code4 code3 code2 code1 code0 rst_n pd lo_p lo_n iref outp outn ckp ckn voutmixdac_swept
rloadp vddo outp 25
rloadn vddo outn 25

.include $ROOT/benches/tone_body.sp
