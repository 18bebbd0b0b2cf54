"""Parameters of the behavioural model, fitted to transistor records of one corner."""

import math
from dataclasses import dataclass

import numpy as np

from zaro import measure
from zaro.measure import MeasureError

OFFSET_POINTS = 11
OFFSET_RANGE = (0.15, 0.15)
SLEW_POINTS = 7


class FitError(Exception):
    """A model parameter cannot be fitted from the record it was given."""


def _checked(*arrays, minimum=2):
    try:
        return measure._arrays(*arrays, minimum=minimum)
    except MeasureError as error:
        raise FitError(str(error)) from None


# open loop

@dataclass
class OpenLoop:
    a0: float
    fp1: float
    fp2: float
    fz: float
    residual: float

    def response(self, frequency):
        s = 1j * np.asarray(frequency, dtype=float)
        return self.a0 * (1 + s / self.fz) / ((1 + s / self.fp1) * (1 + s / self.fp2))


def _response(theta, frequency):
    a0, fp1, fp2 = np.exp(theta[:3])
    s = 1j * frequency
    return a0 * (1 + s * theta[3]) / ((1 + s / fp1) * (1 + s / fp2))


def _residual(theta, frequency, measured):
    ratio = _response(theta, frequency) / measured
    error = np.log(ratio)
    return np.concatenate([error.real, error.imag])


def open_loop(frequency, real, imaginary, floor=0.25, iterations=200, worst=0.1):
    """Two poles and a zero fitted to a loop gain, from its lowest frequency down to |T| = floor.

    The zero is carried as its inverse (1/fz), so that it may cross from the left
    to the right half-plane during the fit. The residual is the rms of the complex
    log error over the fitted band (0.1 is about 10 % in magnitude or 6 degrees), and a
    fit whose residual exceeds `worst` fails.
    """
    frequency, real, imaginary = _checked(frequency, real, imaginary, minimum=8)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError("frequency must be positive and increasing")
    measured = real + 1j * imaginary
    if real[0] <= 0:
        raise FitError(
            f"loop gain at {frequency[0]:g} Hz has a real part of {real[0]:g}, "
            "it must be positive (check the sign of the loop probe)"
        )
    if abs(np.angle(measured[0], deg=True)) > 10:
        raise FitError(
            f"loop gain at {frequency[0]:g} Hz has a phase of "
            f"{np.angle(measured[0], deg=True):.1f} degrees, so the record does not "
            "reach below the dominant pole"
        )
    try:
        unity, margin = measure.crossover(frequency, real, imaginary)
    except MeasureError as error:
        raise FitError(str(error)) from None

    below = np.flatnonzero(np.abs(measured) < floor)
    if len(below) == 0:
        raise FitError(f"loop gain does not fall to {floor:g} within the record")
    frequency, measured = frequency[:below[0]], measured[:below[0]]

    # start from one pole at the gain-bandwidth and a second that sets the phase margin
    a0 = abs(measured[0])
    fp1 = unity / a0
    fp2 = unity / math.tan(math.radians(max(min(90 - margin, 80), 5)))
    theta = np.array([math.log(a0), math.log(fp1), math.log(fp2), 0.0])

    # Levenberg-Marquardt with a numerical Jacobian; the zero term is scaled by the crossover
    scale = np.array([1.0, 1.0, 1.0, 1.0 / unity])
    damping = 1e-3
    error = _residual(theta, frequency, measured)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(theta)))
        for index in range(len(theta)):
            step = np.zeros(len(theta))
            step[index] = 1e-6 * scale[index]
            jacobian[:, index] = (
                _residual(theta + step, frequency, measured)
                - _residual(theta - step, frequency, measured)
            ) / (2 * step[index]) * scale[index]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        change = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
        trial = theta + change * scale
        trial_error = _residual(trial, frequency, measured)
        trial_cost = float(trial_error @ trial_error)
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-12 * max(cost, 1e-30)
            theta, error, cost = trial, trial_error, trial_cost
            damping = max(damping / 3, 1e-9)
            if converged:
                break
        else:
            damping *= 4
            if damping > 1e9:
                break

    a0, fp1, fp2 = (float(value) for value in np.exp(theta[:3]))
    inverse = float(theta[3])
    fz = math.inf if inverse == 0 else 1 / inverse
    residual = math.sqrt(cost / len(error))
    if not all(math.isfinite(value) for value in (a0, fp1, fp2, residual)):
        raise FitError("open-loop fit diverged")
    if fp2 <= fp1 or (math.isfinite(fz) and abs(fz) <= fp1):
        raise FitError(
            f"open-loop fit put the second pole ({fp2:.4g} Hz) or the zero ({fz:.4g} Hz) "
            f"below the dominant pole ({fp1:.4g} Hz)"
        )
    if residual > worst:
        raise FitError(
            f"two poles and a zero leave a residual of {residual:.3g} on the loop gain "
            f"(at most {worst:g})"
        )
    return OpenLoop(a0, fp1, fp2, fz, residual)


