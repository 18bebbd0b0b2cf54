# Test cases

The records in this folder stand in for the `wrdata` files that the benches write, so the
measurement package can be tested against figures that are known in advance. Each folder
holds records under the names that `zaro.post` expects, so a test can point `SIGNOFF_DIR`
at it. Most of them are synthetic and written by `make_cases.py`. Two were recorded from
simulator runs and are kept as they came.

## Synthetic records

Run `python3 tests/cases/make_cases.py` from the top of the project to write them again
(give a folder as the argument to write them elsewhere). `tests/test_cases.py` writes them
into a temporary folder and checks that every file here is byte-identical to what the script
writes, and that no other record turns up without an entry below. A new synthetic case is
added to the script, never typed into a file.

| File | Content |
|---|---|
| `offset.dat` | 61 points from 0.15 V to 1.65 V in 25 mV steps, as the offset bench sweeps at 1.8 V, offset 0.4 mV + 2 mV/V² (vin - 0.9 V)², a few nonzero nxd and pxd values |
| `offset_both_signs/offset.dat` | same sweep, offset falling linearly from +0.3 mV to -0.5 mV, largest nxd and pxd differences after the smaller ones of the other sign |
| `mismatch.dat` | three levels out of order, offsets -0.8, 1.2 and 2.5 mV |
| `startup_1us.dat`, `startup_20us.dat` | supply ramps of 1 us and 20 us to 1.8 V with vin at 0.9 V. The output reaches vin at 1.4 us in the first, and comes within 0.3 mV of it at 12 us, before the ramp ends, in the second |
| `cascode_a.dat`, `cascode_b.dat`, `cascode_servo.dat` | one- and two-pole loop gains at levels 0.3 V and 1.5 V, four points per decade from 1 kHz to 1 GHz |
| `function.dat` | eight sampling windows that track with 5 ns for 39 ns, phi switching in one sample |
| `function_injection/function.dat` | the same windows with phi falling through 1.71, 1.26 and 0.54 V and a 1 mV charge step on vcap once phi is below 90 % of VDD |
| `model/dc.dat`, `model/swing.dat`, `model/loop.dat`, `model/input.dat` | the model bench's records at 1.8 V: offset 0.1 mV + 0.2 mV/V (vin - 0.9 V) on eleven points from 0.15 V to 1.65 V with the loop's own gain error on vout, supply current 320 uA at mid-rail, input current 2 pA, output 12 mV and 30 mV from the rails, a loop gain of 1e5 with poles at 100 Hz and 30 MHz and a right half-plane zero at 80 MHz (ten points per decade from 0.01 Hz to 1 GHz), and 0.1 pF at the input |
| `model/slew_step.dat` | the model bench's slew steps at 1.8 V (0, 1.0, 0, 1.8, 0.8, 1.8 and 0 V, 1 us each), the output rising at 5 + 4 vout V/us and falling at 9 - 3 vout V/us |

## Recorded files

The reader takes any line that does not start with a number as a header, so a `.dat` file
cannot carry a comment. What can be told of these two files is therefore kept here.

| File | What the file shows | What cannot be told |
|---|---|---|
| `loop.dat` | Three AC blocks at vcm 0.3, 0.9 and 1.5 V, five points per decade from 10 kHz to 1 GHz. The loop gain is that of a gain of 1000 with poles at 10 kHz and at 15, 20 and 30 MHz (in that vcm order) to within 3e-8, which is more than the print rounding, so it is a simulator result of a behavioural two-pole loop and not of the transistor netlists. It is not from `benches/loop.sp` as that bench stands, which sweeps 20 points per decade from 1 kHz in common-mode steps of 10 mV or less. | the deck, corner and simulator version |
| `settle.dat` | 77 samples at 1 ns. vin steps from 0.35 V to 1.35 V between 4 and 5 ns and back between 40 and 41 ns, and vout follows an RC of 3 ns to within 1.1 uV. ba and bb are, to the last printed digit, 0.235 V + 0.1 (vout - 0.35 V) and 1.565 V - 0.1 (vout - 0.35 V), so they are stand-ins and not bias nodes of the buffer. The `v(...)` column names show a deck that wrote node voltages directly. `benches/settle.sp` writes `vin vout ba bb` from a 3 us run with its steps at 1 us and 2 us, so it is not that bench. | the deck, corner and simulator version |

## Hand-written netlists

| File | Content |
|---|---|
| `finder.spice` | netlist fragment for the saturation bench's device finder: one device found, one missing, one found twice, fingers in parallel (one with drain and source swapped) and an xschem quoted parameter |
| `devices/schematic.spice`, `devices/drawn.devices` | a small LVS netlist and the device list that a layout script writes for it, for `tests/test_devices.py`: a device in two units, resistor halves, a dummy and a MIM unit, which the tests then alter one case at a time |
