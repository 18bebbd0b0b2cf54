# Zaro datasheet

Zaro is a rail-to-rail unity-gain buffer that drives a SAR ADC's 4 pF sampling capacitor.
Every figure on this page says where it comes from:

- Extracted: the release run, `signoff run signoff/zaro.toml`, in which the core
  (everything except the bias generator) is simulated from its extracted layout,
  capacitance only, and the bias generator from its schematic (its spec phase), with
  the model rows from `signoff sim signoff/zaro.toml model` at each corner on the same
  layout.
- Extracted, outside the release run: noise and supply rejection, from `make datasheet`
  (`signoff sim signoff/zaro.toml noise psrr` at the three corners, same netlists), since
  no row of the specification uses them.
- Schematic: `signoff sim signoff/zaro.toml <bench> --schematic` on the same netlists before
  layout (the README's results table).
- Model: the Verilog-A model `model/zaro.va` with the parameters that the model bench of the
  release run fitted to the extracted core at that corner, or with those of `make records`.

The curves are from `make plots`, the benches at tt on the extracted core.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.65 V to 1.95 V | one analog supply |
| vss | ground | 0 V | the only substrate tie |
| in | input | 0 V to VDD | specified from 0.15 V to VDD-0.15 V, high impedance (MOS gates) |
| out | output | 0.15 V to VDD-0.15 V | drives the 4 pF sampling capacitor through its switch |

## Operating conditions

| Condition | Min | Typ | Max | Notes |
|---|---|---|---|---|
| Supply, vdd to vss | 1.65 V | 1.8 V | 1.95 V | |
| Temperature | -20 C | 27 C | 85 C | |
| Input, specified range | 0.15 V | | VDD-0.15 V | works from rail to rail; the figures on this page hold from 0.15 V to VDD-0.15 V, and an input at either rail is reached slowly, so its sample misses the 1 mV limit of the sampled error within a 600 ns acquisition |
| Load | | 4 pF | | the SAR ADC's sampling capacitor behind a kit transmission gate (nfet W=10 L=0.15, pfet W=20 L=0.15) |
| Source resistance | | 50 ohm to 1 kohm | | as in the benches |

There is no clock, no trim and no enable. The output is ready within 0.56 us of the end of
a 1 us or 20 us supply ramp (extracted, worst over the corners). After a faster ramp it takes
longer.

## Figures at each corner (extracted)

Corners: tt is 1.8 V and 27 C, ss_cold is 1.65 V and -20 C with high passives, ff_hot is
1.95 V and 85 C with low passives. Where a figure is swept, the worst point is given.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Systematic offset, Vcm 0.15 V to VDD-0.15 V (mV) | +/-0.25 | -0.010 to -0.007 | 0.002 to 0.004 | -0.133 to -0.063 |
| Offset span (mV, stretch) | 0.1 | 0.004 | 0.003 | 0.070 |
| 3-sigma offset, 300 seeds, at 0.15 V / VDD/2 / VDD-0.15 V (mV) | 6 | | 5.75 / 4.84 / 5.52 | |
| DC open-loop gain at 0.2 V / VDD-0.2 V out (dB) | 90 | 141.6 / 139.2 | 143.8 / 140.7 | 114.9 / 107.5 |
| Gain asymmetry (dB, stretch) | 2 | 2.5 | 3.2 | 7.5 |
| Unity-gain frequency at VDD/2 (MHz) | | 10.3 | 7.4 | 14.0 |
| Unity-gain frequency against mid-rail (%) | +/-20 | -0.8 to +8.3 | -0.7 to +14.7 | -14.3 to +7.3 |
| Phase margin, worst over Vcm (deg) | 55 | 75.4 | 76.3 | 67.9 |
| 0.1% settling, rising and falling step (ns) | 500 | 209 / 218 | 372 / 326 | 98 / 154 |
| Slew rate, rising and falling (V/us) | | 7.4 / 7.8 | 3.5 / 4.5 | 14.0 / 13.3 |
| Quiescent current (uA) | 600 at tt | 340 | | |
| Sampled error, eight levels (mV) | 1 | 0.14 | 0.36 | 0.28 |
| Ready time after 1 us / 20 us ramps (us) | 10 | 0.15 / 0 | 0.56 / 0 | 0.05 / 0 |
| Boost A loop phase margin (deg) | 45 | 61.5 | 60.8 | 63.4 |
| Boost B loop phase margin (deg) | 45 | 66.0 | 70.1 | 64.9 |
| ncasc servo loop phase margin (deg) | 45 | 80.5 | 81.9 | 78.7 |
| Saturation margin, worst signal-path device (mV) | 25 | 38.3 | 28.7 | 25.4 |
| Input-referred noise density at 1 kHz / 100 kHz (nV/sqrt(Hz), estimate) | | 82.8 / 21.5 | 75.1 / 20.6 | 104.4 / 23.1 |
| Output noise, 1 Hz to 10 MHz (uV rms, estimate) | | 62.2 | 57.0 | 69.8 |
| Supply rejection, vdd, at 1 kHz / 100 kHz (dB) | | 85.4 / 45.7 | 83.3 / 44.1 | 82.5 / 48.3 |
| Supply rejection, vss, at 1 kHz / 100 kHz (dB) | | 86.2 / 46.6 | 83.8 / 44.3 | 82.0 / 49.1 |

The last four rows are from `make datasheet`, not from the release run. The noise rows are
estimates from `.noise` at mid-rail on the continuous-time buffer, with a
noiseless source resistor and the sampling switch on. ngspice's devices make no noise in
transient and there is no periodic noise analysis here, so the noise that the sampling
process folds, and the sampling capacitor's own kT/C (32 uV rms for 4 pF at 27 C), are not
in these figures. The kit's poly resistors make thermal noise in `.noise` and no flicker
noise. Supply rejection is taken with the ripple on the buffer's own supply pin only, at
mid-rail.

Where each worst case lies is in the README's results table. The design targets for the
worst corner are reached for phase margin (67.9 degrees at ff_hot against 60) and gain
(107.5 dB at ff_hot, VDD-0.2 V out, against 95), and the unity-gain frequency stays within
-14.3% and +14.7% (target +/-15%). The 3-sigma offset target of 5.0 mV is missed (5.75 mV
at 0.15 V). The saturation row holds every signal-path device at 25 mV or more, short of
the 50 mV aimed for on the P side at ff_hot (note saturation-recentring).

The gain asymmetry stretch row is missed at every corner, with the lower gain at VDD-0.2 V
out. At ff_hot mirror P carries Ib plus the n pair's tail there, so the P half of the
summing stage is much weaker than the N half, and the class-AB split moves towards the
weaker output device (note stretch-gain-asymmetry, which records three attempts and a
set of summing-stage sizes that meets 2 dB on the schematic, not yet drawn). The offset
span stretch row is met (0.070 mV at ff_hot). The slew rate at ss_cold stays below the
10 V/us of the dynamic budget in Zaro architecture (section Budgets) because Ib is below
the n pair's folded tail current at high common mode; the rising step then overshoots by
76 mV at tt and 91 mV at ss_cold before it settles (note rising-slew-overshoot), and
settling still meets its row.

## Model

`model/zaro.va` is a continuous-time Verilog-A model of the op amp, for OpenVAF (`make model`
compiles it to `build/model/zaro.osdi`). Its ports are vdd, vss, inp, inn and out, in the
order of zaro_opamp, and the buffer ties inn to out. It holds:

- an input offset against common mode, as a table of eleven points from 0.15 V to VDD-0.15 V,
  held at its end values outside that range;
- an open loop with the DC gain a0, two poles and a zero;
- a slew limit for each direction, as a table of seven points against the level of inn, so
  that the slew rate follows the input pair that carries it;
- a slew-onset kick and a slew-recovery memory, which the transistors show as a fast start
  of each edge and as an overshoot or tail after it (in `doc/notes/model-slew-fit.md`);
- an output range near each rail, the quiescent supply current, with the load current
  drawn from the rail that supplies it, and the input current and capacitance.

The model bench (`python3 -m zaro.model`, bench model of `signoff/zaro.toml`) fits every
parameter at the corner that it runs: a unity-gain DC sweep for the offset table, the output
range and the currents, the loop gain at mid-rail from 0.01 Hz to 1 GHz for the poles and
zero, six steps for the slew tables, and two full-range steps (0.35 V to VDD-0.35 V and
0.6 V to VDD-0.6 V) for the onset and the recovery. A slew rate is read where an edge's
output passes a table level after covering 30% of its step, with the input still leading by
more than 0.2 V. So the slew steps run from rail to rail and from each rail to 0.1 V past
mid-rail, and they rate the five inner levels of each direction (the bench fails with
fewer). The two end levels, 0.15 V and VDD-0.15 V, lie within the overdrive of one rail and
within the first 30% of an edge from the other, so they take the rate of their neighbour.
The onset and the recovery are chosen by running one model copy for each candidate against
the transistors' steps. The fitted card is `zaro_fit.mod` in the bench's run folder. The
model and the transistors then take the same 0.35 V to 1.35 V step and back into the
sampling capacitor.

| Figure (model bench, extracted core, see below) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.1% settling, transistors, rising / falling (ns, extracted) | 209 / 218 | 372 / 326 | 98 / 154 |
| 0.1% settling, model, rising / falling (ns, model) | 226 / 209 | 390 / 325 | 99 / 139 |
| Model against transistors, worst edge (%, limit 15) | 8.5 | 4.8 | 9.4 |
| Model against transistors on steps no fit uses (%, limit 15) | 25.2 | 54.2 | 27.8 |
| Phase margin of the fitted loop at mid-rail (deg, model) | 81.9 | 83.2 | 77.8 |
| Unity-gain frequency of the fitted loop (MHz, model) | 10.2 | 7.8 | 13.9 |

The figures come from `signoff sim signoff/zaro.toml model` at each corner on this
layout, the run that `make records` makes.
The model's phase margin is that of mid-rail; the phase-margin row takes the worst over
common mode (67.9 degrees at ff_hot, towards VDD-0.15 V). Its row (model_phase_margin)
reads a bench of its own, `python3 -m zaro.model loop` (bench model_loop), which runs the
loop and fits the open loop alone, so it gives a figure even where a large-signal fit
fails. The held-out steps miss their
15% (note model-holdout), and the row stands in `signoff/pending`.

Records too long for CI run on the model (`make records`, results in
`doc/model_records.md`): over a slow ramp from 0.15 V to VDD-0.15 V sampled 1,024 times onto
4 pF, the worst error is 0.05, 0.33 and 0.16 mV at tt, ss_cold and ff_hot (model cards
fitted to this release's extracted core). At ss_cold the
worst samples lie near 0.92 V, just above mid-rail, where a step of about 0.1 V from the
reset level leaves a slow tail. The transistors' function bench shows the same tail at that
level (0.29 mV after 600 ns at 0.92 V, extracted, previous release). Settling against
the input level is tabled there for steps from 10 mV to 1.5 V. At ff_hot the model's own
offset there (-0.079 mV) lies outside the 0.1% band of the steps of 50 mV and less, so
those have no settling time.

The model has these limits. Its poles are fitted with the sampling capacitor and its switch
as the load, so another load does not move them. One card holds one corner, with no
temperature or supply coefficient inside it. It has no noise and no supply rejection. The
offset table stops at 0.15 V and VDD-0.15 V and holds its end values beyond. After the
rising slew at tt the transistors overshoot by 75 mV at 156 ns and the model by 82 mV at
167 ns, because its slew lags the transistors' from the first 20 ns of the edge, as the
step response below shows (model bench at tt, extracted core and model).

## Layout

The core is 222 x 166 um, 37,018 um2 (signoff's figure zaro_core.area_um2), drawn by hand
from explicit scripts. Boost A, the input stage and Boost B stand in the left column, the
summing stage in the middle and the output stage on the right, with the Miller array
between its PMOS and NMOS rows. `doc/core_layout.md` gives the floor plan, the matching of
each group and the matched-net table from the extraction.

![Core layout](plots/zaro_core_layout.png)

## Curves

The sampled value at the end of each 600 ns acquisition window, after power-up, at tt:

![Sampled value and error against input at tt](plots/function_tt.png)

Systematic offset against common mode at tt:

![Offset against common mode at tt](plots/offset_tt.png)

Phase margin and unity-gain frequency against common mode at tt:

![Loop gain across common mode at tt](plots/loop_tt.png)

Settling of the 1 V steps into the sampling capacitor at tt:

![Step response at tt](plots/settle_tt.png)

The same steps on the transistors (extracted core) and on the model fitted to them at tt:

![Step response, model against transistors, at tt](plots/model_tt.png)
