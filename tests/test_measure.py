import math

import numpy as np
import pytest

from zaro import measure
from zaro.measure import MeasureError


def loop_gain(frequency, gain, poles):
    value = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        value = value / (1 + 1j * frequency / pole)
    return value


def exact_crossover(gain, poles):
    """Unity-gain frequency by bisection in log frequency, and its phase margin."""
    low, high = math.log(1.0), math.log(1e12)
    for _ in range(200):
        middle = (low + high) / 2
        if abs(loop_gain(np.array([math.exp(middle)]), gain, poles)[0]) > 1:
            low = middle
        else:
            high = middle
    unity = math.exp(low)
    margin = 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles)
    return unity, margin


# offset and mismatch

def test_offset_in_sweep_order():
    vin = np.array([0.15, 0.9, 1.65])
    vout = vin + np.array([1.5e-3, -0.2e-3, 0.7e-3])
    assert measure.offset_mv(vin, vout) == pytest.approx([1.5, -0.2, 0.7])
    assert measure.span(measure.offset_mv(vin, vout)) == pytest.approx(1.7)


@pytest.mark.parametrize("values", [[-0.3, 0.1, 0.5], [0.5, 0.1, -0.3]])
def test_span_across_zero(values):
    assert measure.span(values) == pytest.approx(0.8)


@pytest.mark.parametrize(
    "values, expected",
    [([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0), ([5.0, -3.0], 5.0), ([-3.0, 5.0], 5.0)],
)
def test_worst_keeps_sign(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1], [1, 2, 0], [2, 1, 0]])
def test_mismatch_orders_by_input(order):
    vin = np.array([0.15, 0.9, 1.65])[order]
    vout = vin + np.array([1.2e-3, -0.8e-3, 2.5e-3])[order]
    assert measure.mismatch_mv(vin, vout) == pytest.approx((1.2, -0.8, 2.5))


def test_mismatch_needs_three_levels():
    with pytest.raises(MeasureError, match="expected three"):
        measure.mismatch_mv([0.15, 1.65], [0.15, 1.65])
    with pytest.raises(MeasureError, match="repeats"):
        measure.mismatch_mv([0.15, 0.15, 1.65], [0.15, 0.15, 1.65])


def test_empty_or_nan_record_fails():
    with pytest.raises(MeasureError, match="points"):
        measure.worst([])
    with pytest.raises(MeasureError, match="NaN"):
        measure.offset_mv([0.2, 0.5], [0.2, float("nan")])


# loop gain

FREQUENCY = np.logspace(2, 10, 801)


@pytest.mark.parametrize(
    "gain, poles",
    [
        (1000, [1e4]),
        (300, [2e4]),
        (1000, [1e4, 2e7]),
        (1000, [1e4, 5e6]),
        (1000, [1e4, 1e6, 3e6]),
    ],
)
def test_crossover_known_loops(gain, poles):
    value = loop_gain(FREQUENCY, gain, poles)
    unity, margin = measure.crossover(FREQUENCY, value.real, value.imag)
    expected_unity, expected_margin = exact_crossover(gain, poles)
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_one_pole_closed_form():
    value = loop_gain(FREQUENCY, 1000, [1e4])
    unity, margin = measure.crossover(FREQUENCY, value.real, value.imag)
    assert unity == pytest.approx(1e4 * math.sqrt(1000**2 - 1), rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000**2 - 1))), abs=0.05)


def test_unstable_loop_gives_negative_margin():
    # Phase passes -180 degrees before the crossover, so the wrapped angle jumps there.
    value = loop_gain(FREQUENCY, 1000, [1e4, 1e6, 3e6])
    _, margin = measure.crossover(FREQUENCY, value.real, value.imag)
    assert margin < -10


def test_crossover_takes_first_fall():
    value = loop_gain(FREQUENCY, 1000, [1e4, 2e7])
    bump = np.where((FREQUENCY > 1e9) & (FREQUENCY < 2e9), 1e5, 1.0)
    value = value * bump
    unity, _ = measure.crossover(FREQUENCY, value.real, value.imag)
    assert unity == pytest.approx(exact_crossover(1000, [1e4, 2e7])[0], rel=2e-3)


