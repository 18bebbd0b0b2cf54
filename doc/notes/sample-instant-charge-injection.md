# Sampled error read during switch turn-off

With stand-in bias and boosters at tt, the function bench first reported sampled errors from
-0.8 mV to +2.1 mV, rising with the input level, although the output had settled to within
0.1 mV by the middle of each window. The sample was taken at the last point where the
switch control was above VDD/2. The nfet of the transmission gate is already turning off
well before that for inputs near VDD, so the value included its channel charge and the
clock feedthrough of the ADC's switch, not the buffer's error.

Fix: the end of the acquisition window is taken where the control leaves 90% of VDD. The
errors at tt then fell to 0.2 mV and below.

Figures here are from `signoff sim` and `signoff run` of signoff/zaro.toml on the schematic netlists of the first circuit, at the corner named (commit 9374032 and the commits before it), before the re-centring described in ff-hot-cascode-headroom.md.
