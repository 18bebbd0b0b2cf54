# Gain at VDD-0.2 V short of the gain at 0.2 V

The open-loop gain of Zaro can be written as

```
A = Gm1 * (gm_P + r * gm_N) / ((G_P + r * G_N) * g_out)
```

Gm1 is the transconductance of the input pairs. G_P and G_N are the conductances that the
right branches of the summing stage present at op and on (M4 over mirror P with Boost B, M8
over mirror N with Boost A). gm_P, gm_N and g_out belong to the output pair. The class-AB pair
in zaro_output ties on to op, so the two gates swing together, and r is the ratio of the swing
at on to the swing at op. It is close to the ratio of the class-AB PMOS's gm to the class-AB
NMOS's gm.

Because the buffer's input follows its output, the p pair carries the signal at 0.2 V out and
the n pair at VDD-0.2 V. Mirror N then carries Ib plus the p pair's tail at the bottom, and
mirror P carries Ib plus the n pair's tail at the top. G_P roughly doubles from the bottom to
the top and G_N roughly halves. With two equal halves the changes would cancel.

| Term at ff_hot, today's circuit | 0.2 V out | VDD-0.2 V out | Share of the gap |
|---|---|---|---|
| Gm1 | 299 uS | 358 uS | -1.6 dB |
| G_P | 17.4 nS | 34.3 nS | |
| G_N | 1.32 nS | 0.61 nS | |
| r | 1.34 | 0.79 | |
| First stage, 1/(G_P + r G_N) | 154.3 dBohm | 149.2 dBohm | 5.2 dB |
| gm_P and gm_N | 1.67 and 2.31 mS | 1.65 and 2.26 mS | |
| g_out | 133 uS | 151 uS | |
| Output stage, (gm_P + r gm_N)/g_out | 31.1 dB | 27.1 dB | 4.0 dB |
| Open-loop gain | 115.0 dB | 107.4 dB | 7.6 dB |

At ff_hot the P half is thirteen times weaker than the N half. Mirror P and M4 share the 0.31
to 0.34 V that the output PMOS leaves below vdd, and at the top mirror P runs 63 uA with 26 mV
of margin (gds 96 uS against 36 uS at the bottom). G_P alone sets the first stage, so its
doubling goes straight into the gap. The output stage loses the rest. The class-AB loop gives
whichever output device is near triode more gate drive, so r falls from 1.34 to 0.79 and the
signal at the top goes mostly through the output PMOS, whose gm is the smaller. The n pair's
larger Gm gives 1.6 dB back. At tt the P half has room, G_P at 0.2 V out is only 1.8 times G_N,
the N half cancels most of the first-stage gap, and the figure is 2.7 dB.

The terms come from a copy of the gain bench's deck with zero-volt sources in the drains of
summing M4 and M8 and a test current into op, at the bench's 0.1 Hz. The gains they predict
agree with the bench within 0.01 dB at ff_hot.

## Attempts

Every figure below is schematic, from `signoff sim signoff/zaro.toml gain --corner C
--schematic` and `signoff sim signoff/zaro.toml saturation --corner ff_hot --schematic` on
copies of today's netlists with the sizes given. Today's circuit is the re-centred one (mirror
P at W=288 nf=24 L=1.25, M4 at W=84 nf=7 L=0.5, the output PMOS at W=640 nf=32 L=1 and the
pcasc_sum replica M12 at W=340 nf=17 L=0.35). It gives 7.62 dB at ff_hot, 2.73 dB at tt and
3.34 dB at ss_cold, with a worst saturation margin of 26.1 mV at ff_hot (mirror P at 1.80 V).
A positive asymmetry means that the gain at 0.2 V is the higher one.

1. Mirror P's current range and room. Resizing mirror P alone cannot help, because its room is
   fixed from both sides. The right P cascode needs px2 above op, and the left cascode M3 needs
   room between px1 and pg, so a wider mirror P (lower VSG) starves M3 at the bottom and a
   longer one saturates late at the top. W=360 nf=30 L=1.25 (with its bias replica M11 at W=180
   nf=15) gave 7.37 dB, and L=1.5 and L=2 widened the gap to 8.2 and 9.4 dB because a longer
   mirror raises the gain at the bottom more than at the top. What does help is a larger Ib,
   which narrows the mirror's current range from 2.1:1. The floating source's PMOS M5 went
   from W=10 to W=14, mirror P to W=432 nf=36 (M11 W=216 nf=18) for room at the top, and the N
   cascodes M7 and M8 to W=40 nf=4 for room at the top. The gap fell to 4.50 dB, but M4 at
   W=84 L=0.5 then had only 14.1 mV of margin at 0.15 V.
