# The model on steps that no fit uses

The model bench fits the slew onset and recovery on two full-range steps and compares
the model with the transistors on the 0.35 V to 1.35 V step (row model_agreement). Since
the recovery picks were chosen edge by edge against the settling curve, that agreement
was in-sample. The bench now also compares a 0.2 V step about mid-rail and a step from
0.2 V to VDD-0.2 V, both directions, which no fit uses (row model_holdout, 15%).

The row is missed, and the worst edge is the 0.2 V step at every corner. At tt and ff_hot
the transistors take that step as a small signal. Steps of 20, 50, 100 and 200 mV about
mid-rail, scaled to their size and less the static offset, lie within 0.07% of the step of
each other from 100 ns on, and at tt all of them enter the 0.1% band in 93 to 101 ns. The
model does not. At 0.2 V its input stage is 95% into its slew limit (tt), which fills the
recovery memory and starts the onset kick, so its output overshoots by 0.38 mV at 60 ns at
tt, 0.26 mV at 50 ns at ff_hot and 63 mV at 80 ns at ss_cold, where the recovery holds the
slew current for about 60 ns. The dip of 0.2 to 0.4 mV past the input that comes back in 30
to 40 ns, first read as the transistors' tail, is this overshoot of the model. With the
recovery shares and the onset set to zero on the bench's cards, the held-out steps read 9.7,
34.9 and 16.2% at tt, ss_cold and ff_hot, but the compared step reads 25.0% at ff_hot.

At ss_cold the transistors do have a tail. A small step overshoots by 0.18 to 0.28% of its
size near 120 ns and decays over about 45 ns, so the 20 to 100 mV steps settle in 141 to
170 ns. The tail does not grow much past 0.2 mV. On the 0.2 V step it peaks at 0.15 mV
rising and 0.19 mV falling, just inside the 0.2 mV band, and the transistors settle in 120
and 106 ns. So the figure at ss_cold turns on a few tens of microvolts, and a model tail
10% larger than the transistors' would double its settling time.

That tail is in the loop gain. The closed-loop step computed from the loop record alone,
T/(1+T), overshoots by 0.29% at 120 ns, as the transistors' 20 mV step does (0.28%). It
comes from 1 to 10 MHz, where the record lies 1.7% below the fitted loop at 3 MHz and 4%
at 10 MHz. The fitted loop with the record put in its place there alone overshoots as
well. The fit of two poles and a zero does not follow it because 88% of its squared residual lies between 10 and
40 MHz, where it is 3 to 6 degrees off the record. The record does miss one thing. The
buffer's own closed-loop transfer (an AC run from the input) holds a feedforward of about
0.14 from 10 kHz to 3 MHz that the loop record, taken with inp held, cannot see. It speeds
the first 80 ns of a small step, and with it the step follows the transistors' transient
within 0.1% of the step from 40 ns on.

The steps of 20 to 200 mV and the closed-loop transfer were run with ngspice on the
extracted core, outside the bench, from the decks of the bench's own run folders.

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
4. A pole-zero doublet in the model's open loop, fitted with the poles and the zero to the
   loop record. Its centre steps from 1 kHz to a fifth of the crossover, it is kept only
   where it cuts the residual by a third, and the bench fails when the one kept lies
   outside that search. No corner's record holds one. The best centre is the top of the
   search at every corner, where the doublet only takes up some of the misfit above the
   crossover, and it cuts the residual by 15.3, 0.1 and 8.1% at tt, ss_cold and ff_hot. So
   the figures stay at 8.5, 4.8 and 9.4% on the compared step and 25.2, 54.2 and 27.8% on
   the held-out steps. Not kept, since it found no doublet at any corner.
5. A doublet fitted instead to the closed-loop step that the loop record gives, from 60 ns
   on, offline on the records of attempt 4. At ss_cold it found a zero at 2.56 MHz and a
   pole at 2.46 MHz, which follows the small-signal tail. Being linear, it puts a 0.40 mV
   tail on the 0.2 V step, against the transistors' 0.15 to 0.19 mV, and the held-out steps
   read 97.8% off. At tt the best doublet lay at the end of its search, at the crossover.
6. The recovery memory charged from the fifth power of the saturation, so that a step that
   only grazes the slew limit leaves it empty. The held-out steps read 11.0 and 17.0% at tt
   and ff_hot, but the compared step read 19.5 and 20.5%, so model_agreement missed, and at
   ss_cold the recovery fit of the rising edge to 0.6 V from VDD chose the end of its grid
   (a hold of 85 ns with a 4 ns time constant) and the bench failed. Not kept.

A doublet, fitted either way, does not bring the row under 15%. At tt and ff_hot the
model's own slew memories set the held-out figure, and the memories are what holds the
compared step at ff_hot. At ss_cold the figure rests on an amplitude-limited tail of the
transistors, which a linear doublet overstates on the 0.2 V step.

Left to try: an input stage that stays linear up to a 0.2 V step, memories that only a
long slew fills (which needs a fit step of middle size to pin them), and the feedforward
above, fitted from a closed-loop AC record.
