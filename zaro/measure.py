"""Measurements on simulation records, as plain functions on numpy arrays."""

from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    """A measurement cannot be decided from the record it was given."""


class OffLevel(MeasureError):
    """An output ends outside the settling band around its input's level."""


# input checks

def _arrays(*arrays, minimum=2):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    length = len(arrays[0])
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise MeasureError("arrays of unequal length or shape")
        if not np.all(np.isfinite(array)):
            raise MeasureError("record holds a NaN or infinite value")
    if length < minimum:
        raise MeasureError(f"record has {length} points, at least {minimum} needed")
    return arrays


def _increasing(scale, name, strict=True):
    steps = np.diff(scale)
    backwards = steps <= 0 if strict else steps < 0
    if np.any(backwards):
        raise MeasureError(f"{name} is not increasing")


# crossings

def _cross(time, values, level, rising, start=0, stop=None):
    """First interpolated passage of `values` through `level` within [start, stop].

    Returns the time and the index of the sample before it, or None.
    """
    stop = len(values) - 1 if stop is None else stop
    head, tail = values[start:stop], values[start + 1:stop + 1]
    if rising:
        hits = np.flatnonzero((head < level) & (tail >= level))
    else:
        hits = np.flatnonzero((head > level) & (tail <= level))
    if len(hits) == 0:
        return None
    index = start + hits[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index]), index


