# The model's phase margin stood behind its large-signal fits

**Failure.** The planted fault miller_quarter_model (three of the four Miller units of
each side drawn as dummies) must turn the row model_phase_margin from pass to fail. In
`.ci/run` on a clean clone it gave no figure at all: the model bench fits the open loop
first, then the slew onset and recovery, and only then prints the phase margin of the
open loop. On the faulty core the onset fit chose the end of its time grid (27 ns at tt)
and the bench stopped, as it must. With the grid run out to 90 ns the next `.ci/run`
stopped the same way at ff_hot on 90 ns. A longer grid only moves the edge.

**Cause.** The figure of the row depends on the loop run and the open-loop fit alone,
but the bench that printed it also had to succeed at every large-signal fit, which a
circuit with a quarter of its Miller capacitance need not allow.

**Fix.** The small-signal part runs as a bench of its own, `python3 -m zaro.model loop`
(bench model_loop): the loop run, the fit of two poles and a zero, and the unity-gain
frequency and phase margin of that fit. The row model_phase_margin reads it. The model
bench still fails on a grid-edge pick, and the onset grid is back to 2 to 27 ns, where
the circuit's own picks (8 and 12 ns) lie inside.

**Run.** `signoff sim signoff/zaro.toml model_loop --corner tt,ss_cold,ff_hot` on the
extracted core with the fault's patch applied: 42.8, 46.8 and 31.4 degrees against the
row's 55. The same bench on the unpatched core at tt: 81.9 degrees.
