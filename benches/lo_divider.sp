lo_divider: lo8 start, lo8 delay and data switch margin against the lo at the quad gates


.param period=409.8p amp=0.6 edge=40p sample=3.2784n
.param trun=3.1n tstop=20.2n tdata=1.0n
.csparam vdd={vdd}
.csparam period={period}
.csparam sample={sample}
.csparam tstop={tstop}

* supplies and bias
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
iblo 0 vblo 200u
xmbias vblo vblo vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vcm vlo_cm 0 1.35

* lo from 50 ohm per side, zero-mean square so the coupling caps start settled
vlop srcp locm pwl(0 0 {edge/2} {amp} {period/2-edge/2} {amp} {period/2+edge/2} {-amp} {period-edge/2} {-amp} {period} 0) r=0
vlon srcn locm pwl(0 0 {edge/2} {-amp} {period/2-edge/2} {-amp} {period/2+edge/2} {amp} {period-edge/2} {amp} {period} 0) r=0
vlocm locm 0 0.6
rsp srcp lo_p 50
rsn srcn lo_n 50

xbuf lo_p lo_n gp gn cp cn vblo vlo_cm vdd vss lo_buffer
xqp qd gp qs vss sg13_lv_nmos w=63u l=0.13u ng=32 m=1
xqn qd gn qs vss sg13_lv_nmos w=63u l=0.13u ng=32 m=1
vqd qd 0 1.2
vqs qs 0 0.65
xwirep gp vss cparasitic c=100f
xwiren gn vss cparasitic c=100f

* run and data from the controller through kit buffers
vrun runsrc 0 pwl(0 0 {trun} 0 {trun+50p} {vdd} {tstop} {vdd} {tstop+50p} 0)
xrunbuf run runsrc vddd vss sg13g2_buf_1
vda dasrc 0 pulse(0 {vdd} {tdata} 50p 50p {sample-50p} {2*sample})
vdb dbsrc 0 pulse({vdd} 0 {tdata} 50p 50p {sample-50p} {2*sample})
xdabuf da dasrc vddd vss sg13g2_buf_4
xdbbuf db dbsrc vddd vss sg13g2_buf_4

xdut cp cn run lo8 vblo vddd vss lo_divider
xlo8wire lo8 vss cparasitic c=60f

* ten latches, each loaded by a weight-8 data switch pair and its wire
.subckt switch_load q qb vss
xsq swd q sws vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xsqb swd qb sws vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
vswd swd 0 0.65
vsws sws 0 0.3
xwq q vss cparasitic c=3f
xwqb qb vss cparasitic c=3f
.ends
xl0 da lo8 q0 qb0 vddd vss retiming_latch
xl1 db lo8 q1 qb1 vddd vss retiming_latch
xl2 da lo8 q2 qb2 vddd vss retiming_latch
xl3 db lo8 q3 qb3 vddd vss retiming_latch
xl4 da lo8 q4 qb4 vddd vss retiming_latch
xl5 db lo8 q5 qb5 vddd vss retiming_latch
xl6 da lo8 q6 qb6 vddd vss retiming_latch
xl7 db lo8 q7 qb7 vddd vss retiming_latch
xl8 da lo8 q8 qb8 vddd vss retiming_latch
xl9 db lo8 q9 qb9 vddd vss retiming_latch
xs0 q0 qb0 vss switch_load
xs1 q1 qb1 vss switch_load
xs2 q2 qb2 vss switch_load
xs3 q3 qb3 vss switch_load
xs4 q4 qb4 vss switch_load
xs5 q5 qb5 vss switch_load
xs6 q6 qb6 vss switch_load
xs7 q7 qb7 vss switch_load
xs8 q8 qb8 vss switch_load
xs9 q9 qb9 vss switch_load

* differential probes
edgp dgp 0 gp gn 1
edcp dcp 0 cp cn 1
edq0 dq0 0 q0 qb0 1
edq1 dq1 0 q1 qb1 1

.save v(dgp) v(dcp) v(xdut.ck2) v(dq0) v(dq1) v(lo8) v(run) v(q0) v(qb0) i(vddd)

.control
tran 2p 25n 0 2p
let half = vdd / 2
meas tran trun when v(run)=$&half rise=1
meas tran tlo8 when v(lo8)=$&half rise=1
let lo8_start_cycles = (tlo8 - trun) / period