2. M4's shape. A longer M4 raises its intrinsic gain, and it also lowers bb, which gives Boost
   B's output cascode room (67 mV of margin at 0.2 V out today, 134 mV at W=336 L=2) and so
   more gain. Once the P half is strong enough the N half starts to count, so the gap closes
   at ff_hot and turns over at tt and ss_cold. W=336 nf=28 L=2 gave 5.05 dB at ff_hot, with Boost B's loop at
   75.8 degrees (`signoff sim signoff/zaro.toml cascode --corner ff_hot --schematic`) and its
   unity-gain frequency down from 35 to 8 MHz. W=504 nf=42 L=3 gave 4.74 dB. Boost B's M6 and
   M7 at W=80 L=1.5 added 0.6 dB, but that is the size that once took Boost B's loop to 31
   degrees at tt (see the note "Boost B short of its output range at ff_hot"), so it was not
   kept.
3. Class-AB drive. The split of the class-AB current moves because the class-AB devices run
   at a high gm/Id. With M3, M4 and their stack replicas M6 and M9 at L=4 (stack M5 at W=36
   nf=2 and M8 at W=3.6 to keep the quiescent current), r stays between 1.04 and 0.89 at ff_hot
   and the output-stage share falls from 4.0 to 2.0 dB. The class-AB pair then no longer ties
   op to on at the unity-gain frequency, and the loop bench at ff_hot
   (`signoff sim signoff/zaro.toml loop --corner ff_hot --schematic`) gave a phase margin of
   64.1 degrees but a unity-gain frequency from -25.4 to +31.0 % of its mid-rail value, which
   breaks the flatness row. A wider or longer output PMOS (W=800 nf=40, or W=960 nf=48 L=1.5,
   with the stack replica left as it is) gave 7.56 and 6.43 dB. The wider one lifts op and
   leaves M4 with 23 mV at 0.2 V out.

| Attempt | ff_hot, dB (gain at 0.2 V and VDD-0.2 V) | tt, dB | ss_cold, dB | Worst margin at ff_hot |
|---|---|---|---|---|
| Today's circuit | +7.62 (115.0, 107.4) | +2.73 | +3.34 | 26.1 mV, mirror P |
| 1, mirror P W=360 | +7.37 (115.0, 107.7) | | | 25.2 mV, M3 |
| 1, larger Ib | +4.50 (111.0, 106.5) | +1.26 | +2.29 | 14.1 mV, M4 (fails) |
| 2, M4 W=336 L=2 | +5.05 (125.8, 120.8) | -2.56 | -2.17 | 26.1 mV, mirror P |
| 2, M4 W=504 L=3 | +4.74 (126.3, 121.6) | | | 26.1 mV, mirror P |
| 3, class-AB at L=4 | +6.22 (114.2, 108.0) | +2.00 | +2.68 | 26.0 mV, output PMOS |
| 1, 2 and 3 together | +1.37 (110.0, 108.7) | -1.21 | +0.15 | 29.6 mV, M3 |

The three together (the larger Ib of attempt 1, M4 at W=336 nf=28 L=0.75 and the class-AB
sizes of attempt 3) meet 2 dB at every corner, but the class-AB change again breaks the
flatness row (-22.3 to +23.1 % at ff_hot and -10.1 to +25.4 % at tt), and the phase margin at
ff_hot falls to 57.7 degrees.

## Result

Attempts 1 and 2 without the class-AB change meet the row on the schematic once Ib goes a
little further. Every change is in zaro_summing:

| Device | Today | New |
|---|---|---|
| M1, M2 (mirror P) | W=288 nf=24 L=1.25 | W=432 nf=36 L=1.25 |
| M4 (right P cascode) | W=84 nf=7 L=0.5 | W=252 nf=21 L=0.75 |
| M5 (floating source, PMOS) | W=10 nf=1 L=0.5 | W=18 nf=2 L=0.5 |
| M7, M8 (N cascodes) | W=20 nf=2 L=0.5 | W=40 nf=4 L=0.5 |
| M11 (floating source bias) | W=144 nf=12 L=2 | W=216 nf=18 L=2 |

