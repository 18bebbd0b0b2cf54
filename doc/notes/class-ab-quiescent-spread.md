# Output quiescent current spread by the floating source

With the output stage resized for ff_hot, the output pair's quiescent current at mid-rail
ran from 73 uA at ss_cold to 563 uA at ff_hot, and at ff_hot it reached 890 uA with the
output at VDD-0.15 V (operating points of the schematic netlists during the re-centring).

Cause: the floating current source took its gates from the class-AB stacks (vcp, vcn), so
Ib stayed near 16 uA over corners while the stack current followed Iu from 15 uA to
29 uA. The class-AB control devices carry Ib/2, so the density ratio in the translinear
loop, and with it the output current, grew as Iu squared.

Fix: the floating source has stacks of its own in zaro_summing (M11 to M16 and R3), which
copy mirror P, mirror N with its degeneration and the floating pair at Iu. Ib now follows
Iu (9 to 22 uA from ss_cold to ff_hot), and the stack diodes M6 and M9 of zaro_output are
sized to the control devices' density at Ib/2. The output current at mid-rail is then 84,
134 and 207 uA at ss_cold, tt and ff_hot.
