# Zaro

Zaro is a rail-to-rail unity-gain buffer for SKY130. It drives the 4 pF sampling capacitor
of a SAR ADC from an input anywhere between 0.15 V and VDD-0.15 V, on one supply from 1.65 V
to 1.95 V and from -20 C to 85 C. Its systematic offset stays under 0.25 mV over that range
without trim, chopper or clock, because the offset is removed where it starts: the mirrors of
the summing stage see equal drain voltages at every common mode.

```
             nbias pbias pcasc pcasc_a ncasc_fixed vref_a vsw_p vsw_n        ncasc (servo, holds nx1 at vref_a)
   zaro_bias  ---+-----+-----+-----+--------+--------+-----+-----+------------+
                                                                           |
   +------------------------------- zaro_core ---------------------------------------------+
   | in --> zaro_input -- n pair --> px1 px2 --> zaro_summing ---- op, on ----> zaro_output --> out
   |        n and p lvt   p pair --> nx1 nx2     mirrors P and N, cascodes,     class-AB, output   |
   |        pairs, two                           floating source and its bias   pair, Miller caps, |
   |        tail switches                          ^ bb          ^ ba           pcasc_sum replica  |
   |                              zaro_boost_b (px2 follows px1)  zaro_boost_a (nx2 held at vref_a)|
   +-----------------------------------------------------------------------------------------------+
   inn <-------------------------------------------------------------------------------------- out
```

