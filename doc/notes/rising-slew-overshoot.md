# Overshoot after a rising slew

The 0.35 V to 1.35 V step overshot by about 100 mV after it slewed (1.45 V at tt on the
extracted core), although the small-signal phase margin there is 70 degrees or more.

Cause, traced with a settle deck that writes the inner nodes (schematic, tt and ss_cold):
while the input slews up, the n pair steers its whole tail into px2. At 1.35 V of common
mode the n tail carries its own current and the p tail's steered share (about 43 uA at
tt), while mirror P supplies Ib plus half of that (about 41 uA). px2 collapses to
0.7 V, M4 cuts off, and Boost B, which sees px2 far below px1, drives bb to its rail
(1.75 V at tt, 1.63 V at ss_cold, against 0.98 V and 0.49 V in quiescence). When the slew
ends px2 recovers in a few ns, but bb needs 20 to 40 ns to come back from the rail, and
meanwhile M4 stays off, op is pulled down by the class-AB control and the output PMOS
overdrives the output.

Fix: M17, a small PMOS from bb to pcasc_sum with its gate on pcasc_sum. pcasc_sum is the
replica level of the P cascodes' gates, so bb cannot rise more than about one threshold
above its quiescent level at any corner, which is just enough to turn M4 off. In
quiescence M17's source-gate voltage is about -30 mV, so it adds nothing to the gain
(107.5 dB against 107.9 dB at ff_hot, schematic). Peak overshoot of the settle deck on the
schematic fell from 56 to 29 mV at tt and from 69 to 20 mV at ss_cold, and bb's peak at
ss_cold from 1.63 V to 1.35 V.

A clamp from bb to vss with its gate on pcasc (Boost B's cascode level) was tried first.
It does not follow bb over corners (bb sits 0.54 V below vdd at ff_hot and 1.16 V at
ss_cold), so at ff_hot it conducted in quiescence and took the DC gain to 81 dB.

The remaining cause is Ib against the n tail: raising Ib by a quarter would stop px2
collapsing at 1.35 V and raise the rising slew rate (3.8 V/us at ss_cold, set by Ib
against the Miller capacitance), but it takes M4 and mirror P below the 25 mV saturation
row at ff_hot. Lower steering ratios (less n-tail current at high common mode) break the
unity-gain flatness row.
