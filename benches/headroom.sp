Zaro saturation margins of the summing cascodes and the output pair
.include ../spice/zaro_opamp.spice
.include ../spice/zaro_buffer.spice
.include sampler.spice

vsupply vdd 0 {vdd}
vin source 0 {vdd/2}
rsource source in 1k
xdut vdd 0 in out zaro_buffer
xsample vdd 0 out top phi phib adc_sampler
vphi phi 0 {vdd}
vphib phib 0 0

* Each watched device has a copy here whose terminals are set, by the control block,
* to the node voltages that the buffer gives its original. The copy's own operating
* point then gives the saturation voltage, which works on an extracted core too, where
* the original devices are renumbered. Sizes follow zaro_summing and zaro_output, and
* the mirror gates pg and ng are pins of zaro_summing so that they keep their names there.
xsum3 d3 g3 s3 vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=6
vsum3_d d3 0 0
vsum3_g g3 0 0
vsum3_s s3 0 0
xsum4 d4 g4 s4 vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=2
vsum4_d d4 0 0
vsum4_g g4 0 0
vsum4_s s4 0 0
xsum7 d7 g7 s7 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2
vsum7_d d7 0 0
vsum7_g g7 0 0
vsum7_s s7 0 0
xsum8 d8 g8 s8 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2
vsum8_d d8 0 0
vsum8_g g8 0 0
vsum8_s s8 0 0
xout1 do1 go1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=560 L=1 nf=28
vout1_d do1 0 0
vout1_g go1 0 0
xout2 do2 go2 0 0 sky130_fd_pr__nfet_01v8_lvt W=60 L=0.25 nf=12
vout2_d do2 0 0
vout2_g go2 0 0

.control
set num_threads=1
op
let low = 0.15
let middle = v(vdd) / 2
let high = v(vdd) - 0.15
set levels = ( $&low $&middle $&high )

foreach level $levels
  alter vin dc = $level
  op

  * copy the terminal voltages
  let px1 = v(xdut.xopamp.xcore.px1)
  let px2 = v(xdut.xopamp.xcore.px2)
  let pg = v(xdut.xopamp.xcore.pg)
  let ng = v(xdut.xopamp.xcore.ng)
  let nx1 = v(xdut.xopamp.nx1)
  let nx2 = v(xdut.xopamp.xcore.nx2)
  let op = v(xdut.xopamp.xcore.op)
  let on = v(xdut.xopamp.xcore.on)
  let pcs = v(xdut.xopamp.xcore.pcasc_sum)
  let bb = v(xdut.xopamp.bb)
  let ba = v(xdut.xopamp.ba)
  let ncasc = v(xdut.xopamp.ncasc)
  let vout = v(out)
  alter vsum3_d dc = $&pg
  alter vsum3_g dc = $&pcs
  alter vsum3_s dc = $&px1
  alter vsum4_d dc = $&op
  alter vsum4_g dc = $&bb
  alter vsum4_s dc = $&px2
  alter vsum7_d dc = $&ng
  alter vsum7_g dc = $&ncasc
  alter vsum7_s dc = $&nx1
  alter vsum8_d dc = $&on
  alter vsum8_g dc = $&ba
  alter vsum8_s dc = $&nx2
  alter vout1_d dc = $&vout
  alter vout1_g dc = $&op
  alter vout2_d dc = $&vout
  alter vout2_g dc = $&on
  op

  * drain-source voltage less the saturation voltage, in mV
  let m3 = 1000 * ((v(s3) - v(d3)) - abs(@m.xsum3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m4 = 1000 * ((v(s4) - v(d4)) - abs(@m.xsum4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m7 = 1000 * ((v(d7) - v(s7)) - @m.xsum7.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m8 = 1000 * ((v(d8) - v(s8)) - @m.xsum8.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let o1 = 1000 * ((v(vdd) - v(do1)) - abs(@m.xout1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let o2 = 1000 * (v(do2) - @m.xout2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "level_v = $level"
  echo "cascode_p1_margin_mv = $&m3"
  echo "cascode_p2_margin_mv = $&m4"
  echo "cascode_n1_margin_mv = $&m7"
  echo "cascode_n2_margin_mv = $&m8"
  echo "output_p_margin_mv = $&o1"
  echo "output_n_margin_mv = $&o2"
  let worst = m3
  if m4 < worst
    let worst = m4
  end
  if m7 < worst
    let worst = m7
  end
  if m8 < worst
    let worst = m8
  end
  if o1 < worst
    let worst = o1
  end
  if o2 < worst
    let worst = o2
  end
  echo "sat_margin_mv = $&worst"
end
.endc
.end
