# Signal devices at the edge of saturation at ff_hot

The first drawn core met every row, but operating points of its extracted netlist showed
several signal devices with little or no margin (|vds| - |vdsat|) at 0.15 V, VDD/2 and
VDD-0.15 V of common mode. The old saturation row read copies of six devices with the
schematic's shapes, so it missed them. The saturation bench now reads every extracted
device's own vds and vdsat, and the row asks for 25 mV.

| device | case (previous circuit) | cause | fix |
|---|---|---|---|
| summing M4 | -14 mV at 0.15 V, ff_hot, extracted | drawn as 12 fingers of 2 um, vdsat 181 mV instead of 147 mV | drawn in the schematic's fingers; now W=84 nf=7 L=0.5 |
| n tail M3 | -17 to -23 mV at 0.15 V, every corner | 195 mV of vdsat at ff_hot from the nbias density, against the 0.17 V that the switch M7 leaves it | own diode M13 at a quarter of the density (W=40 L=2), fed by Iu from M14 |
| p tail M6 | -130 mV at VDD-0.15 V, ff_hot | 0.34 V of vdsat from the pbias density | own diode M15 at a sixth of the density (W=60 L=1), fed by Iu from M16 |
| mirror P | +3 mV at VDD-0.15 V, ff_hot | its current doubles when the n pair folds into it | L=1.25 for a lower vdsat, px1 set higher by a wider pcasc_sum replica (M12 W=340) |
| Boost B M7 | +9 to +20 mV, ff_hot, extracted | bb sat high because M4 had a low VSG | M4 at L=0.5 lowers bb by about 0.1 V |
| output PMOS | +14.5 mV at VDD-0.15 V, ff_hot | vdsat of 132 mV at 136 uA | W=640 (32 fingers of 20 um) |

On the P side at ff_hot the output PMOS's source-gate voltage (about 0.34 V) has to hold
both mirror P and M4 in saturation, and BSIM's vdsat does not fall much below 0.1 V at
85 C even in weak inversion. Mirror P is worst at VDD-0.15 V (63 uA) and M4 at 0.15 V
(output PMOS at large vds, lower VSG), so one replica level can only share about 60 mV of
total margin between them. The pcasc_sum replica is set for an even share. This is why
the row holds at 25 mV and not at the 50 mV aimed for. Widening M4 further (W=48 to 84 at
L=0.35) did not lower its vdsat below 124 mV (op dumps of the schematic at ff_hot).

Saturating the tails changed the Gm at the ends of the range, so the steering ratios were
set again with the loop bench on the schematic: k = 1.75 (n to p) and 1.5 (p to n), both
from 5 um fingers. k = 1.25 and 1.0 on the p-to-n side were tried and gave -17.6% and
-22.5% of unity-gain frequency at ff_hot.

Worst margins on the extracted core at ff_hot (signoff sim of the saturation bench,
before the release run): output pair 25.4 mV, mirror P 27.4 mV, summing cascodes
28.9 mV, input tails 30.0 mV. The release figures are in the README.

At the crossing ff_hot_low (fast, 85 C, 1.65 V, low passives), outside CI, the p tail
M6 still falls short: 22.0 mV at VDD-0.15 V on the extracted core (`make crossings`).
The low supply leaves the p pair's common source closest to vdd while the fast hot
devices need the largest overdrive. M6 at W=80 nf=8 with M15 at W=40 nf=4, the same
ratio and so the same tail current at a lower vdsat, gave 36.9 mV there on the
schematic. It is not drawn yet, because the p tail's row in the input leaf has no room
for three more fingers inside its ring.
