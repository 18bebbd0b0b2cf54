Design review
=============

The design document Zaro architecture was reviewed against the Zaro specification before
design work started (DR1 to DR10), again from a second reading (DR11 to DR13, and R2.1
to R2.3 for its layout section), and the first sized circuit had a review by reading
(DR14 to DR17). The first circuit was then measured at a design review: operating
points at the three corners and three common-mode levels, a 300-seed mismatch run and
a sensitivity sweep (RC1 to RC7). The re-centred circuit changed the architecture, so
its changes were read once more by a reviewer who saw only those two documents and a
list of the changes (RS1 to RS6).

Each row names the case that fails, how bad it is, what was done and what covers it
now. The failing cases of DR1 to DR17 and R2.1 to R2.3 are the reviewers' hand
estimates from the plan, not simulations, unless the row names a run. RR1 to RR11 come
from a design review of the previous release (operating points of every device on its
extracted core at the three corners and levels, a reading of its layout, extraction,
model, measurement code and records), and R3.3 to R3.5 from the plan's third review.
The circuit changes that followed (local tail bias, re-centred summing and output
devices, the bb clamp) were read by one more reviewer who saw only the specification,
the plan and a list of the changes (R4.1 to R4.3).

Unless a row says otherwise, figures in the fix column come from the release run:
``signoff run signoff/zaro.toml`` at tt, ss_cold and ff_hot with zaro_core simulated
from its extracted layout (capacitance only) and zaro_bias from its schematic. signoff's
table labels these rows "on the schematic" because the bias generator is not drawn; the
run's ``cells.spice`` shows the extracted core. Figures marked "first circuit" are from
the schematic netlists of commit 9374032.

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
       through a 1:k mirror. k is 1.75 (n to p) and 1.5 (p to n), from equal
       5 um fingers, set with the loop bench on the schematic at the three
       corners. The unity-gain frequency stays within -14.3% and +14.7% of its
       mid-rail value.
     - loop bench, ugf_dev_pct and pm_deg from 0.15 V to VDD-0.15 V at
       every corner, in steps of 25 mV or less and 10 mV or less within
       150 mV of each switch level (rows ugf_flatness, phase_margin)
   * - DR2
     - nx1 set by an open-loop replica drifts 10 to 40 mV from vref_a because
       the floating current source's current follows common mode, which gives
       0.25 to 1 mV of offset while Boost A holds nx2 at vref_a.
     - blocking
     - A slow servo in zaro_bias drives ncasc, the left NMOS cascode gate, and
       holds nx1 at vref_a. Boost A keeps its fixed reference. nx1 and nx2 now
       differ by 0.097 mV or less (ff_hot), and the servo loop has 78.7 degrees
       of phase margin or more.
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
       resistor. The unity-gain frequency at mid-rail is 10.3 MHz at tt, 7.4 MHz
       at ss_cold and 14.0 MHz at ff_hot, with 67.9 degrees of phase margin or
       more.
     - loop bench at every corner (row phase_margin), and the planted fault
       miller_quarter, which fails that row
   * - DR4
     - The mismatch budget used the nfet matching constant for the p-pair. At
       40 um2 the p-pair alone gives 7.9 mV of 3-sigma offset at 0.15 V.
     - serious
     - p-pair devices of 160 um2 (W=80 L=2), n-pair devices of 40 um2. The
       3-sigma offset at 0.15 V is 5.75 mV with 300 seeds.
     - mismatch bench vos_low_mv at ss_cold, 300 fixed seeds (row
       offset_3sigma_low)
   * - DR5
     - Nine common-mode points 170 to 200 mV apart step over both handovers,
       so a gm bump and its phase-margin dip are never printed.
     - serious
     - The loop bench steps the common mode by 25 mV or less, and by 10 mV
       or less within 150 mV of each switch level (vsw_n, vsw_p, read from
       the bench's own operating point), where the handovers lie. At
       ss_cold on the extracted core this grid of 91 points (signoff sim of
       the loop bench) gives the same extremes as the 10 mV grid of 137
       points in the previous ``.ci/run`` (76.3 degrees, +14.7%).
     - loop bench at every corner (rows ugf_flatness, phase_margin)
   * - DR6
     - With Ib below the pair current, the right cascode cuts off once one pair
       drives, slew falls to Ib/Cm and the boosters rail.
     - serious
     - Partly fixed. The booster outputs are clamped short of the rails, and
       Ib now follows Iu (RS4). The slew rate at ss_cold is 3.5 V/us
       rising and 4.5 V/us falling, below the 10 V/us of Zaro architecture
       (section Budgets), and settling takes 372 ns there against 500 ns. The
       model has a slew table for each direction against the level of inn,
       which follows the pair that carries the slew, and a recovery term for
       the boosters' return from their rails (see RR10 for the overshoot).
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
       and 20 us. The worst is 0.56 us at ss_cold. The model's settling error
       is printed as the magnitude of the worse edge.
     - startup bench at every corner (row startup), and the pytest cases of
       ``zaro.measure.ready_time``, including an output already in band at the
       ramp's end, and of ``zaro.fit.settle_error_pct``, with a faster model
       (row model_agreement)
   * - DR9
     - Halving the Miller capacitance may leave 59 degrees of phase margin, so
       the planted fault would not be caught.
     - minor
     - The planted fault leaves three of the four Miller units on each side
       as dummies, a quarter of the capacitance, in the schematic and in the
       layout script. It fails the phase-margin row, and a second entry of the
       same patch fails the phase margin of the model fitted to it, so one
       circuit fault moves a figure of the model. That figure comes from the
       model's open-loop fit alone (bench model_loop), so a large-signal fit
       that fails on the faulty circuit cannot hide it: 42.8, 46.8 and 31.4
       degrees at tt, ss_cold and ff_hot against 81.9 degrees unpatched at
       tt (signoff sim of model_loop, extracted core).
     - the faults check of ``signoff/zaro.toml`` (miller_quarter and
       miller_quarter_model)
   * - DR10
     - A 100 us ramp takes about 9 minutes a corner, against a 30-minute CI.
     - minor
     - The slow ramp is 20 us, and longer sweeps are make targets (``make
       crossings``, ``make plots``). The long records of the model (a ramp
       sampled 1,024 times, settling against step size) are ``make records``.
       Step runs cap their time step at 2 ns, model candidates run ten to a
       deck, and the loop bench steps by 25 mV with 10 mV through each
       handover. ``.ci/run`` on a clean clone took 1,486 s on eight cores
       (note ci-run-time), where the previous release took 75 minutes.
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
       360 um2 (W=288 L=1.25), sized with the loop at ff_hot: 67.9 degrees
       there. R4.1 asks for more of its area back.
     - loop bench (row phase_margin) and mismatch bench (rows
       offset_3sigma_low, _mid, _high)
   * - DR14
     - Mirror N's degeneration drops about 0.1 V, which at ss_cold and 0.15 V
       could leave mirror N and the floating current source in triode.
     - serious
     - Did not hold on the first circuit (operating point at ss_cold). The
       floating source now has its own replica stacks (note
       class-ab-quiescent-spread). The saturation bench gives the floating
       source 229 mV of margin and mirror N 60.7 mV at ss_cold.
     - offset, gain and loop benches at ss_cold
   * - DR15
     - A hand estimate put mirror P's gm at two times the input Gm at 0.15 V
       and the 3-sigma offset at 8.4 mV after the degeneration.
     - serious
     - Superseded by RC2. The 300-seed figures are 5.75, 4.84 and 5.52 mV.
     - mismatch bench at ss_cold, 300 seeds
   * - DR16
     - The folding-node levels came from Iu times a resistor and rose with
       temperature while the output devices' gate voltages fell, so the right
       cascodes lost their drain-source voltage at ff_hot.
     - serious
     - Recorded as fixed on the first circuit, and it was not (RC1). Fixed by
       RC1.
     - saturation bench (row saturation)
   * - DR17
     - With 4.1 pF of Miller capacitance the slew rate at ss_cold falls below
       the 10 V/us of the dynamic budget.
     - minor
     - Still so: 3.5 V/us rising at ss_cold. The settling row is met at 372 ns.
     - settle bench (row settling)
   * - R2.1
     - Standard-threshold output devices leave the class-AB stage no room at
       ss_cold (1.87 V needed of 1.65 V).
     - blocking
     - The lvt output pair stays. The P cascode level comes from a replica of
       the output PMOS's source-gate voltage (RC1).
     - gain and loop benches at ff_hot and ss_cold, saturation bench (row
       saturation)
   * - R2.2
     - Growing mirror P for mismatch has no room for degeneration at ff_hot and
       lowers the pg pole.
     - serious
     - Mirror P is 360 um2 at L=1.25 for a lower saturation voltage, and the
       input Gm against mirror gm rose with Ib. The phase margin at ff_hot is
       67.9 degrees.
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
       class-ab-quiescent-spread). Re-centred again in this release (RR1 to
       RR5): every signal-path device has 25.4 mV or more at ff_hot.
     - saturation bench, row saturation (the project's own), on each extracted
       device's own operating point
   * - RC2
     - ss_cold: the 3-sigma offset with 300 seeds is 5.75, 5.94 and 6.27 mV at
       0.15 V, mid-rail and VDD-0.15 V (first circuit), so the high row misses.
     - serious
     - Mirror P to 576 um2 and Ib set by its own replica stacks. In this
       release mirror P is 360 um2 (R4.1): 5.75, 4.84 and 5.52 mV.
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
       The tail source now takes a local bias at a sixth of the pbias density
       (RR2) and is saturated at every level and corner, with 28.7 mV or more
       at ss_cold. Power-up from 1 us and 20 us ramps is clean.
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
   * - RS1
     - By hand, with px1 0.15 V above op at ff_hot, the right P cascode
       (20/0.35 at 21 uA) sits in triode and mirror P near it, so the P side
       loses about 24 dB unboosted.
     - serious
     - Checked by simulation rather than by hand: the right cascode is
       now 84/0.5 and the saturation bench gives it 28.9 mV or more at every
       level and corner. The proposed smaller output PMOS was not taken, since
       it leaves saturation at VDD-0.15 V at ff_hot. The gain at VDD-0.2 V is
       107.5 dB at ff_hot.
     - saturation bench (row saturation), gain bench (row dc_gain)
   * - RS2
     - Mirror P's drain conductance at 0.23 V turns 2 mV of px difference into
       0.13 to 0.19 mV of offset, so the offset budget closes at 0.24 to 0.30 mV
       at ff_hot.
     - serious
     - Measured: -0.133 mV worst at ff_hot, with px1 and px2 within 0.52 mV.
       Boost B's own offset was cut (note boost-b-output-range).
     - offset bench (rows offset, offset_span)
   * - RS3
     - Mirror P alone refers 1.1 to 1.4 mV to the input at VDD-0.15 V, which
       estimates the 3-sigma offset at 5.3 to 5.9 mV.
     - serious
     - Measured with 300 seeds: 5.52 mV there and 5.75 mV at 0.15 V. The
       n pair was not grown.
     - rows offset_3sigma_low, _mid and _high
   * - RS4
     - Ib of 9 to 21 uA breaks the rule of Zaro architecture, section Budgets (Ib at least one pair's folded
       current, or 10 V/us), and every large step saturates a booster.
     - serious
     - Ib raised to 1.2 Iu, and by a quarter more in this release through
       the floating source's replica. The slew rate at ss_cold is 3.5 and
       4.5 V/us and settling 372 ns, against 500 ns. The budget line is not
       met (RR10).
     - settle bench (row settling)
   * - RS5
     - Mirror P's gate pole sits at 18 to 28 MHz at ss_cold and costs 7 to 10
       degrees, which the budget omits.
     - minor
     - Measured: 76.3 degrees at ss_cold.
     - loop bench at ss_cold (row phase_margin)
   * - RS6
     - Ib, and with it the output quiescent current and output gm, moves with
       common mode.
     - minor
     - Measured through the loop bench, which sweeps common mode on a 10 mV
       grid at every corner.
     - loop bench (rows phase_margin, ugf_flatness)
   * - RR1
     - Summing M4 drawn in narrow fingers, in triode at ff_hot on the extracted
       core (-14.1, -3.0 and +3.5 mV at the three levels).
     - blocking
     - Drawn in the schematic's fingers, and resized to W=84 nf=7 L=0.5 with
       mirror P at L=1.25 and px1 set higher by the pcasc_sum replica (note
       saturation-recentring). The four summing cascodes have 74.3, 91.3 and
       28.9 mV of margin at tt, ss_cold and ff_hot.
     - saturation bench (row saturation), ``tests/test_devices.py``
   * - RR2
     - Both input tail sources in triode near the rails at every corner (n tail
       -17 to -23 mV at 0.15 V, p tail -53 to -129 mV at VDD-0.15 V), so Gm and
       the unity-gain frequency follow VDD and the switch levels.
     - serious
     - Each tail takes its gate from a local diode at a quarter (n) and a sixth
       (p) of the bias density, fed by one Iu, and the steering ratios were set
       again (1.75 and 1.5, from 5 um fingers). The input group's worst margin
       is 38.3, 28.7 and 30.0 mV at tt, ss_cold and ff_hot.
     - saturation bench (row saturation), loop bench (row ugf_flatness)
   * - RR3
     - Mirror P on the edge of triode at ff_hot when the n pair carries the
       signal (vds 173 mV against vdsat 171 mV).
     - serious
     - L=1.25 for a lower vdsat, and px1 moved up by a wider pcasc_sum replica.
       27.4 mV of margin at ff_hot. The P side's room is set by the output
       PMOS's source-gate voltage, which leaves about 60 mV to share between
       mirror P and M4 at ff_hot (note saturation-recentring).
     - saturation bench (row saturation)
   * - RR4
     - Boost B's output cascode M7 with 9 to 20 mV at ff_hot, and Boost B's
       loop margin down to 54.5 degrees extracted.
     - serious
     - M4 at L=0.5 lowers bb. The booster group has 94.9, 78.9 and 66.2 mV of
       margin, and the Boost B loop 64.9 to 71.2 degrees of phase margin over
       the corners.
     - saturation bench, cascode bench (row boost_b_stability)
   * - RR5
     - Output PMOS with 14.5 mV at VDD-0.15 V at ff_hot.
     - serious
     - W=640 (32 fingers of 20 um). 25.4 mV at ff_hot, which sets the row's
       worst figure.
     - saturation bench (row saturation)
   * - RR6
     - The saturation row read replicas of six devices with the schematic's
       shapes.
     - serious
     - A command bench (``python3 -m zaro.saturation``) finds every signal-path
       device of the netlist by its terminal nets, reads its own vds and vdsat
       at 0.15 V, VDD/2 and VDD-0.15 V, and prints the worst of each group
       with the device and level. Devices off by design are listed by name.
       The row asks for 25 mV. The 50 mV aimed for is not reached on the P
       side at ff_hot.
     - row saturation, ``tests/test_saturation.py``
   * - RR7
     - Settling read against the output's own last sample: an output that
       moves 0.5 mV reads 0 ns, one that stops 100 mV short reads 135 ns, and a
       0.3% tail of 2 us reads 186 ns.
     - serious
     - Settling is read against the input's level and fails on a move short
       of the step, a final value off the input, or drift in the last tenth
       of the window. The model fit's settling curve does the same.
     - pytest cases for each of the three records
   * - RR8
     - The model's agreement was in-sample, several fitted parameters sat on
       the edge of their grids, and the slew tables measured two levels per
       direction.
     - serious
     - The model bench also compares a 0.2 V step about mid-rail and a step
       from 0.2 V to VDD-0.2 V, which no fit uses (row model_holdout, 15%),
       fails when a pick sits on its grid's edge, and rates five levels per
       direction or fails. The held-out row is missed (25.2, 54.2 and 27.8%
       at tt, ss_cold and ff_hot, ``make records`` of this release) and
       stands in ``signoff/pending``. The 0.2 V step drives the model's
       input stage into its slew limit, where the transistors stay linear;
       six attempts are in note model-holdout.
     - model bench (rows model_agreement, model_holdout)
   * - RR9
     - Six mutations of the model and fit code left every test passing, and
       ``post.offset`` accepted a two-point sweep.
     - serious
     - A failing case for each mutation, ``match=`` on every expected error,
       and the offset sweep must hold its 25 mV steps.
     - pytest
   * - RR10
     - The rising step overshot by about 100 mV after it slewed (extracted, tt).
       px2 collapses while the n pair steers more current into it than
       mirror P supplies, M4 cuts off and Boost B goes to its rail.
     - serious
     - Partly fixed: M17 limits bb to about one threshold above the
       pcasc_sum replica (note rising-slew-overshoot). The cause, Ib below the
       folded tail current at high common mode, stays, because a larger Ib
       takes the P side out of saturation at ff_hot. Rising slew rate
       3.5 V/us at ss_cold.
     - settle bench (row settling, bb_max_v printed)
   * - RR11
     - Figures in the review table named no run.
     - minor
     - The failing cases of DR1 to DR17 and R2.1 to R2.3 are the reviewers'
       hand estimates from the plan, as the table's introduction now says, and
       the rows that quoted simulations give their runs.
     - reading of ``doc/``
   * - R3.3
     - A 5% match of wiring capacitance cannot hold for op and on, which drive
       the output PMOS and NMOS at different levels, and nx1 also runs out to
       the servo while nx2 does not.
     - serious
     - 5% for px1 and px2 and for nx1 and nx2, absolute budgets for op and on.
       nx1 leaves at the bottom edge and carries two dummy metal4 fingers
       against nx2's heavier load. From ``signoff extract signoff/zaro.toml
       zaro_core`` of this layout: px1 86.08 fF and px2 86.17 fF (0.1%), nx1
       40.00 fF and nx2 41.33 fF (3.3%), op 179 fF (budget 195 fF), on 85 fF
       (budget 140 fF).
     - the matched-net table in ``doc/core_layout.md``, taken from the core's
       extraction
   * - R3.4
     - A core of 30,000 um2 cannot hold about 14,000 um2 of devices, MIM units
       and rings with hand-drawn paths and double rings.
     - serious
     - Budget 45,000 um2. The core is 222 x 166 um, 37,018 um2 drawn
       (signoff's zaro_core.area_um2), aspect 1.34. The Miller array stands in
       the output stage between its PMOS and NMOS rows.
     - the area figure of ``signoff run signoff/zaro_core.toml``
   * - R3.5
     - The first drawn core drew summing M4 as 12 fingers of 2 um against the
       schematic's 2 of 12 um. LVS merged them and passed, and M4 sat in
       triode at ff_hot (-14.1 mV at 0.15 V) while the replica-based
       saturation row read +17.5 mV.
     - blocking
     - Every leaf script writes the devices it draws, and a test compares
       finger width, length and finger count with the schematic. The
       saturation bench reads each extracted device's own vds and vdsat.
       Worst margin in the release run: 38.3, 28.7 and 25.4 mV at tt, ss_cold
       and ff_hot (row saturation at 25 mV).
     - ``tests/test_devices.py``, saturation bench (row saturation)
   * - R4.1
     - The 3-sigma offset at VDD-0.15 V with 300 seeds at ss_cold reads
       6.06 mV on the schematic without wire loads, against 6 mV. Mirror P
       lost gate area when its length went from 2 to 1.25 um (576 to 360 um2)
       while Ib rose, and in weak inversion it moves the offset by 1.9 mV for
       each mV of its own mismatch at that level.
     - serious
     - Not changed in this release: the release run reads 5.75, 4.84 and
       5.52 mV on the extracted core, inside the row but with little margin.
       The sizes of note stretch-gain-asymmetry (mirror P W=432 nf=36, a
       larger Ib) give 5.91 mV on the same schematic, and restoring mirror P's
       area at today's W/L gives about 5.1 mV by a gate-shift estimate; both
       need the summing stage redrawn.
     - mismatch bench at ss_cold, 300 seeds (rows offset_3sigma_low, _mid,
       _high)
   * - R4.2
     - The bb clamp M17 has its body on vdd, so it clamps at about 0.8 V of
       source-gate voltage, and while it conducts it lifts pcasc_sum (0.58 to
       0.88 V at ss_cold) and px1 with it.
     - minor
     - Kept, because it still takes 6 to 13 mV off the overshoot on the
       extracted core (note rising-slew-overshoot). The cure is Ib at least
       the folded tail current, which the larger summing sizes of note
       stretch-gain-asymmetry move towards.
     - settle bench (row settling, bb_max_v printed)
   * - R4.3
     - At the crossing fast and hot at 1.65 V, the p tail M6 has 21.9 mV of
       saturation margin at VDD-0.15 V (schematic), under the project's 25 mV.
     - minor
     - M6 W=80 nf=8 with M15 W=40 nf=4 gives 36.9 mV there (schematic). Not
       drawn in this release. The corner ff_hot_low is added to
       ``signoff/zaro_crossings.toml``, and ``make crossings`` on the extracted
       core of this release reads 22.0 mV there (M6 at VDD-0.15 V), so the
       case stands open (Zaro at the crossings, section Results).
     - ``make crossings`` (saturation bench at ff_hot_low)
   * - DS1
     - Datasheet claimed the ready time for any ramp and the offset to the
       rails; faster ramps and rail inputs do worse.
     - minor
     - Both statements narrowed to the runs.
     - text only; no bench runs a faster ramp or a rail input
