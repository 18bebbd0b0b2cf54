# Zaro at the crossings

The three locked corners put slow devices with the cold end, the low supply and high
passives, and fast devices with the hot end, the high supply and low passives. The
crossings below take the other combinations that the supply and temperature ranges of
the Zaro specification allow. Each block's shortest bench ran once at each of them, on
this release's extracted core with the schematic bias generator, by `make crossings`
(configuration `signoff/zaro_crossings.toml`). These runs are outside CI.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot | ss | 1.65 V | 85 C | high |
| ff_cold_low | ff | 1.65 V | -20 C | low |
| ff_hot_low | ff | 1.65 V | 85 C | low |
| ss_cold_rc_low | ss | 1.65 V | -20 C | low |
| ff_hot_rc_high | ff | 1.95 V | 85 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |
| tt_rc_high | tt | 1.8 V | 27 C | high |

## Results

Worst value at each crossing. The block each bench stands for is in brackets.

| Row (block) | Limit | ss_hot | ff_cold_low | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high | tt_rc_low | tt_rc_high |
|---|---|---|---|---|---|---|---|---|
| Systematic offset, mV (input, summing) | +/-0.25 | -0.009 | -0.007 | -0.096 | 0.005 | -0.142 | -0.009 | -0.011 |
| Offset span, mV (stretch) | 0.1 | 0.003 | 0.001 | 0.049 | 0.004 | 0.066 | 0.003 | 0.005 |
| DC gain, dB (summing, boosters) | 90 | 137.0 | 138.6 | 107.8 | 140.3 | 107.5 | 139.3 | 139.0 |
| Gain asymmetry, dB (stretch) | 2 | 3.1 | 1.6 | 7.5 | 3.7 | 6.4 | 2.4 | 2.6 |
| Phase margin, deg (whole loop) | 55 | 77.7 | 71.0 | 67.0 | 70.0 | 75.9 | 71.6 | 78.6 |
| Unity-gain frequency against mid-rail, % (input) | +/-20 | 9.9 | 7.8 | -12.6 | 12.7 | 6.1 | 9.1 | 8.0 |
| Start-up, us (bias generator) | 10 | 0.44 | 0.10 | 0.13 | 0.33 | 0.23 | 0.07 | 0.25 |
| Boost A loop phase margin, deg | 45 | 62.9 | 60.4 | 63.8 | 58.2 | 64.9 | 60.4 | 62.8 |
| Boost B loop phase margin, deg | 45 | 70.5 | 63.7 | 66.3 | 64.2 | 69.6 | 62.4 | 69.4 |
| Servo loop phase margin, deg | 45 | 81.0 | 79.5 | 78.6 | 79.7 | 81.2 | 79.1 | 81.6 |
| Saturation margin, mV (every signal-path device) | 25 | 30.5 | 35.5 | 22.1 | 31.9 | 29.8 | 36.9 | 38.3 |

Every locked row holds at every crossing. ff_hot_low and ff_hot_rc_high come closest on
gain (107.8 and 107.5 dB against 90 dB), and ff_hot_rc_high on offset (-0.142 mV
against 0.25 mV). The two stretch rows behave as at ff_hot: the offset span is met and
the gain asymmetry is missed at the fast hot crossings.

The project's own saturation row (25 mV) is missed at ff_hot_low: the p tail M6 has
22.0 mV at VDD-0.15 V, where the p pair's common source sits closest to vdd and the fast
hot devices need the most overdrive. Mirror P (31.5 mV), summing M4 (27.9 mV) and the
output PMOS (31.8 mV) are next. This is the case of R4.3 in the design review table.
Its fix, M6 at W=80 nf=8 with its diode M15 at W=40 nf=4 (the same ratio, so the same
tail current at a lower saturation voltage), gave 36.9 mV there on the schematic and is
not drawn yet; the p tail's row in the input leaf has no room for three more fingers
inside its ring.

The loop bench at these corners stepped the common mode by 25 mV or less and by 10 mV
or less within 150 mV of each switch level. The whole `make crossings` took 23 minutes
on three cores.

## A bench that ran out of memory

The first `make crossings` lost the loop bench at ss_hot: ngspice was killed (exit code
-9) at about 4.6 GB. The deck kept every node of the extracted core in each of its 274 AC
analyses, and six corners ran at once. The loop bench now saves only the nodes it reads and
drops each pair of AC plots once written, which keeps one run under 150 MB. That was on
the previous release's circuit; the results above come from one `make crossings` with
all seven corners.
