Zaro local loops: Boost A, Boost B and the ncasc servo, each broken at its amplifier output
.include sampler.spice

* The op amp wired from the bias generator and the core, with each local loop taken out
* to a pair of ports
.subckt opamp_open vdd vss inp inn out ba_amp ba bb_amp bb servo_amp ncasc
xbias vdd vss nbias pbias pcasc pcasc_a ncasc_fixed vref_a vsw_p vsw_n nx1 servo_amp zaro_bias
xcore vdd vss inp inn out nbias pbias pcasc pcasc_a ncasc_fixed vref_a vsw_p vsw_n ncasc nx1 ba_amp ba bb_amp bb
+ zaro_core
cnx1 nx1 vss 30f
cncasc ncasc vss 15f
cba ba vss 15f
cbb bb vss 15f
cnbias nbias vss 25f
cpbias pbias vss 25f
cpcasc pcasc vss 15f
cpcasc_a pcasc_a vss 15f
cncasc_fixed ncasc_fixed vss 15f
cvref_a vref_a vss 15f
cvsw_p vsw_p vss 10f
cvsw_n vsw_n vss 10f
cout out vss 30f
.ends

vsupply vdd 0 {vdd}
vin source 0 0.2
rsource source in 1k
vphi phi 0 {vdd}
vphib phib 0 0

* Each loop is opened by a voltage and a current injection at the amplifier output, which
* keeps the cascode gate loading the booster (R. D. Middlebrook, "Measurement of loop gain
* in feedback systems", 1975).

* Boost A loop
xa vdd 0 in out_a out_a ba_amp_a ba_a bb_a bb_a ncasc_a ncasc_a opamp_open
xsample_a vdd 0 out_a top_a phi phib adc_sampler
vprobe_a ba_amp_a junction_a 0
vinject_a junction_a ba_a dc 0 ac 1
iinject_a 0 junction_a dc 0 ac 0

* Boost B loop
xb vdd 0 in out_b out_b ba_b ba_b bb_amp_b bb_b ncasc_b ncasc_b opamp_open
xsample_b vdd 0 out_b top_b phi phib adc_sampler
vprobe_b bb_amp_b junction_b 0
vinject_b junction_b bb_b dc 0 ac 1
iinject_b 0 junction_b dc 0 ac 0

* servo loop
xs vdd 0 in out_s out_s ba_s ba_s bb_s bb_s servo_amp_s ncasc_s opamp_open
xsample_s vdd 0 out_s top_s phi phib adc_sampler
vprobe_s servo_amp_s junction_s 0
vinject_s junction_s ncasc_s dc 0 ac 1
iinject_s 0 junction_s dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
op
let middle = v(vdd) / 2
let high = v(vdd) - 0.2
set levels = ( 0.2 $&middle $&high )

foreach level $levels
  alter vin dc = $level

  * voltage injection
  alter @vinject_a[acmag] = 1
  alter @vinject_b[acmag] = 1
  alter @vinject_s[acmag] = 1
  alter @iinject_a[acmag] = 0
  alter @iinject_b[acmag] = 0
  alter @iinject_s[acmag] = 0
  ac dec 20 1e3 1e10
  let tv_a = -v(ba_amp_a)/v(ba_a)
  let tv_b = -v(bb_amp_b)/v(bb_b)
  let tv_s = -v(servo_amp_s)/v(ncasc_s)
  set voltage_plot = $curplot

  * current injection
  alter @vinject_a[acmag] = 0
  alter @vinject_b[acmag] = 0
  alter @vinject_s[acmag] = 0
  alter @iinject_a[acmag] = 1
  alter @iinject_b[acmag] = 1
  alter @iinject_s[acmag] = 1
  ac dec 20 1e3 1e10
  let ti_a = -i(vprobe_a)/i(vinject_a)
  let ti_b = -i(vprobe_b)/i(vinject_b)
  let ti_s = -i(vprobe_s)/i(vinject_s)

  * loop gain from both injections
  let tv = {$voltage_plot}.tv_a
  let loop = (tv*ti_a - 1)/(tv + ti_a + 2)
  let lre = real(loop)
  let lim = imag(loop)
  let level = 0*lre + $level
  wrdata cascode_a.dat level lre lim
  let tv = {$voltage_plot}.tv_b
  let loop = (tv*ti_b - 1)/(tv + ti_b + 2)
  let lre = real(loop)
  let lim = imag(loop)
  wrdata cascode_b.dat level lre lim
  let tv = {$voltage_plot}.tv_s
  let loop = (tv*ti_s - 1)/(tv + ti_s + 2)
  let lre = real(loop)
  let lim = imag(loop)
  wrdata cascode_servo.dat level lre lim
end
.endc
.end
