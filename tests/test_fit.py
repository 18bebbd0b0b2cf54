import math
import re

import numpy as np
import pytest

from zaro import fit, model
from zaro.fit import FitError
from zaro.measure import Step


def two_poles(frequency, a0, fp1, fp2, fz=math.inf):
    s = 1j * frequency
    return a0 * (1 + s / fz) / ((1 + s / fp1) * (1 + s / fp2))


def loop_record(a0=3e4, fp1=300.0, fp2=40e6, fz=math.inf, start=1.0):
    frequency = np.logspace(math.log10(start), 9, 10 * int(round(9 - math.log10(start))) + 1)
    gain = two_poles(frequency, a0, fp1, fp2, fz)
    return frequency, gain.real, gain.imag


def dense_margin(a0, fp1, fp2, fz):
    """Crossover on a dense grid, independent of the bisection in fit.margin."""
    frequency = np.logspace(5, 10, 500001)
    gain = two_poles(frequency, a0, fp1, fp2, fz)
    index = np.flatnonzero(np.abs(gain) < 1)[0]
    return frequency[index], 180 + math.degrees(np.angle(gain[index]))


# open loop

@pytest.mark.parametrize("fz", [math.inf, 60e6, -60e6])
def test_open_loop_recovers_poles_and_zero(fz):
    result = fit.open_loop(*loop_record(fp2=25e6, fz=fz), floor=0.05)
    assert result.a0 == pytest.approx(3e4, rel=1e-3)
    assert result.fp1 == pytest.approx(300.0, rel=1e-3)
    assert result.fp2 == pytest.approx(25e6, rel=1e-2)
    if math.isfinite(fz):
        assert result.fz == pytest.approx(fz, rel=2e-2)
    else:
        assert abs(result.fz) > 1e10
    assert result.residual < 1e-3


def test_open_loop_keeps_the_sign_of_the_zero():
    left = fit.open_loop(*loop_record(fz=60e6))
    right = fit.open_loop(*loop_record(fz=-60e6))
    assert fit.margin(left)[1] > fit.margin(right)[1] + 10
    assert left.fz > 0 > right.fz


def test_open_loop_rejects_a_record_above_the_dominant_pole():
    with pytest.raises(FitError, match="below the dominant pole"):
        fit.open_loop(*loop_record(start=1e3))


def test_open_loop_rejects_an_inverted_probe():
    frequency, real, imaginary = loop_record()
    with pytest.raises(FitError, match="sign of the loop probe"):
        fit.open_loop(frequency, -real, -imaginary)


def test_open_loop_rejects_a_loop_that_stays_high():
    frequency, real, imaginary = loop_record()
    keep = frequency <= 1e5
    with pytest.raises(FitError):
        fit.open_loop(frequency[keep], real[keep], imaginary[keep])


def test_open_loop_rejects_a_loop_it_cannot_follow():
    # four more poles at the crossover turn the phase far faster than one pole and a zero can
    frequency, real, imaginary = loop_record(fp2=1e7)
    gain = (real + 1j * imaginary) / (1 + 1j * frequency / 1e7) ** 4
    with pytest.raises(FitError, match="residual"):
        fit.open_loop(frequency, gain.real, gain.imag)


def test_open_loop_rejects_a_garbled_record():
    frequency, real, imaginary = loop_record()
    real[40] = np.nan
    with pytest.raises(FitError, match="NaN"):
        fit.open_loop(frequency, real, imaginary)
    with pytest.raises(FitError):
        fit.open_loop(frequency[:5], real[:5], imaginary[:5])


# phase margin of the fitted loop

@pytest.mark.parametrize("fz", [math.inf, 50e6, -50e6])
def test_margin_matches_a_dense_search(fz):
    loop = fit.OpenLoop(a0=1e4, fp1=1e3, fp2=2e7, fz=fz, residual=0)
    unity, margin = fit.margin(loop)
    dense_unity, dense_margin_deg = dense_margin(1e4, 1e3, 2e7, fz)
    assert unity == pytest.approx(dense_unity, rel=1e-4)
    assert margin == pytest.approx(dense_margin_deg, abs=0.01)


def test_margin_of_two_poles_by_hand():
    # gain-bandwidth 10 MHz, second pole at 10 MHz: crossover at 7.86 MHz, margin 51.8 degrees
    loop = fit.OpenLoop(a0=1e5, fp1=100.0, fp2=1e7, fz=math.inf, residual=0)
    unity, margin = fit.margin(loop)
    assert unity == pytest.approx(7.862e6, rel=1e-3)
    assert margin == pytest.approx(51.83, abs=0.05)