def test_crossover_failures():
    value = loop_gain(FREQUENCY, 0.5, [1e4])
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.crossover(FREQUENCY, value.real, value.imag)

    value = loop_gain(FREQUENCY[:100], 1e6, [1e2])
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.crossover(FREQUENCY[:100], value.real, value.imag)

    value = -loop_gain(FREQUENCY, 1000, [1e4])
    with pytest.raises(MeasureError, match="must be positive"):
        measure.crossover(FREQUENCY, value.real, value.imag)

    value = loop_gain(FREQUENCY, 1000, [1e4])
    with pytest.raises(MeasureError, match="not increasing"):
        measure.crossover(FREQUENCY[::-1], value.real, value.imag)


@pytest.mark.parametrize(
    "vcm, unity, expected",
    [
        ([0.3, 0.9, 1.5], [8e6, 10e6, 12e6], [-20, 0, 20]),
        ([0.9, 1.5, 0.3], [10e6, 12e6, 8e6], [0, 20, -20]),
        ([1.5, 0.3, 0.9005], [12e6, 8e6, 10e6], [20, -20, 0]),
    ],
)
def test_ugf_deviation(vcm, unity, expected):
    assert measure.ugf_deviation_pct(vcm, unity, 1.8) == pytest.approx(expected)


def test_ugf_deviation_needs_one_middle_point():
    with pytest.raises(MeasureError, match="within 1 mV of VDD/2"):
        measure.ugf_deviation_pct([0.3, 0.9015, 1.5], [1, 2, 3], 1.8)
    with pytest.raises(MeasureError, match="2 common-mode points"):
        measure.ugf_deviation_pct([0.9, 0.9, 1.5], [1, 2, 3], 1.8)


# step response

STEP = 10e-12
LOW, HIGH, EDGE = 0.35, 1.35, 1e-9


def ramp_input(time, rise, fall):
    return np.interp(time, [0, rise, rise + EDGE, fall, fall + EDGE, time[-1]],
                     [LOW, LOW, HIGH, HIGH, LOW, LOW])


def rc_edge(time, start, begin, end, tau):
    """RC response to a linear edge from `begin` to `end` starting at `start`."""
    slope = (end - begin) / EDGE
    elapsed = time - start
    during = begin + slope * (elapsed - tau * (1 - np.exp(-elapsed / tau)))
    after = end - slope * tau * (np.exp(EDGE / tau) - 1) * np.exp(-elapsed / tau)
    return np.where(elapsed < 0, begin, np.where(elapsed < EDGE, during, after))


def rc_settle(tau):
    return tau * math.log(1000 * tau / EDGE * (math.exp(EDGE / tau) - 1)) - EDGE / 2


def test_rc_settling_rise_and_fall():
    time = np.arange(0, 210e-9, STEP)
    rise, fall = 10e-9, 110e-9
    vin = ramp_input(time, rise, fall)
    vout = np.where(time < fall, rc_edge(time, rise, LOW, HIGH, 3e-9),
                    rc_edge(time, fall, HIGH, LOW, 5e-9))

    steps = measure.steps(time, vin, vout)
    assert [step.rising for step in steps] == [True, False]
    assert steps[0].settle == pytest.approx(rc_settle(3e-9), abs=0.02e-9)
    assert steps[1].settle == pytest.approx(rc_settle(5e-9), abs=0.02e-9)


def test_ideal_step_settles_in_tau_ln_1000():
    time = np.arange(0, 100e-9, 1e-12)
    vin = np.where(time < 10e-9, 0.0, 1.0)
    vout = np.where(time < 10e-9, 0.0, 1 - np.exp(-(time - 10e-9) / 4e-9))
    (step,) = measure.steps(time, vin, vout)
    assert step.settle == pytest.approx(4e-9 * math.log(1000), abs=0.01e-9)


def test_slew_from_20_to_80_percent():
    time = np.arange(0, 200e-9, STEP)
    rise, fall = 10e-9, 100e-9
    vin = ramp_input(time, rise, fall)
    # 100 V/us up and 50 V/us down
    vout = np.interp(time, [0, rise, rise + 10e-9, fall, fall + 20e-9, time[-1]],
                     [LOW, LOW, HIGH, HIGH, LOW, LOW])

    up, down = measure.steps(time, vin, vout)
    assert up.slew == pytest.approx(100e6, rel=1e-3)
    assert down.slew == pytest.approx(50e6, rel=1e-3)
    assert up.settle == pytest.approx(10e-9 - 0.01e-9 - EDGE / 2, abs=0.01e-9)
    assert down.settle == pytest.approx(20e-9 - 0.02e-9 - EDGE / 2, abs=0.01e-9)


