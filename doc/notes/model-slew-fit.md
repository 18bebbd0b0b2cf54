# Fitting the model's slewing

The first model had only the transistors' slew rate for each direction, taken against the
level of inn from a full-range step, and the fitted poles and zero. Its settling on the
0.35 V to 1.35 V step was 14 to 24% off the extracted core (model bench, tt, ss_cold and
ff_hot). Two effects of the transistors were missing:

- Each edge starts with a fast jump of 0.2 to 0.36 V in the first 15 to 20 ns, before the
  output slews at its steady rate.
- After a rising slew Boost B comes back from its rail late, so the output overshoots by up
  to 90 mV near the top rail. After a falling slew Boost A's return leaves a tail of about
  30 ns. Both grow as the output ends closer to the rail.

The model got a slew-onset kick and a slew-recovery memory, both driven by the ninth power
of the limited drive, so that neither touches the small-signal poles. Their parameters are
chosen by running one model copy per candidate against the transistors' fit steps.

Three fits of the recovery failed before the present one:

1. A score on the waveform's log error picked long overshoots at every corner, because the
   transistors' error passes through zero at the overshoot while a model that undershoots
   does not. The model then settled 30 to 210% late on the compared step.
2. A score on the 0.1% settling time of the fit step alone found candidates that crossed the
   band by chance, among them a fall that undershoots by 0.2 V at ff_hot (33% off).
3. One fit step to VDD-0.35 V set the overshoot for the top of the range. At ff_hot the
   compared step ends 0.6 V below VDD, where the transistors hardly overshoot, and the model
   was 21% late.

The score is now the settling curve, the time to enter each of eight bands from 10% down to
0.05% of the step, and there are two fit steps, to 0.35 V and to 0.6 V from each rail. The
recovery share and time constant are interpolated on the distance of inn from the rail that
the output approaches. The model bench then gives 5.5, 9.2 and 0.2% at tt, ss_cold and
ff_hot (signoff sim of the model bench on the extracted core, before the release run).

A first form of the onset kick filled its memory fast and emptied it slowly, through a time
constant switched on the sign of the change. ngspice stopped with "timestep too small" in the
candidate runs at ss_cold. The kick is now the drive's saturation less a first-order lag of
it, with one time constant, so a slew's end takes back what its start added.

The fit was in-sample and some picks sat on the edge of their grids (a recovery time
constant at the largest tried). The onset grid is wider now, and the recovery grid is a
grid of holds (4 to 110 ns) by time constants (0.7 to 48 ns) with the corner of long
holds and short time constants left out, and the bench fails when a pick lies on the
grid's edge. Each fit edge first took the best area of that grid rather than one point,
because neighbouring points score very differently, but on this release's circuit that
read the compared step 15.1% off at ff_hot, so each edge now takes its best candidate
(note model-holdout). The bench also compares a 0.2 V step about
mid-rail and a step from 0.2 V to VDD-0.2 V, which no fit uses (row model_holdout, note
model-holdout).

With the circuit of this release the open-loop fit at tt ran its second pole off to
infinity and stopped with an overflow: the loop has 75 degrees of phase margin there, and
a zero beside a very high pole fits the band as well as the pole alone. A second pole
more than a hundred times above the fitted band cannot be seen in it, so the fit now holds
it below that ceiling.
