# Boost B short of its output range at ff_hot

After the re-centring the right P cascode M4 needs its gate bb about 1.48 V above ground at
ff_hot. Boost B could not hold it there. Its sources M4 and M5 copied pbias, whose
saturation voltage is 0.34 V at ff_hot, and its output cascode M7 then had no room. px2
sat 6 mV away from px1, and a signoff run of the schematic gave -1.07 mV of offset and
57 dB of gain at ff_hot.

Fix, in steps, each checked with the offset, gain and cascode benches on the schematic:

1. A local bias (M13, M14) runs M4 and M5 at an eighth of the pbias density, and the slew
   clamp M12 takes that level too, so it no longer conducts near 1.5 V.
2. Boost A and Boost B get their own cascode levels, pcasc_a and pcasc, from zaro_bias,
   which saturates Boost A's top sources at every corner and places Boost B's fold nodes.
3. px2 still sat 1 to 3 mV from px1 at ff_hot. M4 and M5 ran with 30 to 40 mV of margin,
   and the different drain voltages of M6 and M7 unbalanced their currents. M4 and M5
   became W=160 L=4, and the input pair W=6 L=1 for more gm against that error.
4. Long M6 and M7 (W=80 L=1.5) loaded the fold nodes and took the loop's phase margin to
   31 degrees at tt. They are W=56 L=1.05 with C6 at 10 x 10 um, which gives 61 degrees or
   more.

The offset at ff_hot on the schematic is then -0.115 mV.