def test_falling_step_first_keeps_time_order():
    time = np.arange(0, 200e-9, STEP)
    vin = HIGH + LOW - ramp_input(time, 10e-9, 100e-9)
    vout = np.where(time < 100e-9, rc_edge(time, 10e-9, HIGH, LOW, 2e-9),
                    rc_edge(time, 100e-9, LOW, HIGH, 4e-9))
    down, up = measure.steps(time, vin, vout)
    assert (down.rising, up.rising) == (False, True)
    assert down.settle == pytest.approx(rc_settle(2e-9), abs=0.02e-9)
    assert up.settle == pytest.approx(rc_settle(4e-9), abs=0.02e-9)


def test_step_failures():
    time = np.arange(0, 100e-9, STEP)
    with pytest.raises(MeasureError, match="does not step"):
        measure.steps(time, np.full_like(time, 0.9), np.full_like(time, 0.9))

    vin = np.where(time < 10e-9, LOW, HIGH)
    slow = rc_edge(time, 10e-9, LOW, HIGH, 30e-9)
    with pytest.raises(MeasureError, match="ends -50.64 mV off the input level"):
        measure.steps(time, vin, slow)

    # enters the band 87 ns after the step, inside the last tenth of the record
    late = rc_edge(time, 10e-9, LOW, HIGH, 12.6e-9)
    with pytest.raises(MeasureError, match="does not settle after the step"):
        measure.steps(time, vin, late)

    inverted = LOW + HIGH - rc_edge(time, 10e-9, LOW, HIGH, 2e-9)
    with pytest.raises(MeasureError, match="does not follow"):
        measure.steps(time, vin, inverted)


# settling against the input level

def test_output_that_hardly_moves_fails():
    # against its own last sample this output would read 0 ns
    time = np.arange(0, 1e-6, 1e-10)
    vin = np.where(time < 10e-9, LOW, HIGH)
    vout = LOW + 0.5e-3 * (vin - LOW) / (HIGH - LOW)
    with pytest.raises(MeasureError, match="moves 0.5 mV for a step of 1000 mV"):
        measure.steps(time, vin, vout)


def test_output_that_stops_short_fails():
    # 100 mV short of the input, 137 ns against its own last sample
    time = np.arange(0, 1e-6, 1e-10)
    vin = np.where(time < 10e-9, LOW, HIGH)
    vout = rc_edge(time, 10e-9, LOW, HIGH - 0.1, 20e-9)
    with pytest.raises(measure.OffLevel, match="ends -100 mV off the input level of 1.35 V"):
        measure.steps(time, vin, vout)


def tail_record(stop):
    """A 3 ns edge that leaves 0.3 % of the step to a 2 us tail, on a 1 ns grid."""
    time = np.arange(0, stop, 1e-9)
    vin = ramp_input(time, 10e-9, 2 * stop)
    elapsed = np.maximum(time - 10e-9, 0)
    vout = HIGH - (HIGH - LOW) * (0.997 * np.exp(-elapsed / 3e-9) + 0.003 * np.exp(-elapsed / 2e-6))
    return time, vin, vout


def test_slow_tail_is_timed_to_the_input_level():
    # the tail falls below 0.1 % after 2 us ln 3
    (step,) = measure.steps(*tail_record(4e-6))
    assert step.settle == pytest.approx(2e-6 * math.log(3) - EDGE / 2, abs=1e-9)


def test_slow_tail_cut_short_fails():
    # 123 ns against its own last sample
    with pytest.raises(MeasureError, match="ends -1.821 mV off the input level"):
        measure.steps(*tail_record(1.01e-6))


def test_drift_at_the_end_fails():
    # settled by 30 ns, then a ramp of 0.9 mV over the last 300 ns, still inside the band,
    # which moves 0.2967 mV over the last tenth of the window (98.9 ns)
    time = np.arange(0, 1e-6, 1e-10)
    vin = ramp_input(time, 10e-9, 2e-6)
    ramp = np.interp(time, [0, 0.7e-6, 1e-6], [0, 0, 0.9e-3])
    vout = rc_edge(time, 10e-9, LOW, HIGH, 3e-9) + ramp
    with pytest.raises(MeasureError, match="drifts by 0.2967 mV in the last tenth"):
        measure.steps(time, vin, vout)

    # half of that drift stays inside a quarter of the band
    (step,) = measure.steps(time, vin, vout - 0.5 * ramp)
    assert step.settle == pytest.approx(rc_settle(3e-9), abs=0.2e-9)


