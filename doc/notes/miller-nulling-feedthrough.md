# Phase margin at ff_hot and the sampled error at the window's end

With the output pair resized, the phase margin at ff_hot fell to 46 to 52 degrees where
the n pair works alone (common mode above about 1.25 V), against 55 degrees. Halving mirror
P's area and shrinking the output PMOS changed it by less than 2 degrees, so the output
pole set it (signoff sim of the loop bench on the schematic).

Fix: a res_high_po of about 2 kohm (R1, R2) in series with each Miller capacitor moves the
Miller zero into the left half-plane, near the output pole. The phase margin at ff_hot
rose to 61 degrees.

The function row then failed at 1.10 mV (tt) and 1.31 mV (ff_hot). The waveform showed the
output settled to 0.01 mV well before the window's end. The error is the sampling switch's
gate charge at the moment phi leaves 90% of VDD, about 80 ps into its edge. The resistor
cut the Miller capacitors off from out at those frequencies, so the switch's charge moved
out and the capacitor more.

Fix: 0.4 pF of cap_mim_m3_1 across each resistor (C3a, C4a) restores the Miller
capacitors above a few hundred MHz. The sampled error fell to 0.62 mV (tt) and 0.66 mV
(worst corner), and the phase margin stayed at 60.5 degrees at ff_hot.
