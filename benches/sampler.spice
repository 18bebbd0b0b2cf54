* SAR ADC sampling switch and its 4 pF capacitor
.subckt adc_sampler vdd vss in top phi phib
xswitch vdd vss in top phi phib adc_switch
csample top vss 4p
.ends

* The kit transmission gate of the sampling switch, closed while on is high
.subckt adc_switch vdd vss a b on onb
xn a on b vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xp a onb b vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
.ends