def test_margin_falls_when_the_dominant_pole_rises():
    nominal = fit.margin(fit.OpenLoop(1e4, 1e3, 2e7, math.inf, 0))[1]
    faster = fit.margin(fit.OpenLoop(1e4, 4e3, 2e7, math.inf, 0))[1]
    assert faster < nominal - 20


# offset table and swing

def dc_sweep(vdd=1.8):
    vin = np.round(np.arange(0, vdd + 0.0125, 0.025), 6)
    error = 1e-4 * (vin - vdd / 2) + 2e-5
    return vin, vin + error


def test_offset_table_adds_back_the_gain_error():
    vin, vout = dc_sweep()
    low, high, table = fit.offset_table(vin, vout, 1.8, a0=1e4)
    assert (low, high) == pytest.approx((0.15, 1.65))
    levels = fit.grid(0.15, 1.65, fit.OFFSET_POINTS)
    expected = 1e-4 * (levels - 0.9) + 2e-5
    expected = expected + (levels + expected - 0.9) / 1e4
    assert table == pytest.approx(expected, abs=1e-9)
    assert len(table) == fit.OFFSET_POINTS


def test_offset_table_needs_the_whole_range():
    vin, vout = dc_sweep()
    keep = vin <= 1.5
    with pytest.raises(FitError, match="not 0.15 to 1.65"):
        fit.offset_table(vin[keep], vout[keep], 1.8, 1e4)
    with pytest.raises(FitError, match="not increasing"):
        fit.offset_table(vin[::-1], vout[::-1], 1.8, 1e4)


def test_swing_from_both_rails():
    vin = np.linspace(0, 1.8, 73)
    vout = np.clip(vin, 0.012, 1.77)
    low, high = fit.swing(vin, vout, 1.8)
    assert low == pytest.approx(0.012)
    assert high == pytest.approx(0.03)


def test_swing_needs_a_rail_to_rail_sweep():
    vin = np.linspace(0.15, 1.65, 61)
    with pytest.raises(FitError, match="not 0 to 1.8"):
        fit.swing(vin, vin, 1.8)
    vin = np.linspace(0, 1.8, 73)
    with pytest.raises(FitError, match="inside the rails"):
        fit.swing(vin, vin + 0.1, 1.8)


# slew table

def ramp_record(start=0.1e-6):
    """Input from 0.2 V to 1.6 V at `start` and back at 0.7 us. The output rises at 8 V/us
    below 0.9 V and 4 V/us above, and falls at 6 V/us."""
    time = np.arange(0, 1.3e-6, 1e-10)
    rise_low, rise_high, fall = 8e6, 4e6, 6e6
    t_mid = start + 0.7 / rise_low
    t_top = t_mid + 0.7 / rise_high
    t_fall = start + 6e-7
    vout = np.where(
        time < start, 0.2,
        np.where(time < t_mid, 0.2 + rise_low * (time - start),
                 np.where(time < t_top, 0.9 + rise_high * (time - t_mid), 1.6)),
    )
    falling = time >= t_fall
    vout[falling] = np.maximum(1.6 - fall * (time[falling] - t_fall), 0.2)
    vin = np.where((time >= start) & (time < t_fall), 1.6, 0.2)
    return time, vin, vout


def test_input_edges_of_a_stepped_input():
    time, vin, _ = ramp_record()
    edges = fit.input_edges(time, vin)
    assert [(before, after) for _, _, before, after in edges] == [(0.2, 1.6), (1.6, 0.2)]
    (_, rise_stop, _, _), (fall_first, fall_stop, _, _) = edges
    assert time[fall_first] == pytest.approx(0.7e-6 - 1e-10)
    assert rise_stop == fall_first + 1
    assert fall_stop == len(time)


def test_slew_table_reads_each_direction_at_each_level():
    # the falling edge covers 30 % of its step below 1.18 V, so 1.3 V takes the rate at 1.1 V
    rise, fall = fit.slew_table(*ramp_record(), [0.7, 0.8, 1.1, 1.3], minimum=3)
    assert rise == pytest.approx([8e6, 8e6, 4e6, 4e6], rel=1e-3)
    assert fall == pytest.approx([6e6] * 4, rel=1e-3)


