Zaro unity-gain loop into the sampling capacitor across common mode
.include ../spice/zaro_opamp.spice
.include sampler.spice

vsupply vdd 0 {vdd}
vin source 0 {vdd/2}
rsource source in 1k
xdut vdd 0 in inn out zaro_opamp
xsample vdd 0 out top phi phib adc_sampler
vphi phi 0 {vdd}
vphib phib 0 0

* Feedback path opened by a voltage and a current injection, so the input pair's gate
* capacitance still loads the output (R. D. Middlebrook, "Measurement of loop gain in
* feedback systems", 1975).
vprobe out junction 0
vinject junction inn dc 0 ac 1
iinject 0 junction dc 0 ac 0

.save v(vdd) v(out) v(inn) i(vprobe) i(vinject)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
op

* an even number of equal steps of 10 mV or less, so that VDD/2 is on the grid
let span = v(vdd) - 0.3
let steps = 2*ceil(span/0.02)
let width = span/steps
set steps = $&steps
set width = $&width
set index = 0

repeat 200
  let level_now = 0.15 + $index * $width
  set level = $&level_now
  alter vin dc = $level
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 20 1e3 1e9
  let tv = -v(out)/v(inn)
  set voltage_plot = $curplot
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 1e3 1e9
  let ti = -i(vprobe)/i(vinject)
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let lre = real(loop)
  let lim = imag(loop)
  let vcm = 0*lre + $level
  wrdata loop.dat vcm lre lim

  * drop both AC plots, which otherwise fill the memory over the sweep
  set current_plot = $curplot
  destroy $voltage_plot
  destroy $current_plot
  let index_next = $index + 1
  set index = $&index_next
  if $index > $steps
    break
  end
end
.endc
.end