def _band_exit(time, error, band, start=0):
    """Time at which `error` last falls back into `band`, or None when it never leaves it.

    The caller must make sure the last sample is inside the band.
    """
    outside = np.flatnonzero(error[start:] > band)
    if len(outside) == 0:
        return None
    index = start + outside[-1]
    fraction = (error[index] - band) / (error[index] - error[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


# offset and mismatch

def offset_mv(vin, vout):
    vin, vout = _arrays(vin, vout, minimum=1)
    return 1000.0 * (vout - vin)


def span(values):
    (values,) = _arrays(values, minimum=1)
    return float(values.max() - values.min())


def worst(values):
    """The value of largest magnitude, with its sign."""
    (values,) = _arrays(values, minimum=1)
    return float(values[np.argmax(np.abs(values))])


def mismatch_mv(vin, vout):
    """Offset in mV at the lowest, middle and highest of three input levels."""
    vin, vout = _arrays(vin, vout, minimum=1)
    if len(vin) != 3:
        raise MeasureError(f"mismatch record has {len(vin)} rows, expected three")
    if len(np.unique(vin)) != 3:
        raise MeasureError("mismatch record repeats an input level")
    order = np.argsort(vin)
    offsets = offset_mv(vin, vout)[order]
    return tuple(float(value) for value in offsets)


# loop gain

def crossover(frequency, real, imaginary):
    """Unity-gain frequency in Hz and phase margin in degrees of a loop gain.

    The loop gain must be positive at the lowest frequency, which is the case
    for a negative-feedback loop probed with the project's sign convention.
    """
    frequency, real, imaginary = _arrays(frequency, real, imaginary)
    _increasing(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
    if real[0] <= 0:
        raise MeasureError(
            f"loop gain at {frequency[0]:g} Hz has a real part of {real[0]:g}, "
            "it must be positive (check the sign of the loop probe)"
        )

    gain = real + 1j * imaginary
    magnitude = np.abs(gain)
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(falls) == 0:
        raise MeasureError(
            f"loop gain never falls through 1 (magnitude from {magnitude.max():.4g} "
            f"down to {magnitude.min():.4g} between {frequency[0]:g} and {frequency[-1]:g} Hz)"
        )
    index = falls[0]
    if magnitude[index + 1] == 0:
        raise MeasureError(f"loop gain is zero at {frequency[index + 1]:g} Hz")

    # log-log interpolation, phase linear in log frequency
    log_frequency = np.log(frequency[index:index + 2])
    log_magnitude = np.log(magnitude[index:index + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    unity = float(np.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0])))

    phase = np.unwrap(np.angle(gain))
    phase_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    return unity, float(180.0 + np.degrees(phase_unity))


def ugf_deviation_pct(vcm, unity, vdd):
    """Deviation of each crossover from the one at mid supply, in percent."""
    vcm, unity = _arrays(vcm, unity, minimum=1)
    middle = np.flatnonzero(np.abs(vcm - vdd / 2) <= 1e-3 + 1e-12)
    if len(middle) == 0:
        raise MeasureError(
            f"no common-mode point within 1 mV of VDD/2 = {vdd / 2:g} V "
            f"(points: {', '.join(f'{value:g}' for value in vcm)})"
        )
    if len(middle) > 1:
        raise MeasureError(f"{len(middle)} common-mode points within 1 mV of VDD/2")
    return [float(value) for value in 100.0 * (unity / unity[middle[0]] - 1.0)]


# step response

@dataclass
class Step:
    rising: bool
    settle: float
    slew: float


def steps(time, vin, vout, fraction=1e-3, flat=1e-4, drift=0.25):
    """Settling time (s) and 20-80 % slew rate (V/s) of every input step.

    The output settles against the input's level after the step, which is where a
    buffer must end, with a band of `fraction` of the input step. An input sample
    within `flat` of the step from a level is taken as still on that level.
    """
    time, vin, vout = _arrays(time, vin, vout)
    _increasing(time, "time", strict=False)
    bottom, top = vin.min(), vin.max()
    if top - bottom <= 0:
        raise MeasureError("input does not step")
    tolerance = flat * (top - bottom)

    above = vin > (bottom + top) / 2
    crossings = list(np.flatnonzero(above[1:] != above[:-1]))
    if not crossings:
        raise MeasureError("input does not step")
    bounds = crossings[1:] + [len(time) - 1]

    results = []
    start = None
    before = None
    for crossing, bound in zip(crossings, bounds):
        rising = bool(above[crossing + 1])
        segment = vin[crossing + 1:bound + 1]
        after = segment.max() if rising else segment.min()

        # levels and edges of this step
        if before is None:
            head = vin[:crossing + 1]
            before = head.min() if rising else head.max()
            start = np.flatnonzero(np.abs(head - before) <= tolerance)[-1]
        on_level = np.flatnonzero(np.abs(vin[:bound + 1] - after) <= tolerance)
        end = on_level[-1] if bound < len(time) - 1 else bound
        size = after - before

        middle = _cross(time, vin, (before + after) / 2, rising, start, end)
        if middle is None:
            raise MeasureError(f"input step at {time[crossing]:g} s has no middle crossing")
        middle = middle[0]
        window = time[end] - middle
        band = fraction * abs(size)
        initial, final = vout[start], vout[end]
        swing = final - initial

        # the output must cover the step and end on the input's level
        if swing * np.sign(size) < 0.5 * abs(size):
            raise MeasureError(
                f"output does not follow the input step at {middle:g} s: it moves "
                f"{1000 * swing:.4g} mV for a step of {1000 * size:.4g} mV"
            )
        if abs(final - after) > band:
            raise OffLevel(
                f"output ends {1000 * (final - after):+.4g} mV off the input level of "
                f"{after:g} V after the step at {middle:g} s, outside the "
                f"{100 * fraction:g} % band of {1000 * band:.4g} mV"
            )

        # settling
        error = np.abs(vout[:end + 1] - after)
        exit_time = _band_exit(time, error, band, start)
        settle = 0.0 if exit_time is None else max(0.0, exit_time - middle)
        if settle > 0.9 * window:
            raise MeasureError(
                f"output does not settle after the step at {middle:g} s before "
                f"{time[end]:g} s (last {100 * fraction:g} % band exit at {exit_time:g} s)"
            )
        last = np.flatnonzero(time[:end + 1] >= time[end] - 0.1 * window)
        moved = np.ptp(vout[last])
        if moved > drift * band:
            raise MeasureError(
                f"output still drifts by {1000 * moved:.4g} mV in the last tenth of the "
                f"window after the step at {middle:g} s, more than {100 * drift:g} % of "
                f"the {1000 * band:.4g} mV band"
            )

        # slew
        low = _cross(time, vout, initial + 0.2 * swing, rising, start, end)
        high = None if low is None else _cross(
            time, vout, initial + 0.8 * swing, rising, low[1], end
        )
        if high is None or high[0] <= low[0]:
            raise MeasureError(f"cannot resolve the output slew after {middle:g} s")
        slew = 0.6 * abs(swing) / (high[0] - low[0])

        results.append(Step(rising, settle, slew))
        start = end
        before = after
    return results


# start-up

def ready_time(time, vdd, vin, vout, band=1e-3, fraction=0.999):
    """Time from the end of the supply ramp until vout stays within `band` of vin."""
    time, vdd, vin, vout = _arrays(time, vdd, vin, vout)
    _increasing(time, "time", strict=False)
    final = vdd[-1]
    if final <= 0:
        raise MeasureError(f"supply ends at {final:g} V")
    if vdd[0] >= fraction * final:
        raise MeasureError("supply is already up at the start of the record")
    ramp_end = _cross(time, vdd, fraction * final, True)[0]

    error = np.abs(vout - vin)
    if error[-1] > band:
        raise MeasureError(
            f"buffer not ready at the end of the record: |vout - vin| = "
            f"{1000 * error[-1]:.4g} mV at {time[-1]:g} s"
        )
    exit_time = _band_exit(time, error, band)
    if exit_time is None or exit_time <= ramp_end:
        return 0.0
    return float(exit_time - ramp_end)


# sampling windows

def window_ends(phi, threshold):
    """Index of the last sample of each window in which phi is above `threshold`."""
    (phi,) = _arrays(phi)
    high = phi > threshold
    if high[-1]:
        raise MeasureError("a sampling window is still open at the end of the record")
    return [int(index) for index in np.flatnonzero(high[:-1] & ~high[1:])]