def test_slew_table_holds_the_nearest_level_outside_the_edge():
    # 1.5 V is within the 0.2 V overdrive of the rising edge's end, 0.5 V within the
    # first 30 % of it, and 0.1 V below both edges
    rise, fall = fit.slew_table(*ramp_record(), [0.1, 0.5, 0.7, 0.8, 1.3, 1.5], minimum=2)
    assert rise == pytest.approx([8e6, 8e6, 8e6, 8e6, 4e6, 4e6], rel=1e-3)
    assert fall[0] == pytest.approx(fall[1])


def test_slew_table_skips_the_fast_start_of_an_edge():
    # 30 V/us over the first 0.25 V of the rising edge, then 8 V/us up to 1.6 V
    time, vin, vout = ramp_record()
    elapsed = time - 0.1e-6
    jump = 0.25 / 30e6
    rising = (elapsed >= 0) & (time < 0.7e-6)
    vout[rising] = np.where(elapsed[rising] < jump, 0.2 + 30e6 * elapsed[rising],
                            np.minimum(0.45 + 8e6 * (elapsed[rising] - jump), 1.6))
    rise, _ = fit.slew_table(time, vin, vout, [0.3, 0.7, 0.8], minimum=1)
    assert rise == pytest.approx([8e6, 8e6, 8e6], rel=1e-3)


def slewing(levels, rise, fall, vdd=1.8, hold=1e-6, step=1e-10):
    """Input levels held `hold` each, and an output that slews at rise(v) and fall(v) to each."""
    time = np.arange(0, hold * len(levels), step)
    vin = np.asarray(levels, dtype=float)[np.minimum((time / hold).astype(int), len(levels) - 1)]
    vout = np.empty_like(time)
    vout[0] = levels[0]
    for index in range(1, len(time)):
        last, target = vout[index - 1], vin[index]
        if target > last:
            vout[index] = min(last + rise(last) * step, target)
        else:
            vout[index] = max(last - fall(last) * step, target)
    return time, vin, vout


def test_slew_table_of_the_model_bench_steps():
    # five inner levels of each direction are rated, the two ends take their neighbour's rate
    vdd = 1.8
    levels = fit.grid(0.15, vdd - 0.15, fit.SLEW_POINTS)
    record = slewing(model.slew_levels(vdd), lambda v: 5e6 + 4e6 * v, lambda v: 9e6 - 3e6 * v)
    rise, fall = fit.slew_table(*record, levels)
    expected_rise = 5e6 + 4e6 * levels
    expected_fall = 9e6 - 3e6 * levels
    expected_rise[0], expected_rise[-1] = expected_rise[1], expected_rise[-2]
    expected_fall[0], expected_fall[-1] = expected_fall[1], expected_fall[-2]
    assert rise == pytest.approx(expected_rise, rel=2e-3)
    assert fall == pytest.approx(expected_fall, rel=2e-3)


def test_slew_table_takes_the_mean_of_the_edges_at_a_level():
    # two rising edges through 1.0 V, at 4 V/us and at 6 V/us
    time, vin, vout = slewing((0.4, 1.6, 0.4), lambda v: 4e6, lambda v: 6e6)
    _, _, again = slewing((0.4, 1.6, 0.4), lambda v: 6e6, lambda v: 6e6)
    record = (np.concatenate([time, time[-1] + 1e-10 + time]), np.concatenate([vin, vin]),
              np.concatenate([vout, again]))
    rise, fall = fit.slew_table(*record, [1.0], minimum=1)
    assert rise == pytest.approx([5e6], rel=1e-3)
    assert fall == pytest.approx([6e6], rel=1e-3)


def test_slew_table_needs_five_levels_of_each_direction():
    # the full-range step alone rates four inner levels of each direction
    levels = fit.grid(0.15, 1.65, fit.SLEW_POINTS)
    record = slewing((0, 1.8, 0), lambda v: 6e6, lambda v: 6e6)
    with pytest.raises(FitError, match="rising edges rate 4 of the 7 levels"):
        fit.slew_table(*record, levels)
    record = slewing((0, 1.8, 0, 1.0, 0), lambda v: 6e6, lambda v: 6e6, hold=0.5e-6)
    with pytest.raises(FitError, match="falling edges rate 4 of the 7 levels"):
        fit.slew_table(*record, levels)


