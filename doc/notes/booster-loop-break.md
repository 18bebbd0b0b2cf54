# Booster loops opened with an inductor

The first cascode bench opened each local loop with a large inductor between the booster
output and the cascode gate and injected through a large capacitor on the gate side. The
booster output then drove no load at AC, because the cascode gate capacitance sat behind
the inductor. Boost B showed a 400 MHz crossover and -33 degrees of phase margin, which the
transient steps did not support.

Fix: every loop bench (cascode and loop) now opens its loop with a series voltage
injection and a shunt current injection at the same point and combines the two ratios as
R. D. Middlebrook did in "Measurement of loop gain in feedback systems" (International
Journal of Electronics, 1975), T = (Tv Ti - 1) / (Tv + Ti + 2). Both sides keep their real
impedances. Where one side's impedance dominates, as at the servo's output, either ratio
alone gives nearly the same margin as the combination.

The 400 MHz crossover and the -33 degrees are from `signoff sim` of that first cascode bench at tt, on the schematic netlists of the first circuit.
