# The model on steps that no fit uses

The model bench fits the slew onset and recovery on two full-range steps and compares
the model with the transistors on the 0.35 V to 1.35 V step (row model_agreement). Since
the recovery picks were chosen edge by edge against the settling curve, that agreement
was in-sample. The bench now also compares a 0.2 V step about mid-rail and a step from
0.2 V to VDD-0.2 V, both directions, which no fit uses (row model_holdout, 15%).

The row is missed. The worst edge is the small step: after a 0.2 V step the transistors
dip 0.2 to 0.4 mV past the input and come back over 30 to 40 ns, which is at the edge of
the 0.2 mV band and sets the settling time. Two poles and a zero cannot make such a tail;
it looks like the doublet of a booster loop, and a pole-zero doublet in the model's open
loop is the next attempt.

Attempts, each on the extracted core with `signoff sim signoff/zaro.toml model` at each
corner:

1. The recovery grid reshaped into holds by time constants, with the best region of the
   grid taken for each edge (previous circuit and layout): 13.1, 36.7 and 26.4% at tt,
   ss_cold and ff_hot, against 13.1, 3.9 and 4.6% on the compared step.
2. The same on this release's circuit and layout: 26.1, 55.0 and 29.3%. The compared step
   read 9.5, 7.0 and 15.1%, so model_agreement missed its locked 15% at ff_hot.
3. The best candidate of the grid for each edge instead of the best region, still failing
   when it lies on the grid's edge. Refitting the records of attempt 2 offline (the
   bench's own scores, then the model's step decks run again with the new picks) gives
   8.6, 4.9 and 9.5% on the compared step at tt, ss_cold and ff_hot, and 54.4% on the
   held-out steps at ss_cold. This rule is kept.
