# Zaro datasheet

Zaro is a rail-to-rail unity-gain buffer that drives a SAR ADC's 4 pF sampling capacitor.
Figures marked extracted come from the release run, `signoff run signoff/zaro.toml`, in
which the core (everything except the bias generator) is simulated from its extracted
layout, capacitance only, and the bias generator from its schematic. Figures marked
schematic come from `signoff sim signoff/zaro.toml <bench> --schematic` on the same
netlists before layout. No figure here comes from a model: the Verilog-A model is not
built yet. The curves are from `make plots`, the same benches at tt on the extracted core.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.65 V to 1.95 V | one analog supply |
| vss | ground | 0 V | the only substrate tie |
| in | input | 0 V to VDD | specified from 0.15 V to VDD-0.15 V, high impedance (MOS gates) |
| out | output | 0.15 V to VDD-0.15 V | drives the 4 pF sampling capacitor through its switch |

## Figures at each corner (extracted)

Corners: tt is 1.8 V and 27 C, ss_cold is 1.65 V and -20 C with high passives, ff_hot is
1.95 V and 85 C with low passives. Where a figure is swept, the worst point is given.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Systematic offset, Vcm 0.15 V to VDD-0.15 V (mV) | +/-0.25 | -0.008 to -0.004 | 0.001 to 0.002 | -0.200 to -0.074 |
| Offset span (mV, stretch) | 0.1 | 0.004 | 0.001 | 0.126 |
| 3-sigma offset, 300 seeds, at 0.15 V / VDD/2 / VDD-0.15 V (mV) | 6 | | 5.62 / 4.32 / 4.94 | |
| DC open-loop gain at 0.2 V / VDD-0.2 V out (dB) | 90 | 141.9 / 135.8 | 145.0 / 139.3 | 104.0 / 92.9 |
| Gain asymmetry (dB, stretch) | 2 | 6.2 | 5.6 | 11.1 |
| Unity-gain frequency at VDD/2 (MHz) | | 9.6 | 7.6 | 12.1 |
| Unity-gain frequency against mid-rail (%) | +/-20 | -2.3 to +9.9 | -1.3 to +14.2 | -10.7 to +1.2 |
| Phase margin, worst over Vcm (deg) | 55 | 70.1 | 71.7 | 60.0 |
| 0.1% settling, rising and falling step (ns) | 500 | 213 / 231 | 422 / 338 | 126 / 159 |
| Slew rate, rising and falling (V/us) | | 6.7 / 7.6 | 3.1 / 4.7 | 12.6 / 12.6 |
| Quiescent current (uA) | 600 at tt | 324 | | |
| Sampled error, eight levels (mV) | 1 | 0.14 | 0.29 | 0.32 |
| Ready time after 1 us / 20 us ramps (us) | 10 | 0.13 / 0 | 0.66 / 0 | 0.04 / 0 |
| Boost A loop phase margin (deg) | 45 | 62.1 | 60.6 | 63.9 |
| Boost B loop phase margin (deg) | 45 | 54.5 | 58.4 | 58.0 |
| ncasc servo loop phase margin (deg) | 45 | 80.6 | 82.0 | 78.8 |
| Saturation margin of the summing cascodes and output pair (mV) | 0 | 56.6 | 83.9 | 17.5 |

The schematic figures of the same rows, and where each worst case lies, are in the
README's results table. The design targets for the worst corner (60 degrees of phase
margin, 95 dB of gain, a unity-gain frequency within +/-15%) are reached for phase margin
(60.0 degrees at ff_hot) and the unity-gain frequency (-10.7% to +14.2%), and missed for
gain (92.9 dB at ff_hot, VDD-0.2 V out).

The gain asymmetry stretch row is missed at every corner, with the lower gain at VDD-0.2 V
out, where the n pair carries the signal into px1 and px2. At ff_hot the offset bench shows
px2 about 1 mV from px1 there, which points at Boost B's loop gain, but the cause has not
been traced further. The offset span stretch row is missed at ff_hot alone, where that
offset of px2 moves with common mode. The slew rate at ss_cold stays below the 10 V/us of
the dynamic budget in Zaro architecture (section Budgets) because the floating current source carries 1.2 Iu, which the
headroom at ff_hot allows, and settling still meets its row.

## Layout

The core is 114,960 um2 (signoff's figure zaro_core.area_um2). The input stage sits on the
left, the summing stage between Boost A (below) and Boost B (above) in the middle, and the
output stage with its Miller capacitors on the right.

![Core layout](plots/zaro_core_layout.png)

## Curves

The sampled value at the end of each 600 ns acquisition window, after power-up, at tt:

![Sampled value and error against input at tt](plots/function_tt.png)

Systematic offset against common mode at tt:

![Offset against common mode at tt](plots/offset_tt.png)

Phase margin and unity-gain frequency against common mode at tt, on a grid of 10 mV:

![Loop gain across common mode at tt](plots/loop_tt.png)

Settling of the 1 V steps into the sampling capacitor at tt:

![Step response at tt](plots/settle_tt.png)
