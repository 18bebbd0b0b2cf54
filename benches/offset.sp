Zaro systematic offset against common mode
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

* 25 mV steps over the specified range
.dc vin 0.15 {vdd-0.15} 0.025

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vin = v(in)
let vout = v(out)
let nxd = v(xdut.xopamp.nx1) - v(xdut.xopamp.xcore.nx2)
let pxd = v(xdut.xopamp.xcore.px1) - v(xdut.xopamp.xcore.px2)
wrdata offset.dat vin vout nxd pxd
.endc
.end