def margin(fit):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a fitted open loop."""
    low, high = math.log(fit.fp1), math.log(1e13)
    if abs(fit.response([fit.fp1])[0]) <= 1:
        raise FitError(f"fitted gain is below 1 at the dominant pole ({fit.fp1:.4g} Hz)")
    if abs(fit.response([1e13])[0]) >= 1:
        raise FitError("fitted gain does not fall below 1")
    for _ in range(200):
        middle = (low + high) / 2
        if abs(fit.response([math.exp(middle)])[0]) > 1:
            low = middle
        else:
            high = middle
    unity = math.exp((low + high) / 2)
    phase = (
        -math.atan(unity / fit.fp1) - math.atan(unity / fit.fp2) + math.atan(unity / fit.fz)
    )
    return unity, 180 + math.degrees(phase)


# offset and swing

def grid(low, high, points):
    return low + (high - low) * np.arange(points) / (points - 1)


def offset_table(vin, vout, vdd, a0, points=OFFSET_POINTS):
    """Input offset of the model at equal common-mode steps, from a unity-gain DC sweep.

    The model's own finite gain moves the output by (vout - vdd/2)/a0, so that share
    is added back: the model then gives the swept transfer at every point.
    """
    vin, vout = _checked(vin, vout)
    if np.any(np.diff(vin) <= 0):
        raise FitError("input sweep is not increasing")
    low, high = OFFSET_RANGE[0], vdd - OFFSET_RANGE[1]
    if vin[0] > low + 1e-6 or vin[-1] < high - 1e-6:
        raise FitError(f"sweep covers {vin[0]:g} to {vin[-1]:g} V, not {low:g} to {high:g} V")
    levels = grid(low, high, points)
    error = vout - vin
    offset = error + (vout - vdd / 2) / a0
    return low, high, [float(value) for value in np.interp(levels, vin, offset)]


def swing(vin, vout, vdd):
    """Distances of the lowest and highest output from the rails, from a rail-to-rail sweep."""
    vin, vout = _checked(vin, vout)
    if vin.min() > 1e-3 or vin.max() < vdd - 1e-3:
        raise FitError(f"sweep covers {vin.min():g} to {vin.max():g} V, not 0 to {vdd:g} V")
    low, high = float(vout.min()), float(vdd - vout.max())
    if low < 0 or high < 0 or low + high >= vdd:
        raise FitError(f"output range {vout.min():g} to {vout.max():g} V is not inside the rails")
    return low, high


# slew

def slew_table(time, vin, vout, levels, overdrive=0.2, skip=0.3):
    """Output slew rate (V/s) at each level, for the rising and the falling edge.

    Each level is taken where the output first passes it while the input still leads
    by more than `overdrive`, and after the output has covered `skip` of the step,
    so the rate is the large-signal one and not the fast start of an edge. A level
    that no edge passes that way takes the rate of the nearest level that one does.
    """
    time, vin, vout = _checked(time, vin, vout)
    if np.any(np.diff(time) < 0):
        raise FitError("time is not increasing")
    levels = np.asarray(levels, dtype=float)
    slope = np.gradient(vout, time)
    lead = vin - vout
    bottom, top = vin.min(), vin.max()
    covered = {
        True: vout >= bottom + skip * (top - bottom),
        False: vout <= top - skip * (top - bottom),
    }

    tables = {}
    for rising in (True, False):
        sign = 1 if rising else -1
        rates = np.full(len(levels), np.nan)
        for index, level in enumerate(levels):
            passes = np.flatnonzero(
                (sign * (vout[:-1] - level) < 0) & (sign * (vout[1:] - level) >= 0)
                & (sign * lead[:-1] > overdrive) & covered[rising][:-1]
            )
            if len(passes):
                rate = sign * slope[passes[0]]
                if rate > 0:
                    rates[index] = rate
        known = np.flatnonzero(np.isfinite(rates))
        if len(known) < 2:
            raise FitError(
                f"{'rising' if rising else 'falling'} edge passes fewer than two levels "
                f"with the input leading by more than {overdrive:g} V"
            )
        for index in np.flatnonzero(~np.isfinite(rates)):
            rates[index] = rates[known[np.argmin(np.abs(known - index))]]
        tables[rising] = [float(value) for value in rates]
    return tables[True], tables[False]


# slew recovery

BANDS = (0.1, 0.05, 0.02, 0.01, 0.005, 0.002, 0.001, 0.0005)


def settle_curve(time, vin, vout, bands=BANDS):
    """Settling time of every input step at each band (a share of the step), in seconds.

    Returns one (rising, times) per step. The output's distance from its final value
    is bounded from the future, so each time is where the output enters the band
    for good, and the curve holds the slew, any overshoot and the tail alike.
    """
    time, vin, vout = _checked(time, vin, vout)
    if np.any(np.diff(time) <= 0):
        raise FitError("time is not increasing")
    middle = (vin.min() + vin.max()) / 2
    if vin.max() - vin.min() <= 0:
        raise FitError("input does not step")
    above = vin > middle
    crossings = list(np.flatnonzero(above[1:] != above[:-1]) + 1)
    if not crossings:
        raise FitError("input does not step")
    tolerance = 1e-4 * (vin.max() - vin.min())
    curves = []
    for first, stop in zip(crossings, crossings[1:] + [len(vin)]):
        start = time[first - 1] + (middle - vin[first - 1]) / (vin[first] - vin[first - 1]) * (
            time[first] - time[first - 1])

        # the segment ends where the input leaves this step's level
        level = vin[first:stop].max() if above[first] else vin[first:stop].min()
        on_level = np.flatnonzero(np.abs(vin[first:stop] - level) <= tolerance)
        if len(on_level) == 0:
            raise FitError(f"input does not settle after the step at {start:g} s")
        stop = first + on_level[-1] + 1
        final = vout[stop - 1]
        size = abs(final - vout[first - 1])
        if size <= 0:
            raise FitError(f"output does not move at the step at {start:g} s")
        distance = np.abs(vout[first:stop] - final)
        bound = np.maximum.accumulate(distance[::-1])[::-1]
        times = []
        for band in bands:
            outside = np.flatnonzero(bound > band * size)
            if len(outside) == len(bound):
                raise FitError(
                    f"output does not settle to {100 * band:g} % after the step at {start:g} s"
                )
            index = first + (outside[-1] + 1 if len(outside) else 0)
            times.append(max(time[index] - start, 0.0))
        curves.append((bool(above[first]), times))
    return curves


def settle_scores(time, vin, reference, candidate, bands=BANDS):
    """Mean relative distance of a candidate's settling curve from the reference's, per edge."""
    ours = settle_curve(time, vin, reference, bands)
    theirs = settle_curve(time, vin, candidate, bands)
    if len(ours) != len(theirs):
        raise FitError(f"{len(ours)} reference steps against {len(theirs)} candidate steps")
    scores = []
    for (rising, reference_times), (_, candidate_times) in zip(ours, theirs):
        reference_times = np.asarray(reference_times)
        if np.any(reference_times <= 0):
            raise FitError("reference settles in no time at some band")
        distance = np.abs(np.asarray(candidate_times) - reference_times) / reference_times
        scores.append((rising, float(np.mean(distance))))
    return scores


def onset_scores(time, vin, reference, candidate, covered=0.7):
    """Mean distance of a candidate's output from the reference's while it slews, per edge.

    The distance is a share of the step, taken from each input step until the
    reference has covered `covered` of it.
    """
    time, vin, reference, candidate = _checked(time, vin, reference, candidate)
    curves = settle_curve(time, vin, reference, bands=(1 - covered,))
    middle = (vin.min() + vin.max()) / 2
    above = vin > middle
    firsts = np.flatnonzero(above[1:] != above[:-1]) + 1
    scores = []
    for first, (rising, (settled,)) in zip(firsts, curves):
        stop = np.searchsorted(time, time[first] + settled) + 1
        size = abs(reference[stop - 1] - reference[first - 1])
        distance = np.abs(candidate[first:stop] - reference[first:stop]) / max(size, 1e-12)
        scores.append((rising, float(np.mean(distance))))
    return scores


def best_per_edge(scores, rising):
    """Index of the lowest-scoring candidate at each edge, the first of equals.

    `scores` holds one list of (rising, score) per candidate, edge by edge, and
    `rising` the direction that each edge must have.
    """
    if not scores:
        raise FitError("no candidates")
    best = []
    for edge, direction in enumerate(rising):
        values = []
        for index, edge_scores in enumerate(scores):
            if len(edge_scores) != len(rising):
                raise FitError(
                    f"candidate {index} has {len(edge_scores)} edges, expected {len(rising)}"
                )
            if edge_scores[edge][0] != direction:
                raise FitError(f"candidate {index}: edge {edge} runs the wrong way")
            if not math.isfinite(edge_scores[edge][1]):
                raise FitError(f"candidate {index} has no finite score at edge {edge}")
            values.append(edge_scores[edge][1])
        best.append(int(np.argmin(values)))
    return best


def best_total(scores):
    """Index of the candidate with the lowest sum of its edge scores, the first of equals."""
    if not scores:
        raise FitError("no candidates")
    totals = []
    for index, edge_scores in enumerate(scores):
        if not edge_scores:
            raise FitError(f"candidate {index} has no edges")
        total = sum(score for _, score in edge_scores)
        if not math.isfinite(total):
            raise FitError(f"candidate {index} has no finite score")
        totals.append(total)
    return int(np.argmin(totals))


# agreement

def settle_error_pct(reference, model):
    """Largest magnitude of the settling-time difference, in percent of the reference.

    Both are lists of measure.Step from the same stimulus, step by step.
    """
    if not reference or len(reference) != len(model):
        raise FitError(
            f"{len(reference)} transistor steps against {len(model)} model steps"
        )
    worst = 0.0
    for ours, theirs in zip(reference, model):
        if ours.rising != theirs.rising:
            raise FitError("transistor and model steps differ in direction")
        if ours.settle <= 0:
            raise FitError("transistor step settles in no time")
        worst = max(worst, abs(theirs.settle - ours.settle) / ours.settle * 100)
    return worst