def test_slew_table_rejects_a_garbled_record():
    time, vin, vout = ramp_record()
    with pytest.raises(FitError, match="rising edges rate 0 of the 2 levels"):
        fit.slew_table(time, vin, vout, [1.7, 1.75], minimum=1)
    with pytest.raises(FitError, match="NaN"):
        fit.slew_table(time, vin, vout * np.nan, [0.5, 1.0])
    with pytest.raises(FitError, match="input does not step"):
        fit.slew_table(time, np.full_like(vin, 0.9), vout, [0.5, 1.0])


# agreement

@pytest.mark.parametrize("model", [(220e-9, 240e-9), (200e-9, 275e-9)])
def test_settle_error_takes_the_worse_step(model):
    reference = [Step(True, 200e-9, 6e6), Step(False, 250e-9, 7e6)]
    steps = [Step(True, model[0], 6e6), Step(False, model[1], 7e6)]
    assert fit.settle_error_pct(reference, steps) == pytest.approx(10.0)


def test_settle_error_is_a_magnitude():
    reference = [Step(True, 200e-9, 6e6), Step(False, 250e-9, 7e6)]
    faster = [Step(True, 170e-9, 6e6), Step(False, 250e-9, 7e6)]
    assert fit.settle_error_pct(reference, faster) == pytest.approx(15.0)


def test_settle_error_needs_matching_steps():
    reference = [Step(True, 200e-9, 6e6), Step(False, 250e-9, 7e6)]
    with pytest.raises(FitError, match="2 transistor steps against 1"):
        fit.settle_error_pct(reference, reference[:1])
    with pytest.raises(FitError, match="direction"):
        fit.settle_error_pct(reference, reference[::-1])
    with pytest.raises(FitError):
        fit.settle_error_pct([], [])


# settling curves and candidate choice

def exponential_steps(tau_rise=20e-9, tau_fall=30e-9, overshoot=0.0):
    """0.35 V to 1.35 V at 1 us and back at 2 us, first-order edges, on a 0.1 ns grid."""
    time = np.arange(0, 3e-6, 1e-10)
    vin = np.where((time >= 1e-6) & (time < 2e-6), 1.35, 0.35)
    vout = np.full_like(time, 0.35)
    rise = (time >= 1e-6) & (time < 2e-6)
    elapsed = time[rise] - 1e-6
    vout[rise] = 1.35 - np.exp(-elapsed / tau_rise) * (1 - overshoot * elapsed / tau_rise)
    fall = time >= 2e-6
    vout[fall] = 0.35 + np.exp(-(time[fall] - 2e-6) / tau_fall)
    return time, vin, vout


def test_settle_curve_of_first_order_edges():
    time, vin, vout = exponential_steps()
    curves = fit.settle_curve(time, vin, vout, bands=(0.1, 0.001))
    assert [rising for rising, _ in curves] == [True, False]
    rise, fall = curves[0][1], curves[1][1]
    # the input's middle crossing falls half a sample before its edge
    assert rise == pytest.approx([20e-9 * math.log(10), 20e-9 * math.log(1000)], abs=0.15e-9)
    assert fall == pytest.approx([30e-9 * math.log(10), 30e-9 * math.log(1000)], abs=0.15e-9)


def test_settle_curve_counts_an_overshoot_until_it_is_over():
    time, vin, vout = exponential_steps(overshoot=2.0)
    plain = fit.settle_curve(time, vin, exponential_steps()[2], bands=(0.05,))[0][1][0]
    ringing = fit.settle_curve(time, vin, vout, bands=(0.05,))[0][1][0]
    assert ringing > plain + 20e-9


def test_settle_curve_needs_a_step_and_a_settled_output():
    time, vin, vout = exponential_steps()
    with pytest.raises(FitError, match="does not step"):
        fit.settle_curve(time, np.full_like(vin, 0.35), vout)
    with pytest.raises(FitError, match="moves 0 mV for a step of 1000 mV"):
        fit.settle_curve(time, vin, np.full_like(vout, 0.35))
    with pytest.raises(FitError, match="moves 0.5 mV for a step of 1000 mV"):
        fit.settle_curve(time, vin, 0.35 + 0.5e-3 * (vin - 0.35))


@pytest.mark.parametrize("short", [0.15, -0.15])
def test_settle_curve_of_an_output_that_ends_off_the_input(short):
    # the rising edge ends 150 mV from the input, on either side
    time, vin, vout = exponential_steps()
    rise = (time >= 1e-6) & (time < 2e-6)
    vout[rise] -= short * (1 - np.exp(-(time[rise] - 1e-6) / 20e-9))
    message = (f"does not settle to 10 % after the step at 9.9995e-07 s: "
               f"it ends {-1000 * short:+.4g} mV")
    with pytest.raises(FitError, match=re.escape(message)):
        fit.settle_curve(time, vin, vout, bands=(0.1, 0.001))


