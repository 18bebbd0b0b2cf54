# Settling step taken at the buffer pin

The first settle run failed its measurement with "output does not follow the input step".
The bench wrote the voltage at the buffer's input pin as the step reference. Behind the
50 ohm source that pin overshoots by about 2 mV when the input pair's gate capacitance
kicks back, so the step's top level was read as the overshoot peak and the segment ended
on that one sample.

Fix: the settle bench writes the source voltage ahead of the 50 ohm as `vin`, which is the
clean 1 ns edge that the settling time is measured from.

Figures here are from `signoff sim` and `signoff run` of signoff/zaro.toml on the schematic netlists of the first circuit, at the corner named (commit 9374032 and the commits before it), before the re-centring described in ff-hot-cascode-headroom.md.
