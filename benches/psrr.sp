Zaro supply rejection at mid-rail
.include ../spice/zaro_opamp.spice
.include ../spice/zaro_buffer.spice
.include sampler.spice

* The ripple goes on the buffer's own supply pins only. The source, the sampler and the
* switch drive stay on the quiet rails, so the figures are the buffer's.
vpos vdd 0 dc {vdd} ac 1
vneg vss 0 dc 0 ac 0
vquiet vdd_quiet 0 {vdd}
vin source 0 {vdd/2}
rsource source in 1k
xdut vdd vss in out zaro_buffer
xsample vdd_quiet 0 out top phi phib adc_sampler
vphi phi 0 {vdd}
vphib phib 0 0

.control
set num_threads=1

* positive supply
ac dec 20 100 1meg
let rejection = -db(v(out))
meas ac psrr_pos_1k_db find rejection at=1k
meas ac psrr_pos_100k_db find rejection at=100k

* negative supply
alter vpos acmag = 0
alter vneg acmag = 1
ac dec 20 100 1meg
let rejection = -db(v(out))
meas ac psrr_neg_1k_db find rejection at=1k
meas ac psrr_neg_100k_db find rejection at=100k
.endc
.end