The op amp is two-stage, after Hogervorst, Tero, Eschauzier and Huijsing ("A compact
power-efficient 3 V CMOS rail-to-rail input/output operational amplifier for VLSI cell
libraries", IEEE Journal of Solid-State Circuits, 1994) and after the low-voltage op amp
with a floating current source and gain-boost amplifiers in this project's references
(sections II to V). Complementary nfet_01v8_lvt and pfet_01v8_lvt pairs fold into two
wide-swing cascode mirrors. Two current switches move one pair's tail to the other pair
near each rail, so the input Gm and the unity-gain frequency stay flat across common mode.
Boost A holds the right NMOS cascode's source nx2 at vref_a, a slow servo in the bias
generator holds the left one (nx1) at the same level, and Boost B makes px2 follow px1.
The class-AB output follows Monticelli ("A quad CMOS single-supply op amp with
rail-to-rail output swing", IEEE Journal of Solid-State Circuits, 1986), with Miller
capacitors from the output to both output gates through nulling resistors. The P cascode
level, pcasc_sum, is a replica of the output PMOS's source-gate voltage, so the P side keeps
its headroom at ff_hot. Each input tail takes its gate from a local diode at a lower
density than the bias lines, so the tails stay saturated near the rails.

## Results

The spec phase of `signoff run signoff/zaro.toml` in `.ci/run` on a clean clone at the
three locked corners: tt (1.8 V, 27 C), ss_cold (1.65 V, -20 C, passives high) and ff_hot
(1.95 V, 85 C, passives low). zaro_core is simulated from its extracted layout
(capacitance only) and zaro_bias from its schematic. signoff's own table marks these rows
"on the schematic" because the bias generator is not drawn; the run's `cells.spice` holds
the extracted core. Each figure is the worst over every point and corner, and the
previous release's figure (also extracted) is given beside it.

| Row | Limit | This release | Where | Previous release |
|---|---|---|---|---|
| Systematic offset, Vcm 0.15 V to VDD-0.15 V | within +/-0.25 mV | -0.133 mV | ff_hot | -0.200 mV |
| 3-sigma offset at 0.15 V, VDD/2, VDD-0.15 V (300 seeds) | within +/-6 mV | 5.75, 4.84, 5.52 mV | ss_cold | 5.62, 4.32, 4.94 mV |
| DC open-loop gain at 0.2 V and VDD-0.2 V out | 90 dB or more | 107.5 dB | ff_hot, 1.75 V out | 92.9 dB |
| Phase margin, unity gain into 4 pF | 55 deg or more | 67.9 deg | ff_hot | 60.0 deg |
| Unity-gain frequency against mid-rail | within +/-20% | -14.3 to +14.7% | ff_hot, ss_cold | -10.7 to +14.2% |
| 0.1% settling, 0.35 V to 1.35 V and back | 500 ns or less | 372 ns | ss_cold | 422 ns |
| Quiescent current at 1.8 V, 27 C, tt | 600 uA or less | 340 uA | tt | 324 uA |
| Sampled error, power-up and eight levels (main function) | 1 mV or less | 0.14 mV at tt, 0.36 mV at all corners | ss_cold | 0.14 mV, 0.32 mV |
| Start-up after 1 us and 20 us supply ramps | 10 us or less | 0.56 us | ss_cold | 0.66 us |
| Boost A, Boost B and servo loop phase margins | 45 deg or more | 60.8, 64.9, 78.7 deg | ss_cold, ff_hot, ff_hot | 60.6, 54.5, 78.8 deg |
| Saturation margin, every signal-path device of the extracted core (own row) | 25 mV or more | 25.4 mV | ff_hot, output PMOS | replicas only: 17.5 mV (0 mV row) |
| Offset span (stretch) | 0.1 mV or less | 0.070 mV | ff_hot | 0.126 mV (not met) |
| Gain asymmetry between output halves (stretch) | 2 dB or less | 7.47 dB (not met) | ff_hot | 11.1 dB (not met) |
| Model against transistors, 0.1% settling (model bench) | within 15% | 9.4% (8.5, 4.8, 9.4%) | ff_hot | 9.2% |
| Model against transistors on steps no fit uses (own row) | within 15% | 54.2% (not met; 25.2% at tt, 27.8% at ff_hot) | ss_cold | not measured |
| Phase margin of the fitted model (own row) | 55 deg or more | 77.8 deg | ff_hot | 76.6 deg |

Every binding row is met on the extracted core at all three corners. The drawn core
(`signoff run signoff/zaro_core.toml`) has zero DRC errors in both decks, an LVS match, an
area of 37,018 um2 (222 x 166 um), and meets its own row (offset of the core alone at
mid-rail, within 0.25 mV), and its planted layout fault (a via left out of the core
script) fails LVS. The three circuit faults (the servo bypass, and the Miller units cut to
a quarter against the transistors' and the model's phase margin) each turn their row from
pass to fail in the same `.ci/run`. The gain-asymmetry stretch row is missed;
signoff prints it and gates nothing on it, and `signoff/pending` lists it with its best
figure and three recorded attempts (note stretch-gain-asymmetry).

The saturation bench (`python3 -m zaro.saturation`) finds each signal-path device of the
netlist by its terminal nets and reads its own vds and vdsat at 0.15 V, VDD/2 and
VDD-0.15 V. Its worst margins by group at ff_hot are 30.0 mV for the input tails and
pairs, 27.4 mV for mirror P, 62.2 mV for mirror N, 28.9 mV for the summing cascodes,
66.2 mV for the boosters' output branches and 25.4 mV for the output pair. The 50 mV aimed
for is not reached on the P side at ff_hot (note saturation-recentring).

The datasheet in `doc/datasheet.md` has the curves and the figures at each corner, with
noise, supply rejection and the model, `doc/core_layout.md` the floor plan and the
matched-net table, `doc/design_review.rst` the review table, and `doc/notes/` the design
notes. `doc/model_records.md` (the long records on the model) and `doc/crossings.md` (the
shortest benches at the crossings of the ranges in the Zaro specification) were made on
this release's extracted core. Every locked row holds at every crossing. The project's own
saturation row misses at one crossing (22.0 mV at ff, 1.65 V, 85 C, low passives, the p
tail at VDD-0.15 V), which `signoff/pending` lists.

## Set-up and use

The project needs these tools on the machine: `signoff` (the sign-off command, whose last
line is the verdict; only SIGNOFF PASS is signed off), ngspice, OpenVAF, xschem, Magic,
Netgen, KLayout, GNU make, Python 3.11 or later with venv, and the SKY130 kit under `PDK_ROOT`
(default `/opt/pdk`). Python packages (numpy, matplotlib, pytest) are installed by the
Makefile into `build/venv`.

Two commands do the whole set-up on a fresh clone:

```
make function    # main job: netlists, power-up and eight samples at tt, plot in build/function_tt.png
make test        # pytest, then signoff run on signoff/zaro_core.toml and on signoff/zaro.toml
```

The core's run ends in SIGNOFF PASS. The buffer's run lists the model_holdout row in
`signoff/pending`, so its verdict is SIGNOFF OPEN while that row is missed. `make test`
exits 0 on SIGNOFF OPEN, because signoff itself exits 0 when everything that failed is
listed in `signoff/pending`, so the last line of each run is the verdict to read.
`.ci/run` installs the system packages, prints `signoff/pending` and runs `make test`.

In `.ci/run` on a clean clone with an empty HOME here (eight cores), the whole run took
1,486 s (25 minutes): about a minute for set-up, pytest and the core's run, 849 s for the
spec phase of the buffer's run and 575 s for its faults check. The 300 mismatch samples
and the loop bench take most of the spec phase, and the transistors' loop bench with the
Miller units quartered most of the faults check (note ci-run-time).

Results land in `build/signoff/NAME/`: `report.json` with the verdict and every figure,
`spec/table.md` and `spec/values.csv` with the rows, and one folder for each bench and
corner with its deck, log and records (for example `build/signoff/zaro/spec/loop/ff_hot/`).
The drawn core's DRC, LVS and extraction logs are under `build/signoff/zaro_core/`.

To run one bench at one corner while designing:

```
make netlists layout
signoff sim signoff/zaro.toml loop --corner ff_hot               # on the extracted core
signoff sim signoff/zaro.toml loop --corner ff_hot --schematic   # on the schematic
```

Other targets: `make layout` draws the five leaves and the core into `build/layout/`, `make
layout_plot` writes `doc/plots/zaro_core_layout.png`, `make model` compiles the Verilog-A
model to `build/model/zaro.osdi`, `make plots` remakes the curves in `doc/plots/` at tt,
`make records` fits the model at the three corners and writes `doc/model_records.md`, and `make
crossings` runs each block's shortest bench at the crossings.

To use the model in a deck of your own, load it with `pre_osdi build/model/zaro.osdi` in the
control block, include a fitted card (`zaro_fit.mod` in the model bench's run folder, for
example `build/signoff/zaro/spec/model/tt/zaro_fit.mod`), and place the op amp as
`nbuffer vdd vss inp inn out zaro_fit`, with `inn` tied to `out` for the buffer.

## Files

| Path | Contents |
|---|---|
| `cells/` | the six leaf cells as xschem schematics, all drawn by hand |
| `spice/` | `zaro_core` (the five drawn leaves and the wires between them), `zaro_opamp` (bias generator, core and the wires between them) and `zaro_buffer`, hand-written |
| `layout/` | one Magic Tcl script for each leaf and one for the core, every device and wire at coordinates written in the script, with a few shared procedures in `lib.tcl`; `plot_core.py` draws the layout picture |
| `benches/` | one ngspice deck per bench, and the ADC sampling switch |
| `model/` | the Verilog-A model, `zaro.va`, hand-written |
| `zaro/` | measurement code that the benches call through `post`, the model bench and its fits (`model`, `fit`), the model records and the plots |
| `tests/` | pytest of the measurement code, inputs in `tests/cases/` with their generator, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations (`zaro`, `zaro_core`, `zaro_crossings`), the locked limits and the list of open items |
| `doc/` | datasheet, core layout and its matched-net table (`core_layout.md`), design review, crossings, plots and design notes |