@pytest.mark.parametrize("offset, remaining", [(0.5e-3, 1.5e-3), (-0.5e-3, 0.5e-3)])
def test_output_offset_moves_the_band_entry(offset, remaining):
    # an RC edge ending `offset` above the input enters the 1 mV band once it is
    # `remaining` from its own end
    time = np.arange(0, 300e-9, STEP)
    vin = ramp_input(time, 10e-9, 1e-6)
    vout = rc_edge(time, 10e-9, LOW, HIGH + offset, 5e-9)
    (step,) = measure.steps(time, vin, vout)
    slope = (HIGH + offset - LOW) / EDGE
    entry = 5e-9 * math.log(slope * 5e-9 * (math.exp(EDGE / 5e-9) - 1) / remaining)
    assert step.settle == pytest.approx(entry - EDGE / 2, abs=0.02e-9)


def test_step_time_order():
    time = np.arange(0, 100e-9, 1e-12)
    vin = np.where(time < 10e-9, 0.0, 1.0)
    vout = np.where(time < 10e-9, 0.0, 1 - np.exp(-(time - 10e-9) / 4e-9))

    # a repeated time point, as at a breakpoint, is accepted
    repeated = np.insert(time, 5000, time[5000])
    (step,) = measure.steps(repeated, np.insert(vin, 5000, vin[5000]),
                            np.insert(vout, 5000, vout[5000]))
    assert step.settle == pytest.approx(4e-9 * math.log(1000), abs=0.01e-9)

    swapped = time.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(MeasureError, match="time is not increasing"):
        measure.steps(swapped, vin, vout)


# start-up

START = np.arange(0, 5e-6 + 0.5e-9, 1e-9)
RAMP_END = 0.999e-6


def start_up(knots, errors):
    vdd = np.minimum(1.8, 1.8 * START / 1e-6)
    vin = np.full_like(START, 0.9)
    return START, vdd, vin, vin - np.interp(START, knots, errors)


def test_ready_at_ramp_end():
    record = start_up([0, 0.5e-6, 0.8e-6, 5e-6], [0.9, 0.9, 0, 0])
    assert measure.ready_time(*record) == 0.0


def test_ready_after_ramp():
    record = start_up([0, 1.5e-6, 2.0e-6, 5e-6], [0.5, 0.5, 0, 0])
    assert measure.ready_time(*record) == pytest.approx(1.999e-6 - RAMP_END, abs=1e-10)


def test_ready_after_late_excursion():
    # the output leaves the band again from 3.0 us to 3.2 us, 5 mV above vin
    record = start_up([0, 1.5e-6, 2.0e-6, 3.0e-6, 3.1e-6, 3.2e-6, 5e-6],
                      [0.5, 0.5, 0, 0, -5e-3, 0, 0])
    assert measure.ready_time(*record) == pytest.approx(3.18e-6 - RAMP_END, abs=1e-10)


def test_never_ready_fails():
    record = start_up([0, 5e-6], [0.5, 0.5])
    with pytest.raises(MeasureError, match="not ready at the end"):
        measure.ready_time(*record)

    record = start_up([0, 4e-6, 5e-6], [0.5, 0, 1.5e-3])
    with pytest.raises(MeasureError, match="not ready at the end"):
        measure.ready_time(*record)


def test_supply_must_ramp():
    time, vdd, vin, vout = start_up([0, 5e-6], [0, 0])
    with pytest.raises(MeasureError, match="already up"):
        measure.ready_time(time, np.full_like(time, 1.8), vin, vout)


# sampling windows

def test_window_ends():
    phi = np.array([0, 0, 1.8, 1.8, 1.8, 0, 0, 1.8, 1.8, 0.9, 0])
    assert measure.window_ends(phi, 0.9) == [4, 8]


def test_open_window_fails():
    with pytest.raises(MeasureError, match="still open"):
        measure.window_ends([0, 1.8, 0, 1.8], 0.9)
