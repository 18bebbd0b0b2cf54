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

.save v(vdd) v(out) v(inn) i(vprobe) i(vinject) v(xdut.vsw_n) v(xdut.vsw_p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
op

* Common mode from 0.15 V to VDD-0.15 V in an even number of equal steps of 25 mV or less,
* so that VDD/2 is on the grid; each step whose middle lies within 150 mV of a switch
* level (vsw_n, vsw_p, read at mid-rail) is cut in three, so that the grid runs in steps
* of 10 mV or less through each handover.
let span = v(vdd) - 0.3
let steps = 2*ceil(span/0.05)
let width = span/steps
let switch_n = v(xdut.vsw_n)
let switch_p = v(xdut.vsw_p)
set steps = $&steps
set width = $&width
set switch_n = $&switch_n
set switch_p = $&switch_p
set index = 0
set part = 0

repeat 300
  if $part eq 0
    let middle = 0.15 + ($index + 0.5) * $width
    let near = abs(middle - $switch_n) lt 0.15 or abs(middle - $switch_p) lt 0.15
    let parts_now = 1 + 2 * (near and $index lt $steps)
    set parts = $&parts_now
  end
  let level_now = 0.15 + ($index + $part / $parts) * $width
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
  * the next point: the next part of this step, or the first of the next step
  let part_next = $part + 1
  set part = $&part_next
  if $part ge $parts
    let index_next = $index + 1
    set index = $&index_next
    set part = 0
  end
  if $index gt $steps
    break
  end
end
.endc
.end