* every q/qb crossing after the first lo8 edge
let margin = 1
let dmin = 1
let dmax = 0
let dsum = 0
let count = 0
let tlast = tlo8
foreach probe dq0 dq1
  let k = 1
  while k <= 4
    meas tran tq when v($probe)=0 cross=$&k from=$&tlo8
    if tq > tlast
      let tback = tq - period / 2
      meas tran tprev when v(dgp)=0 cross=1 from=$&tback
      meas tran tnext when v(dgp)=0 cross=1 from=$&tq
      let before = tq - tprev
      let after = tnext - tq
      if before < margin
        let margin = before
      end
      if after < margin
        let margin = after
      end
      let tl8from = tq - sample / 2
      meas tran tl8 when v(lo8)=$&half fall=1 from=$&tl8from
      let tck2from = tl8 - 2 * period
      meas tran tck2 when v(xdut.ck2)=$&half rise=1 from=$&tck2from
      let tcpfrom = tck2 - period
      meas tran tcp when v(dcp)=0 fall=1 from=$&tcpfrom
      meas tran tgp when v(dgp)=0 fall=1 from=$&tcp
      let delay = tq - tgp
      let dsum = dsum + delay
      let count = count + 1
      if delay < dmin
        let dmin = delay
      end
      if delay > dmax
        let dmax = delay
      end
    end
    let tlast = tq
    let k = k + 1
  end
  let tlast = tlo8
end
let switch_margin_ps = margin * 1e12
let lo8_delay_ps = dsum / count * 1e12
let lo8_delay_min_ps = dmin * 1e12
let lo8_delay_max_ps = dmax * 1e12
let switch_crossings = count

* supply of the divider and the ten latches over three samples
let tfrom = tlo8 + sample
let tto = tlo8 + 4 * sample
meas tran iavg avg i(vddd) from=$&tfrom to=$&tto
let idd_ma = -iavg * 1e3

* lo8 pulses: full width, one per sample, none before run and none left after the stop
let lo8_ok = 1
let lo8_pulses = 0
let wmin = sample
let wmax = 0
let tprevrise = 0
let tlastfall = tlo8
let k = 1
while k <= 12
  let trise = -1
  let tfall = -1
  meas tran trise when v(lo8)=$&half rise=$&k
  meas tran tfall when v(lo8)=$&half fall=$&k
  if trise > 0
    let lo8_pulses = lo8_pulses + 1
    if tfall < trise
      let lo8_ok = 0
      let wmin = 0
    else
      let width = tfall - trise
      if width < wmin
        let wmin = width
      end
      if width > wmax
        let wmax = width
      end
      let tlastfall = tfall
    end
    if trise < trun
      let lo8_ok = 0
    end
    if k > 1
      let step = trise - tprevrise
      if abs(step - sample) > 30p
        let lo8_ok = 0
      end
    end
    let tprevrise = trise
  end
  let k = k + 1
end
if lo8_pulses < 3
  let lo8_ok = 0
end
if abs(wmin - sample / 2) > 0.1 * sample
  let lo8_ok = 0
end
if abs(wmax - sample / 2) > 0.1 * sample
  let lo8_ok = 0
end
let tswing = tlo8 + sample / 4
meas tran lo8max max v(lo8) from=$&tlo8 to=$&tstop
meas tran lo8min min v(lo8) from=$&tswing to=$&tstop
if lo8max < 0.9 * vdd
  let lo8_ok = 0
end
if lo8min > 0.1 * vdd
  let lo8_ok = 0
end
let tquiet = tlastfall + 0.2n
meas tran lo8tail max v(lo8) from=$&tquiet to=25n
if lo8tail > 0.1 * vdd
  let lo8_ok = 0
end
let lo8_stop_cycles = (tlastfall - tstop) / period
let lo8_width_min_ps = wmin * 1e12
let lo8_width_max_ps = wmax * 1e12

echo "lo8_ok = $&lo8_ok"
echo "lo8_pulses = $&lo8_pulses"
echo "lo8_width_min_ps = $&lo8_width_min_ps"
echo "lo8_width_max_ps = $&lo8_width_max_ps"
echo "lo8_stop_cycles = $&lo8_stop_cycles"
echo "lo8_delay_ps = $&lo8_delay_ps"
echo "lo8_delay_min_ps = $&lo8_delay_min_ps"
echo "lo8_delay_max_ps = $&lo8_delay_max_ps"
echo "switch_margin_ps = $&switch_margin_ps"
echo "switch_crossings = $&switch_crossings"
echo "lo8_start_cycles = $&lo8_start_cycles"
echo "idd_ma = $&idd_ma"
.endc
.end
