Zaro core alone in unity gain, offset at mid-rail from the schematic bias generator
.include ../build/netlist/zaro_bias.spice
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

.control
set num_threads=1
op
let vos_mv = 1000 * (v(out) - v(in))
print vos_mv
.endc
.end
