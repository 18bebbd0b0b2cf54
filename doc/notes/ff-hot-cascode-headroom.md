# P cascodes in triode at ff_hot

At ff_hot the lvt output PMOS needs only about 0.38 V of source-gate voltage, so op sat
0.38 V below vdd while px1 and px2 sat 0.33 V below it. The summing cascodes M3 and M4 had
44 to 102 mV across them against 156 to 191 mV of saturation voltage, and only Boost B
held the gain rows. The output PMOS was in triode at VDD-0.15 V as well. These figures are
from operating points of the schematic netlists of commit 9374032.

The first fix (the output PMOS at L=0.5 and px1 0.25 V below vdd, commit b767365) moved
the problem without curing it, because px1 came from Iu times a resistor while op follows
the output device.

Fix: pcasc_sum, the gate of M3, now comes from a replica in zaro_output. M11 copies the
class-AB stack's replica of the output PMOS and M12, a wide copy of the summing cascode
run at a low density, sits below it, so px1 follows op over corners with about 0.15 V
between them. M3 is wide and short (W=60 L=0.35), mirror P grew to W=288 L=2 for a lower
saturation voltage, and the output PMOS became W=560 L=1, whose larger threshold gives op
more room. The headroom bench prints the margin of every summing cascode and both output
devices, and the saturation row holds it at zero or more. Its worst value is in the
README's results table.

Three output PMOS sizes were tried against the gain and phase-margin rows at ff_hot on
the schematic (signoff sim of gain, loop and headroom during the re-centring):

1. W=800 L=1: saturated at VDD-0.15 V with 17 mV to spare, but its 2.6 pF of gate
   capacitance took the phase margin at high common mode to 46 to 50 degrees.
2. W=320 L=0.5: 0.55 pF, but op rose to 0.28 V below vdd at ff_hot, the P stack lost
   its room and the gain at VDD-0.2 V fell to 57 dB.
3. W=500 to 560 L=1, with the class-AB replicas resized: -10 mV, then +2 mV at
   VDD-0.15 V, with every other margin positive. This size is kept.
