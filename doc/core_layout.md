# Core layout

The core is 222 um wide and 166 um tall (36,852 um2 of outline; signoff reports
37,018 um2 for the drawn extent) and is drawn by explicit Magic scripts in `layout/`:
one a leaf and one for the core, with a few shared procedures in `layout/lib.tcl` (a
kit device that returns its terminals, a via stack, a guard ring, a straight path, a
pin). Every device sits at coordinates written in its script, and every wire is an
explicit path. Nothing reads the netlist. `build/layout/<cell>.devices`, written as each
leaf is drawn, lists every generator call, and `tests/test_devices.py` compares it with
the schematic: every device must be drawn in the schematic's own finger width, length
and finger count.

![core layout](plots/zaro_core_layout.png)

## Floor plan

| leaf | origin (um) | size (um) | contents and matching |
|---|---|---|---|
| zaro_boost_a | 0, 0 | 70 x 30 | matched pairs side by side between dummies, C6 on the vss strip |
| zaro_input | 0, 32 | 70 x 64 | n pair and p pair each a two-dimensional cross-quad with dummies on every side, in rings of their own inside a second ring; tail and steering mirrors interdigitated from equal unit fingers |
| zaro_boost_b | 0, 98 | 70 x 68 | M4, M5 and M13 in one common-centroid array (A B C C B A over C A B B A C), dummies at the row ends |
| zaro_summing | 78, 0 | 50 x 166 | mirror P in four rows of two-finger units in common centroid, cascodes M3 and M4 mirrored about the centre line, mirror N in A B B A, R1 and R2 as halves in A B B A with dummy resistors, bb clamp M17 beside mirror P |
| zaro_output | 132, 0 | 90 x 166 | PMOS row at the top, NMOS row at the bottom, Miller array between them: two columns of four active units, A B over B A, in a ring of dummies tied to vss |

Each leaf carries vdd on a metal3 strip along its top edge and vss along its bottom
edge, and its pins are metal3 pads on its edges at fixed heights, so most joins in the
core are straight metal3 runs across the 8 um and 4 um gaps. The core runs metal3
horizontally and metal4 vertically. The leaves keep metal3 to their strips and pads and
leave metal4 free, except the MIM capacitors. Guard rings carry metal1 on all four sides.

## Matched nets

From `signoff extract signoff/zaro.toml zaro_core`, capacitance only, summed over every
coupling capacitor of the net, on the layout of this release:

| net | total | largest couplings (fF) |
|---|---|---|
| px1 | 86.08 fF | pg 33.37, vdd 27.65, vss 9.85, px2 7.86, pcasc_sum 2.55 |
| px2 | 86.17 fF | vdd 28.82, pg 21.50, vss 9.86, op 8.54, px1 7.86, bb 3.66 |
| nx1 | 40.00 fF | vss 10.86, inn 6.86, tail_p 6.18, nx2 6.04, ng 4.36, ba_out 1.36 |
| nx2 | 41.33 fF | vss 9.45, inp 6.85, tail_p 6.19, nx1 6.04, ng 2.23, on 2.02, degen2 2.04 |
| op | 179.14 fF | vdd 61.60, out 38.35, on 18.83, op_z 18.25 |
| on | 84.86 fF | vss 24.34, op 18.83, op_z 18.17, pcasc_sum 10.95 |

px1 and px2 agree within 0.1%, nx1 and nx2 within 3.3%. px2's coupling to op and px1's
larger coupling to pg are the same thing on the two sides: each is the drain of its own
cascode (M4 drains into op, M3 into pg), whose interleaved source and drain columns
couple over the fingers. nx2 carries Boost A's input wiring and longer branches to
mirror N inside the summing stage, so nx1's stub to the bottom edge has two dummy
metal4 fingers beside it. inp and inn couple 0.91 fF and 0.94 fF to nbias. op and on
stay within their budgets of 195 fF and 140 fF.

nx1 leaves the core at the bottom edge of the gap between the left column and the
summing stage, for the servo in the bias generator. ba_out, ba, bb_out and bb are
separate pins at the ends of the same gap, so that the cascode bench can break each
booster loop between them.