@pytest.mark.parametrize("offset", [0.3e-3, -0.3e-3])
def test_settle_curve_is_taken_against_the_input_level(offset):
    # a first-order rise to 1.35 V + offset enters the 0.1 % band 1.3 mV or 0.7 mV from its end
    time, vin, vout = exponential_steps()
    rise = (time >= 1e-6) & (time < 2e-6)
    elapsed = time[rise] - 1e-6
    vout[rise] = 1.35 + offset - (1 + offset) * np.exp(-elapsed / 20e-9)
    (rise_times, _) = [times for _, times in fit.settle_curve(time, vin, vout, bands=(0.001,))]
    expected = 20e-9 * math.log((1 + offset) / (1e-3 + offset))
    assert rise_times[0] == pytest.approx(expected, abs=0.15e-9)


def test_settle_curve_fails_on_drift_at_the_end():
    # 0.3 mV over the last 100 ns of the falling edge's window, 30 % of the 0.1 % band
    time, vin, vout = exponential_steps()
    vout += np.interp(time, [0, 2.9e-6, 3e-6], [0, 0, 0.3e-3])
    with pytest.raises(FitError, match="drifts by 0.2997 mV in the last tenth"):
        fit.settle_curve(time, vin, vout, bands=(0.1, 0.001))


@pytest.mark.parametrize("taus", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_settle_scores_are_relative_and_per_edge(taus):
    time, vin, reference = exponential_steps(*taus)
    _, _, slower = exponential_steps(taus[0] * 1.5, taus[1])
    scores = fit.settle_scores(time, vin, reference, slower)
    assert [rising for rising, _ in scores] == [True, False]
    # every band's time is 1.5 times longer
    assert scores[0][1] == pytest.approx(0.5, abs=0.01)
    assert scores[1][1] == pytest.approx(0.0, abs=1e-6)


def test_onset_scores_measure_the_slewing_part_only():
    time, vin, reference = exponential_steps()
    shifted = reference.copy()
    late = (time >= 1.4e-6) & (time < 2e-6)
    shifted[late] += 0.5e-3
    scores = fit.onset_scores(time, vin, reference, shifted)
    assert scores[0][1] == pytest.approx(0.0, abs=1e-9)
    _, _, slower = exponential_steps(tau_rise=40e-9)
    assert fit.onset_scores(time, vin, reference, slower)[0][1] > 0.05


@pytest.mark.parametrize("order", [1, -1])
def test_best_per_edge_takes_each_edge_apart(order):
    scores = [
        [(True, 0.3), (False, 0.1)],
        [(True, 0.1), (False, 0.4)],
        [(True, 0.2), (False, 0.2)],
    ][::order]
    rise, fall = fit.best_per_edge(scores, [True, False])
    assert scores[rise][0][1] == 0.1
    assert scores[fall][1][1] == 0.1


def test_best_per_edge_takes_the_first_of_equals():
    scores = [[(True, 0.2)], [(True, 0.2)], [(True, 0.3)]]
    assert fit.best_per_edge(scores, [True]) == [0]


def test_best_per_edge_rejects_garbled_scores():
    with pytest.raises(FitError, match="no candidates"):
        fit.best_per_edge([], [True])
    with pytest.raises(FitError, match="wrong way"):
        fit.best_per_edge([[(False, 0.1)]], [True])
    with pytest.raises(FitError, match="edges, expected"):
        fit.best_per_edge([[(True, 0.1)]], [True, False])
    with pytest.raises(FitError, match="garbled score"):
        fit.best_per_edge([[(True, math.nan)]], [True])
    with pytest.raises(FitError, match="no candidate settles at edge 0"):
        fit.best_per_edge([[(True, math.inf)], [(True, math.inf)]], [True])


@pytest.mark.parametrize("order", [1, -1])
def test_best_total_sums_the_edges(order):
    scores = [[(True, 0.1), (False, 0.5)], [(True, 0.3), (False, 0.2)]][::order]
    best = fit.best_total(scores)
    assert sum(score for _, score in scores[best]) == pytest.approx(0.5)
    with pytest.raises(FitError):
        fit.best_total([])


# search grids

def test_grid_edges_name_the_ends():
    choices = [("share", 6, (0, 1, 6)), ("tau", 3e-9, (3e-9, 5e-9, 8e-9)), ("inner", 5, (4, 5, 6))]
    assert fit.grid_edges(choices) == [
        "share = 6 (grid 0 to 6)", "tau = 3e-09 (grid 3e-09 to 8e-09)",
    ]
    # a grid that starts at zero starts at a bound
    assert fit.grid_edges([("share", 0, (0, 1, 6))]) == []


def bowl(rows, columns, centre, holes=()):
    """Grid positions and scores that grow with the distance from `centre`."""
    positions = [(row, column) for row in range(rows) for column in range(columns)
                 if (row, column) not in holes]
    values = [0.05 + 0.01 * (abs(row - centre[0]) + abs(column - centre[1]))
              for row, column in positions]
    return positions, values


@pytest.mark.parametrize("centre", [(1, 1), (3, 5), (1, 5), (3, 1)])
def test_best_region_finds_the_bottom_of_a_bowl(centre):
    # one step inside the grid from either side of either axis, where the region's
    # neighbours on the missing side are carried on from the grid
    positions, values = bowl(5, 7, centre)
    found, best = fit.best_region(positions, values)
    assert positions[found] == centre
    assert positions[best] == centre


@pytest.mark.parametrize("centre", [(0, 3), (4, 3), (2, 0), (2, 6)])
def test_best_region_at_the_end_of_the_grid(centre):
    positions, values = bowl(5, 7, centre)
    found, _ = fit.best_region(positions, values)
    assert positions[found] == centre
    assert not fit.bracketed(positions[found], positions)


@pytest.mark.parametrize("order", [1, -1])
def test_best_region_passes_over_a_lucky_candidate(order):
    # a broad valley at (1, 1) against one low score among poor ones at (3, 5)
    positions, values = bowl(5, 7, (1, 1))
    values = [0.02 if position == (3, 5) else value for position, value in zip(positions, values)]
    positions, values = positions[::order], values[::order]
    found, best = fit.best_region(positions, values)
    assert positions[found] == (1, 1)
    assert positions[best] == (1, 1)


def test_best_region_takes_the_best_candidate_around_the_centre():
    positions, values = bowl(5, 7, (2, 3))
    values = [0.045 if position == (3, 4) else value for position, value in zip(positions, values)]
    found, best = fit.best_region(positions, values)
    assert (positions[found], positions[best]) == ((2, 3), (3, 4))


def test_best_region_avoids_a_candidate_that_does_not_settle():
    positions, values = bowl(5, 7, (2, 3))
    values = [math.inf if position == (2, 2) else value
              for position, value in zip(positions, values)]
    found, best = fit.best_region(positions, values)
    assert max(abs(positions[found][0] - 2), abs(positions[found][1] - 2)) == 2
    assert values[best] < math.inf


def test_best_region_rejects_a_garbled_grid():
    positions, values = bowl(3, 3, (1, 1))
    with pytest.raises(FitError, match="9 grid positions against 8 scores"):
        fit.best_region(positions, values[:-1])
    with pytest.raises(FitError, match="share a grid position"):
        fit.best_region(positions[:-1] + [positions[0]], values)
    with pytest.raises(FitError, match="garbled score"):
        fit.best_region(positions, values[:-1] + [math.nan])
    with pytest.raises(FitError, match="no neighbourhood"):
        fit.best_region(positions, [math.inf] * 9)


def test_bracketed_needs_all_four_sides():
    positions, _ = bowl(3, 4, (1, 1), holes={(0, 2)})
    assert fit.bracketed((1, 1), positions)
    assert not fit.bracketed((1, 2), positions)
    assert not fit.bracketed((1, 3), positions)
    assert not fit.bracketed((0, 1), positions)


def test_open_loop_holds_a_second_pole_that_the_band_cannot_see():
    # one pole and a right half-plane zero, as the loop shows at tt: the free fit
    # ran the second pole off to infinity
    frequency = np.logspace(-2, 9, 111)
    s = 1j * frequency
    measured = 2e7 * (1 - s / 7.3e7) / (1 + s / 0.5)
    fitted = fit.open_loop(frequency, measured.real, measured.imag)
    band_top = frequency[np.abs(measured) >= 0.25][-1]
    assert fitted.fp2 <= 100 * band_top * 1.0001
    assert fitted.residual < 0.02
    unity, phase_margin = fit.margin(fitted)
    assert abs(unity / 1e7 - 1) < 0.05
