Zaro main function, power-up and eight samples across the input range
.include ../spice/zaro_opamp.spice
.include ../spice/zaro_buffer.spice
.include sampler.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
rsource source in 1k
xdut vdd 0 in out zaro_buffer
xsample vdd 0 out top phi phib adc_sampler

* eight levels from 0.15 V to VDD-0.15 V, one every 700 ns after 10 us
vin source 0 pwl(
+ 0 0 1u {vdd/2} 10.000u {vdd/2} 10.005u {0.15+0*(vdd-0.3)/7}
+ 10.700u {0.15+0*(vdd-0.3)/7} 10.705u {0.15+1*(vdd-0.3)/7} 11.400u {0.15+1*(vdd-0.3)/7}
+ 11.405u {0.15+2*(vdd-0.3)/7} 12.100u {0.15+2*(vdd-0.3)/7} 12.105u {0.15+3*(vdd-0.3)/7}
+ 12.800u {0.15+3*(vdd-0.3)/7} 12.805u {0.15+4*(vdd-0.3)/7} 13.500u {0.15+4*(vdd-0.3)/7}
+ 13.505u {0.15+5*(vdd-0.3)/7} 14.200u {0.15+5*(vdd-0.3)/7} 14.205u {0.15+6*(vdd-0.3)/7}
+ 14.900u {0.15+6*(vdd-0.3)/7} 14.905u {0.15+7*(vdd-0.3)/7})

* sampling phase, 600 ns at the end of each slot
vphi phi_drive 0 pwl(
+ 0 0 1u 0 10.100u 0 10.101u {vdd} 10.698u {vdd} 10.699u 0 10.800u 0 10.801u {vdd}
+ 11.398u {vdd} 11.399u 0 11.500u 0 11.501u {vdd} 12.098u {vdd} 12.099u 0 12.200u 0
+ 12.201u {vdd} 12.798u {vdd} 12.799u 0 12.900u 0 12.901u {vdd} 13.498u {vdd} 13.499u 0
+ 13.600u 0 13.601u {vdd} 14.198u {vdd} 14.199u 0 14.300u 0 14.301u {vdd} 14.898u {vdd}
+ 14.899u 0 15.000u 0 15.001u {vdd} 15.598u {vdd} 15.599u 0)
rphi phi_drive phi 100
vphib phib_drive 0 pwl(
+ 0 {vdd} 1u {vdd} 10.100u {vdd} 10.101u 0 10.698u 0 10.699u {vdd} 10.800u {vdd} 10.801u 0
+ 11.398u 0 11.399u {vdd} 11.500u {vdd} 11.501u 0 12.098u 0 12.099u {vdd} 12.200u {vdd}
+ 12.201u 0 12.798u 0 12.799u {vdd} 12.900u {vdd} 12.901u 0 13.498u 0 13.499u {vdd}
+ 13.600u {vdd} 13.601u 0 14.198u 0 14.199u {vdd} 14.300u {vdd} 14.301u 0 14.898u 0
+ 14.899u {vdd} 15.000u {vdd} 15.001u 0 15.598u 0 15.599u {vdd})
rphib phib_drive phib 100

* capacitor reset to mid-rail at the start of each slot
vreset reset_drive 0 pwl(
+ 0 0 1u 0 10.005u 0 10.006u {vdd} 10.090u {vdd} 10.091u 0 10.705u 0 10.706u {vdd}
+ 10.790u {vdd} 10.791u 0 11.405u 0 11.406u {vdd} 11.490u {vdd} 11.491u 0 12.105u 0
+ 12.106u {vdd} 12.190u {vdd} 12.191u 0 12.805u 0 12.806u {vdd} 12.890u {vdd} 12.891u 0
+ 13.505u 0 13.506u {vdd} 13.590u {vdd} 13.591u 0 14.205u 0 14.206u {vdd} 14.290u {vdd}
+ 14.291u 0 14.905u 0 14.906u {vdd} 14.990u {vdd} 14.991u 0)
rreset reset_drive reset 100
vresetb resetb_drive 0 pwl(
+ 0 {vdd} 1u {vdd} 10.005u {vdd} 10.006u 0 10.090u 0 10.091u {vdd} 10.705u {vdd} 10.706u 0
+ 10.790u 0 10.791u {vdd} 11.405u {vdd} 11.406u 0 11.490u 0 11.491u {vdd} 12.105u {vdd}
+ 12.106u 0 12.190u 0 12.191u {vdd} 12.805u {vdd} 12.806u 0 12.890u 0 12.891u {vdd}
+ 13.505u {vdd} 13.506u 0 13.590u 0 13.591u {vdd} 14.205u {vdd} 14.206u 0 14.290u 0
+ 14.291u {vdd} 14.905u {vdd} 14.906u 0 14.990u 0 14.991u {vdd})
rresetb resetb_drive resetb 100
vmid mid_source 0 {vdd/2}
rmid mid_source mid 100
xreset vdd 0 mid top reset resetb adc_switch

.save v(vdd) v(in) v(out) v(top) v(phi)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 15.7u
let vin = v(in)
let vcap = v(top)
let phi = v(phi)
wrdata function.dat vin vcap phi
.endc
.end
