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

Partial fix: M17, a small PMOS from bb to pcasc_sum with its gate on pcasc_sum.
pcasc_sum is the replica level of the P cascodes' gates, so bb is held near one
threshold above its quiescent level at every corner, which is enough to turn M4 off. In
quiescence M17's source-gate voltage is about -0.1 V and it carries a few nA, so it adds
nothing to the gain (107.5 dB against 107.9 dB at ff_hot, schematic). Its body sits on
vdd, so its threshold at the quiescent bb is about 0.8 V and it clamps late, and while it
conducts it lifts pcasc_sum and with it px1, which Boost B then follows.

Peak output on the 0.35 V to 1.35 V step, from a settle deck that writes the inner nodes
(`signoff sim` of that deck on the extracted core of this release, and on the same
layout with M17 left out):

| | tt | ss_cold |
|---|---|---|
| previous release (extracted) | 1.45 V | |
| without M17 | 1.439 V, bb up to 1.74 V | 1.447 V, bb up to 1.63 V |
| with M17 | 1.426 V, bb up to 1.70 V | 1.441 V, bb up to 1.58 V |

So M17 takes 6 to 13 mV off the overshoot, and the re-centring took most of the rest.
On the schematic without wire loads the same clamp gave 29 mV and 20 mV of overshoot,
so it is weaker on the extracted core than it first looked.

A clamp from bb to vss with its gate on pcasc (Boost B's cascode level) was tried first.
It does not follow bb over corners (bb sits 0.54 V below vdd at ff_hot and 1.16 V at
ss_cold), so at ff_hot it conducted in quiescence and took the DC gain to 81 dB.

The cause remains: Ib against the n tail. Raising Ib would stop px2 collapsing and
raise the rising slew rate (3.5 V/us at ss_cold in the release run, set by Ib against
the Miller capacitance), but with today's mirror P and M4 it takes them below the 25 mV
saturation row at ff_hot. Lower steering ratios (less n-tail current at high common mode)
break the unity-gain flatness row. The sizes recorded in note stretch-gain-asymmetry
raise Ib from 30 to 41 uA at ff_hot with mirror P and M4 enlarged to keep their room,
and are the next step for this too.
