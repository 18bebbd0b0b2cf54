Design review
=============

The design document Zaro architecture was reviewed against Zaro specification before
design work started (DR1 to DR10), again from a second reading (DR11 to DR13, and R2.1
to R2.3 for its layout section), and the first sized circuit had a review by reading
(DR14 to DR17). The first circuit was then measured at a design review: operating
points at the three corners and three common-mode levels, a 300-seed mismatch run and
a sensitivity sweep (RC1 to RC7). The re-centred circuit changed the architecture, so
its changes were read once more by a reviewer who saw only those two documents and a
list of the changes (R3.1 to R3.6).

Each row names the case that fails, how bad it is, what was done and what covers it
now. Unless a row says otherwise, its figures come from the release run: ``signoff
run signoff/zaro.toml`` at tt, ss_cold and ff_hot with zaro_core simulated from its
extracted layout and zaro_bias from its schematic. signoff's table labels these rows
"on the schematic" because the bias generator is not drawn; the run's ``cells.spice``
shows the extracted core. Figures marked "first circuit" are from the schematic
netlists of commit 9374032.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A single current switch that moves only the p-pair's tail leaves the
       p-pair alone at 0.15 V, so Gm and the unity-gain frequency fall about
       50% below mid-rail (57% at ss_cold). A 1:3 steering mirror overshoots by
       about 30% at the pairs' real inversion level.
     - blocking
     - Two switches, each with its own replica level (vsw_n above vss, vsw_p
       below vdd from zaro_bias), each steering its tail to the other pair
       through a 1:k mirror. k is 1.8 both ways, set with the loop bench at
       ss_cold and ff_hot. The unity-gain frequency stays within -10.7% and
       +14.2% of its mid-rail value.
     - loop bench, ugf_dev_pct and pm_deg on a 10 mV grid from 0.15 V to
       VDD-0.15 V at every corner (rows ugf_flatness, phase_margin)
   * - DR2
     - nx1 set by an open-loop replica drifts 10 to 40 mV from vref_a because
       the floating current source's current follows common mode, which gives
       0.25 to 1 mV of offset while Boost A holds nx2 at vref_a.
     - blocking
     - A slow servo in zaro_bias drives ncasc, the left NMOS cascode gate, and
       holds nx1 at vref_a. Boost A keeps its fixed reference. nx1 and nx2 now
       differ by 0.08 mV or less, and the servo loop has 78.8 degrees of phase
       margin or more.
     - offset bench with nx_diff_mv and px_diff_mv printed (rows offset,
       offset_span), cascode bench pm_servo_deg (row servo_stability), and the
       planted fault servo_bypass, which fails the offset row
   * - DR3
     - The dynamic budget did not follow from the tails. The unity-gain
       frequency came out at 25 to 49 MHz and the output pole fell below the
       crossover.
     - blocking
     - The Miller capacitance is set from the measured Gm: four 16 x 16 um
       units of cap_mim_m3_1 on each side, in series with a 2.4 kohm nulling
       resistor. The unity-gain frequency at mid-rail is 9.6 MHz at tt, 7.6 MHz
       at ss_cold and 12.1 MHz at ff_hot, with 60.0 degrees of phase margin or
       more.
     - loop bench at every corner (row phase_margin), and the planted fault
       miller_quarter, which fails that row
   * - DR4
     - The mismatch budget used the nfet matching constant for the p-pair. At
       40 um2 the p-pair alone gives 7.9 mV of 3-sigma offset at 0.15 V.
     - serious
     - p-pair devices of 130 um2 (W=65 L=2), n-pair devices of 40 um2. The
       3-sigma offset at 0.15 V is 5.62 mV with 300 seeds.
     - mismatch bench vos_low_mv at ss_cold, 300 fixed seeds (row
       offset_3sigma_low)
   * - DR5
     - Nine common-mode points 170 to 200 mV apart step over both handovers,
       so a gm bump and its phase-margin dip are never printed.
     - serious
     - The loop bench steps the common mode by 10 mV over the whole range.
     - loop bench at every corner (rows ugf_flatness, phase_margin)
   * - DR6
     - With Ib below the pair current, the right cascode cuts off once one pair
       drives, slew falls to Ib/Cm and the boosters rail.
     - serious
     - Partly fixed. The booster outputs are clamped short of the rails, and
       Ib now follows Iu (R3.4). The slew rate at ss_cold is 3.1 V/us
       rising and 4.7 V/us falling, below the 10 V/us of Zaro architecture (section Budgets), and settling
       takes 422 ns there against 500 ns. The model has a slew table for each
       direction against the level of inn, which follows the pair that carries
       the slew, and a recovery term for the boosters' return from their rails.
       Its settling is within 9.2% of the transistors at every corner.
     - settle bench printing slew rates and the booster outputs (row settling),
       and the model bench (row model_agreement)
   * - DR7
     - Kind models runs no DRC or LVS, so a drawn block would never be judged
       and the layout fault would have nothing to fail.
     - serious
     - The core is one drawn cell with a configuration of kind analog,
       ``signoff/zaro_core.toml``, with the three corners and one row on the
       core alone (core_offset). DRC is clean in both decks and LVS matches.
     - ``signoff run signoff/zaro_core.toml`` clean, and with the planted
       fault core_missing_via, which LVS refuses
   * - DR8
     - On a slow supply ramp the output tracks before the ramp ends, so a time
       measured from the ramp's end is negative or has no crossing.
     - serious
     - t_ready is measured from the end of the ramp to the last time the error
       exceeds 1 mV, and is 0 when it never does after the ramp. Ramps of 1 us
       and 20 us. The worst is 0.66 us at ss_cold. The model's settling error
       is printed as the magnitude of the worse edge.
     - startup bench at every corner (row startup), and the pytest cases of
       ``zaro.measure.ready_time``, including an output already in band at the
       ramp's end, and of ``zaro.fit.settle_error_pct``, with a faster model
       (row model_agreement)
   * - DR9
     - Halving the Miller capacitance may leave 59 degrees of phase margin, so
       the planted fault would not be caught.
     - minor
     - The planted fault cuts every Miller unit to 8 x 8 um, a quarter, and
       redraws the core. It fails the phase-margin row (36.5 degrees at
       ss_cold), and a second entry of the same patch fails the phase margin of
       the model fitted to it (39.5 degrees at ff_hot, against 55), so one
       circuit fault moves a figure of the model.
     - the faults check of ``signoff/zaro.toml`` (miller_quarter and
       miller_quarter_model)
   * - DR10
     - A 100 us ramp takes about 9 minutes a corner, against a 30-minute CI.
     - minor
     - The slow ramp is 20 us, and longer sweeps are make targets (``make
       crossings``, ``make plots``). The long records of the model (a ramp
       sampled 1,024 times, settling against step size) are ``make records``.
     - wall time of ``.ci/run``
   * - DR11
     - Leaves drawn and checked one by one leave the wires between them in no
       extracted netlist, and a swapped connection between leaves is never
       seen by LVS.
     - serious
     - The five leaves are placed and wired in one core, ``zaro_core``, which
       is extracted and checked whole. Every locked row is taken on its
       extracted netlist.
     - ``signoff/zaro_core.toml`` (lvs, pex) and the release run
   * - DR12
     - A start-up time taken from the output's last exit from the 1 mV band is
       0 for a buffer that never starts and for one whose bias wakes late.
     - serious
     - The figure is the last time the error exceeds 1 mV, measured from the
       ramp's end, and the measurement fails when the error still exceeds
       1 mV at the end of the record. The record runs 30 us past the ramp.
     - startup bench at every corner (row startup), and the pytest cases for
       an output that never enters the band and one that enters late
   * - DR13
     - Mirrors large enough for the mismatch budget put a pole near the
       unity-gain frequency on ng and pg, since the left branch's signal passes
       through both.
     - serious
     - Mirror N keeps 48 um2 with about 1.7 kohm of degeneration. Mirror P is
       576 um2 (W=288 L=2), sized with the loop at ff_hot: 60.0 degrees there.
     - loop bench (row phase_margin) and mismatch bench (rows
       offset_3sigma_low, _mid, _high)
   * - DR14
     - Mirror N's degeneration drops about 0.1 V, which at ss_cold and 0.15 V
       could leave mirror N and the floating current source in triode.
     - serious
     - Did not hold on the first circuit (operating point at ss_cold). The
       floating source now has its own replica stacks (note class-ab-quiescent-spread), so its
       headroom was read again by R3: 0.30 V and 0.40 V at ss_cold.
     - offset, gain and loop benches at ss_cold
   * - DR15
     - A hand estimate put mirror P's gm at two times the input Gm at 0.15 V
       and the 3-sigma offset at 8.4 mV after the degeneration.
     - serious
     - Superseded by RC2. The 300-seed figures are 5.62, 4.32 and 4.94 mV.
     - mismatch bench at ss_cold, 300 seeds
   * - DR16
     - The folding-node levels came from Iu times a resistor and rose with
       temperature while the output devices' gate voltages fell, so the right
       cascodes lost their drain-source voltage at ff_hot.
     - serious
     - Recorded as fixed on the first circuit, and it was not (RC1). Fixed by
       RC1.
     - headroom bench (row saturation)
   * - DR17
     - With 4.1 pF of Miller capacitance the slew rate at ss_cold falls below
       the 10 V/us of the dynamic budget.
     - minor
     - Still so: 3.1 V/us rising at ss_cold. The settling row is met at 422 ns.
     - settle bench (row settling)
   * - R2.1
     - Standard-threshold output devices leave the class-AB stage no room at
       ss_cold (1.87 V needed of 1.65 V).
     - blocking
     - The lvt output pair stays. The P cascode level comes from a replica of
       the output PMOS's source-gate voltage (RC1).
     - gain and loop benches at ff_hot and ss_cold, headroom bench (row
       saturation)
   * - R2.2
     - Growing mirror P for mismatch has no room for degeneration at ff_hot and
       lowers the pg pole.
     - serious
     - Mirror P grew to 576 um2 at a higher W/L, for a lower saturation
       voltage, and the input Gm against mirror gm rose with Ib at 1.2 Iu. The
       phase margin at ff_hot is 60.0 degrees.
     - mismatch rows (300 seeds) and phase_margin at ff_hot, on the extracted
       core
   * - R2.3
     - Fifty fixed seeds read the 3-sigma offset 17 to 20% low, so a design
       that misses 6 mV passed CI.
     - minor
     - The locked rows take 300 seeds.
     - offset_3sigma_low, _mid and _high
   * - RC1
     - ff_hot, every common mode: the summing P cascodes are in triode (44 to
       102 mV against 156 to 191 mV of saturation voltage), and the output PMOS
       is in triode at VDD-0.15 V. Gain asymmetry and the -16.7% unity-gain
       frequency follow (first circuit).
     - blocking
     - pcasc_sum from a replica of the output PMOS in zaro_output, so px1
       follows op; wide short P cascodes; output PMOS W=560 L=1; floating
       source and class-AB stacks rebalanced (notes ff-hot-cascode-headroom,
       class-ab-quiescent-spread). The worst margin of the four summing
       cascodes and the output pair is 17.5 mV at ff_hot.
     - headroom bench, row saturation (the project's own), from node voltages
       so that it runs on the extracted core
   * - RC2
     - ss_cold: the 3-sigma offset with 300 seeds is 5.75, 5.94 and 6.27 mV at
       0.15 V, mid-rail and VDD-0.15 V (first circuit), so the high row misses.
     - serious
     - Mirror P to 576 um2 and Ib set by its own replica stacks. Now 5.62,
       4.32 and 4.94 mV.
     - rows offset_3sigma_low, _mid and _high
   * - RC3
     - Boost A's top PMOS sources are out of saturation at every corner, since
       they share pcasc with the summing stage.
     - serious
     - Boost A takes pcasc_a and Boost B pcasc, each from its own resistor and
       diode in zaro_bias. Boost B also gets a local bias at an eighth of the
       pbias density (note boost-b-output-range).
     - offset and gain benches at ff_hot, cascode bench (rows
       boost_a_stability, boost_b_stability)
   * - RC4
     - ss_cold, mid-rail: the p pair's tail source is in triode and the pair
       carries 4.9 uA (first circuit).
     - serious
     - The p pair's n-well is tied to tail_p, which removes its body effect.
       The tail source still sits 23 mV inside triode at ss_cold and mid-rail
       (operating point of the schematic netlists), where the n pair carries
       most of the signal, and the unity-gain frequency row holds.
       Power-up from 1 us and 20 us ramps is clean.
     - loop bench at ss_cold (row ugf_flatness), startup bench (row startup)
   * - RC5
     - Several figures in ``doc/`` named no run, the servo margin in a note was
       stale, a stretch miss was not listed, and references were cited by name
       only.
     - minor
     - Every figure names its run, the stretch misses stand in
       ``signoff/pending``, and references carry their titles.
     - reading of ``doc/`` and the README
   * - RC6
     - Six mutations of ``zaro/`` passed the whole suite.
     - serious
     - A failing case for each (``tests/test_post.py``, ``tests/test_measure.py``),
       and ``tests/cases/make_cases.py`` writes the synthetic cases.
     - pytest, and ``tests/test_cases.py`` for the generated inputs
   * - RC7
     - The README did not say where results land, how to run one bench or that
       ``make test`` exits 0 on SIGNOFF OPEN.
     - minor
     - Said in the README.
     - reading of the README
   * - R3.1
     - By hand, with px1 0.15 V above op at ff_hot, the right P cascode
       (20/0.35 at 21 uA) sits in triode and mirror P near it, so the P side
       loses about 24 dB unboosted.
     - serious
     - Checked by simulation rather than by hand: the right cascode is
       24/0.35 and the headroom bench gives 17.5 mV of margin or more at every
       level and corner. The proposed smaller output PMOS was not taken, since
       it leaves saturation at VDD-0.15 V at ff_hot. The gain at VDD-0.2 V is
       92.9 dB at ff_hot.
     - headroom bench (row saturation), gain bench (row dc_gain)
   * - R3.2
     - Mirror P's drain conductance at 0.23 V turns 2 mV of px difference into
       0.13 to 0.19 mV of offset, so the offset budget closes at 0.24 to 0.30 mV
       at ff_hot.
     - serious
     - Measured: -0.200 mV worst at ff_hot, with px1 and px2 within about
       1 mV. Boost B's own offset was cut (note boost-b-output-range).
     - offset bench (rows offset, offset_span)
   * - R3.3
     - Mirror P alone refers 1.1 to 1.4 mV to the input at VDD-0.15 V, which
       estimates the 3-sigma offset at 5.3 to 5.9 mV.
     - serious
     - Measured with 300 seeds: 4.94 mV there and 5.62 mV at 0.15 V. The
       n pair was not grown.
     - rows offset_3sigma_low, _mid and _high
   * - R3.4
     - Ib of 9 to 21 uA breaks the rule of Zaro architecture, section Budgets (Ib at least one pair's folded
       current, or 10 V/us), and every large step saturates a booster.
     - serious
     - Ib raised to 1.2 Iu, which the headroom at ff_hot allows. The slew rate
       at ss_cold is 3.1 and 4.7 V/us and settling 422 ns, against 500 ns. The
       budget line is not met.
     - settle bench (row settling)
   * - R3.5
     - Mirror P's gate pole sits at 18 to 28 MHz at ss_cold and costs 7 to 10
       degrees, which the budget omits.
     - minor
     - Measured: 71.7 degrees at ss_cold.
     - loop bench at ss_cold (row phase_margin)
   * - R3.6
     - Ib, and with it the output quiescent current and output gm, moves with
       common mode.
     - minor
     - Measured through the loop bench, which sweeps common mode on a 10 mV
       grid at every corner.
     - loop bench (rows phase_margin, ugf_flatness)
