# The CI run took 75 minutes

**Failure.** `.ci/run` on a clean clone took 75 minutes on eight cores against the 30
aimed for. The spec phase of `signoff/zaro.toml` took 2,846 s and its faults check about
25 minutes. Most of it went to three benches: the loop bench (about 1,400 s a corner),
the model bench (about 1,250 s a corner) and the 300 mismatch samples. The times of a
loaded run are about four times those of one run alone.

**Causes.**

- Every step run, in the settle bench and in the model bench, used `tran 0.2n`, which
  in ngspice also caps the time step at 0.2 ns. A step held for 1 us then takes at
  least 5,000 points.
- The model bench ran its 121 recovery candidates as copies in one deck. The time step
  of a deck follows the fastest edge of any copy, and the copies' edges fall at
  different times, so the cost grows with the square of the copies: 600 s for all 121
  at tt, 50 s for 40 and 3.4 s for 10.
- The loop bench stepped the common mode by 10 mV over the whole range (151 points at
  tt), where the plan asks for 25 mV and 10 mV only through each handover. Each point
  costs two operating points with gmin stepping, about 2.5 s, whatever the AC range.
- The planted fault on the model's phase margin reran the whole model bench, and
  failed in it (note model-loop-bench).

**Fixes.**

- Step runs cap the time step at 2 ns (`tran 0.2n 3u 0 2n`). On the settle bench at
  ss_cold (extracted core) the settling times are 326.45 and 372.48 ns as before, in
  15 s against 263 s. At tt, 2 ns against 0.2 ns moved them by 0.08 ns.
- Candidates run ten to a deck. The model bench at tt (`signoff sim signoff/zaro.toml
  model --corner tt`, extracted core) now takes 3 minutes against 15.5, with the same
  picks and the same figures (8.51% on the compared step, 25.19% held out).
- The loop bench steps by 25 mV or less, and by 10 mV or less within 150 mV of each
  switch level, read from the bench's own operating point. At ss_cold (extracted) 91
  points took 314 s and gave 76.3 degrees and +14.7%, the extremes of the 10 mV grid.
- The model's phase margin has a bench of its own (model_loop), which takes seconds.

The function bench keeps its 1 ns step. With 5 ns its sampled errors moved by up to
0.03 mV at tt, and it takes under a minute.

**Run.** `.ci/run` on a clean clone with an empty HOME, eight cores: 1,486 s in all, with
849 s for the spec phase of `signoff/zaro.toml` (every row as before: 18 of 19 met, the
held-out model row missed and pending) and 575 s for its faults check, where the
transistors' loop bench with the Miller units quartered runs two corners, then the third.
