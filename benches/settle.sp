Zaro settling of 1 V steps into the sampling capacitor
.include ../spice/zaro_opamp.spice
.include ../spice/zaro_buffer.spice
.include sampler.spice

vsupply vdd 0 {vdd}
vin source 0 pwl(0 0.35 1u 0.35 1.001u 1.35 2u 1.35 2.001u 0.35 3u 0.35)
rsource source in 50
xdut vdd 0 in out zaro_buffer
xsample vdd 0 out top phi phib adc_sampler
vphi phi 0 {vdd}
vphib phib 0 0

.save v(source) v(out) v(xdut.xopamp.ba) v(xdut.xopamp.bb)

* steps of 2 ns at most: against 0.2 ns the settling times at tt (extracted core) moved
* by 0.08 ns, and the run took a fifth of the time
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 3u 0 2n
let vin = v(source)
let vout = v(out)
let ba = v(xdut.xopamp.ba)
let bb = v(xdut.xopamp.bb)
wrdata settle.dat vin vout ba bb
.endc
.end