Ib goes from 30 to 41 uA at ff_hot, so mirror P runs from 41 to 70 uA instead of 30 to 63 uA,
and G_P changes by 7 % from the bottom to the top instead of 97 %. The first-stage share is
then 0.0 dB at ff_hot and -2.9 dB at tt, where the N half now leads. What is left is the
output-stage share of 2.5 to 3.2 dB, less the input pairs' 1.2 to 1.6 dB.

| Row (schematic) | Today, ff_hot / tt / ss_cold | New, ff_hot / tt / ss_cold |
|---|---|---|
| Gain asymmetry | +7.62 / +2.73 / +3.34 dB | +1.66 / -1.69 / -0.17 dB |
| Gain at 0.2 V and VDD-0.2 V, ff_hot | 115.0 and 107.4 dB | 111.0 and 109.3 dB |
| Phase margin | 68.3 / 75.8 / 77.2 deg | 62.9 / 71.9 / 73.5 deg |
| Unity-gain frequency against mid-rail | -13.3 to +7.1 / -0.8 to +8.2 / -0.8 to +14.0 % | -11.5 to +4.7 / -0.9 to +6.1 / -1.1 to +11.3 % |
| Saturation margin | 26.1 / 38.3 / 28.8 mV | 27.1 / 38.3 / 28.8 mV |
| Systematic offset | -0.136 / -0.010 / +0.004 mV | -0.171 / -0.012 / +0.005 mV |
| Offset span, ff_hot | 0.072 mV | 0.057 mV |
| 3-sigma offset at 0.15 V, VDD/2, VDD-0.15 V, ss_cold | 5.34, 5.34, 6.06 mV | 5.87, 5.38, 5.91 mV |
| Settling | 144 / 210 / 338 ns | 138 / 198 / 319 ns |
| Quiescent current, tt | 339 uA | 329 uA |
| Sampled error (function bench) | 0.78 / 0.65 / 0.61 mV | 0.83 / 0.67 / 0.60 mV |
| Start-up | 0.05 / 0.15 / 0.52 us | 0.05 / 0.18 / 0.61 us |
| Boost A, Boost B and servo loops, ff_hot | 64.6, 75.7, 78.9 deg | 70.4, 73.8, 78.7 deg |

Each figure is from `signoff sim signoff/zaro.toml BENCH --corner C --schematic` (gain, loop,
saturation, offset, mismatch, settle, supply, function, startup, cascode). The booster loops
keep 67.8 degrees or more at tt and ss_cold as well. Note that today's circuit already misses
the 3-sigma row at VDD-0.15 V on the schematic (6.06 mV), and the new sizes bring it back to
5.91 mV.

The margin to the limit is 0.3 dB at ff_hot and at tt, and it rests on Ib. One step of Ib
either side (M5 at W=16 or W=20) gives 2.69 dB at ff_hot or 2.25 dB at tt, and W=20 also takes
mirror P under 25 mV at 1.80 V. M4 is a finer knob. At W=336 L=0.75 it gives 1.89, 1.65 and
0.11 dB, with the loop and saturation rows met (phase margin 62.5 degrees, flatness -12.1 to
+5.0 % and margin 27.1 mV at ff_hot).

## Still open

The release run on the extracted core of today's sizes (`signoff run signoff/zaro.toml`)
gives 7.47, 2.48 and 3.17 dB at ff_hot, tt and ss_cold, so the stretch row stays in
`signoff/pending` until the sizes above are drawn. The figures of the attempts are
schematic figures. Mirror P, M4, M5, M7, M8 and M11 grow, so cells/zaro_summing.sch
and layout/zaro_summing.tcl must follow before the extracted core can be judged, and the extra
area of mirror P and M4 above the pairs must be placed. The model bench, the crossings and the
extracted run were not made with these sizes. The largest term left is the class-AB split. A
lower gm/Id in the class-AB devices cures it at DC but loosens op from on at the unity-gain
frequency, so a cure there has to keep the class-AB pair's gm near today's value, for example
with more class-AB current rather than longer devices.
