# Unity-gain frequency at the top of the range at ff_hot

The unity-gain frequency row missed at ff_hot for the last two common-mode points, 1.79 V
and 1.80 V, with -23.5% against mid-rail. In unity gain the output then sits 0.15 V below
vdd, the output PMOS leaves saturation (its saturation voltage is about 0.2 V at the
quiescent current there), and its output conductance becomes comparable with its gm. The
second stage gain fell to a few, the Miller pole splitting weakens, and the crossover drops
to Gm/((1+1/A2) Cm).

Attempts, each a whole loop run at ff_hot on the schematic:

1. Output PMOS W=80 L=0.5, stacks at 2 Iu: -31%.
2. W=160, replica at one fifth: -23.5% with every other row met.
   With the class-AB stacks at 1 Iu the top point improved to -13.6%, but Ib fell to about
   16 uA through the floating current source, which cost DC gain at ff_hot (85.8 dB at
   1.75 V out) and halved the slew rate.
3. W=240 and, as a bound, W=400: -28% and -22%. A wider device lowers its saturation
   voltage but also its source-gate voltage, which gives the P cascodes less room.

4. The cause was the quiescent current, not the width. The stack replicas of the
   class-AB devices (M6 and M9 of the output stage) were copies of M3 and M4, but M3 and M4
   carry about half the 2 Iu that the stacks run at, so the translinear loop was
   unbalanced and the output current rose to about 390 uA at ff_hot against 210 uA at tt.
   With M6 and M9 at twice M3 and M4, and the output replicas at one 6.7th of the output
   pair, the output pair carries about 170 uA at mid-rail at tt and follows Iu over corners. The row
   now reads -16.7% at ff_hot, with 91.7 dB of gain at 1.75 V out and 57.9 degrees of
   phase margin.

The folding-node levels still come from Iu times a resistor and rise with temperature while
the lvt gate voltages fall, so ff_hot keeps the least headroom of the three corners.

Figures here are from `signoff sim` and `signoff run` of signoff/zaro.toml on the schematic netlists of the first circuit, at the corner named (commit 9374032 and the commits before it), before the re-centring described in ff-hot-cascode-headroom.md.
