Zaro noise at mid-rail
.include ../spice/zaro_opamp.spice
.include ../spice/zaro_buffer.spice
.include sampler.spice

* Small-signal noise of the continuous-time buffer at VDD/2. The devices make no noise
* in transient and there is no periodic noise analysis, so the figures are estimates.

vsupply vdd 0 {vdd}
vin source 0 dc {vdd/2} ac 1
* source resistor kept noiseless so that the figures are the buffer's own
rsource source in 1k noisy=0
xdut vdd 0 in out zaro_buffer
xsample vdd 0 out top phi phib adc_sampler
vphi phi 0 {vdd}
vphib phib 0 0

* KLU has no noise analysis
.option sparse

.control
set num_threads=1

* output noise from 1 Hz to 10 MHz
noise v(out) vin dec 20 1 10meg
setplot noise2
let out_10m_uv = 1e6 * onoise_total
print out_10m_uv

* input-referred density, one point each
noise v(out) vin lin 1 1k 1k
let in_1k_nv = 1e9 * inoise_spectrum
print in_1k_nv
noise v(out) vin lin 1 100k 100k
let in_100k_nv = 1e9 * inoise_spectrum
print in_100k_nv
.endc
.end
