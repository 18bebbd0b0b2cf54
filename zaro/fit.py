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

    # start from one pole at the gain-bandwidth and a second that sets the phase margin.
    # A second pole far above the fitted band cannot be told from none, and with a zero
    # beside it the fit can run it off to infinity, so it is held below a hundred times
    # the band's top.
    a0 = abs(measured[0])
    fp1 = unity / a0
    ceiling = math.log(100 * frequency[-1])
    fp2 = unity / math.tan(math.radians(max(min(90 - margin, 80), 5)))
    theta = np.array([math.log(a0), math.log(fp1), min(math.log(fp2), ceiling), 0.0])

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
        trial[2] = min(trial[2], ceiling)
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

def input_edges(time, vin, flat=1e-6):
    """Every step of a piecewise-flat input.

    Each is (first index, stop index, level before, level after).
    An edge runs from the last sample of one flat level to the next level, and its
    record lasts until the next edge starts.
    """
    steady = np.abs(np.diff(vin)) <= flat
    runs = []
    index = 0
    while index < len(steady):
        if steady[index]:
            stop = index
            while stop < len(steady) and steady[stop]:
                stop += 1
            runs.append((index, stop))
            index = stop
        else:
            index += 1
    edges = []
    for (_, last), (next_first, next_last) in zip(runs, runs[1:]):
        if abs(vin[next_first] - vin[last]) > flat:
            edges.append([last, next_last + 1, float(vin[last]), float(vin[next_first])])
    for edge, following in zip(edges, edges[1:]):
        edge[1] = following[0] + 1
    if edges:
        edges[-1][1] = len(vin)
    return [tuple(edge) for edge in edges]


def slew_table(time, vin, vout, levels, overdrive=0.2, skip=0.3, minimum=5):
    """Output slew rate (V/s) at each level, for the rising and the falling edge.

    Each input edge rates a level where the output first passes it while the input
    still leads by more than `overdrive`, and after the output has covered `skip` of
    that edge, so the rate is the large-signal one and not the fast start of an edge.
    Where several edges rate a level their mean is taken. At least `minimum` levels of
    each direction must be rated; any other takes the rate of the nearest rated level.
    """
    time, vin, vout = _checked(time, vin, vout)
    if np.any(np.diff(time) < 0):
        raise FitError("time is not increasing")
    levels = np.asarray(levels, dtype=float)
    slope = np.gradient(vout, time)
    edges = input_edges(time, vin)
    if not edges:
        raise FitError("input does not step")

    tables = {}
    for rising in (True, False):
        sign = 1 if rising else -1
        rates = [[] for _ in levels]
        for first, stop, before, after in edges:
            if (after > before) != rising:
                continue
            output = vout[first:stop]
            lead = sign * (after - output)
            covered = sign * (output - before) >= skip * abs(after - before)
            for index, level in enumerate(levels):
                passes = np.flatnonzero(
                    (sign * (output[:-1] - level) < 0) & (sign * (output[1:] - level) >= 0)
                    & (lead[:-1] > overdrive) & covered[:-1]
                )
                if len(passes) == 0:
                    continue
                at = first + passes[0]
                share = (level - vout[at]) / (vout[at + 1] - vout[at])
                rate = sign * (slope[at] + share * (slope[at + 1] - slope[at]))
                if rate > 0:
                    rates[index].append(rate)
        known = np.flatnonzero([len(values) > 0 for values in rates])
        if len(known) < minimum:
            raise FitError(
                f"{'rising' if rising else 'falling'} edges rate {len(known)} of the "
                f"{len(levels)} levels with the input leading by more than {overdrive:g} V, "
                f"at least {minimum} needed"
            )
        table = np.array([np.mean(values) if values else np.nan for values in rates])
        for index in np.flatnonzero(~np.isfinite(table)):
            table[index] = table[known[np.argmin(np.abs(known - index))]]
        tables[rising] = [float(value) for value in table]
    return tables[True], tables[False]


# slew recovery

BANDS = (0.1, 0.05, 0.02, 0.01, 0.005, 0.002, 0.001, 0.0005)


def _segments(time, vin):
    """Each input step as (rising, middle crossing time, first index, stop index, level
    before, level)."""
    if vin.max() - vin.min() <= 0:
        raise FitError("input does not step")
    middle = (vin.min() + vin.max()) / 2
    above = vin > middle
    crossings = list(np.flatnonzero(above[1:] != above[:-1]) + 1)
    if not crossings:
        raise FitError("input does not step")
    tolerance = 1e-4 * (vin.max() - vin.min())
    head = vin[:crossings[0]]
    before = head.min() if above[crossings[0]] else head.max()
    segments = []
    for first, stop in zip(crossings, crossings[1:] + [len(vin)]):
        start = time[first - 1] + (middle - vin[first - 1]) / (vin[first] - vin[first - 1]) * (
            time[first] - time[first - 1])

        # the segment ends where the input leaves this step's level
        level = vin[first:stop].max() if above[first] else vin[first:stop].min()
        on_level = np.flatnonzero(np.abs(vin[first:stop] - level) <= tolerance)
        if len(on_level) == 0:
            raise FitError(f"input does not settle after the step at {start:g} s")
        segments.append((bool(above[first]), start, first, first + on_level[-1] + 1, before, level))
        before = level
    return segments


def _band_entries(time, vout, segment, bands, drift):
    """Times after the input's middle crossing at which the output enters each band for good.

    The output settles against the input's level, and the bands are shares of the input step.
    """
    rising, start, first, stop, before, level = segment
    size = abs(level - before)
    swing = vout[stop - 1] - vout[first - 1]
    if (swing if rising else -swing) < 0.5 * size:
        raise FitError(
            f"output does not follow the input step at {start:g} s: it moves "
            f"{1000 * swing:.4g} mV for a step of {1000 * (level - before):.4g} mV"
        )

    # The distance from the input level is bounded from the future, so each time is the
    # last entry into its band.
    distance = np.abs(vout[first:stop] - level)
    bound = np.maximum.accumulate(distance[::-1])[::-1]
    times = []
    for band in bands:
        outside = np.flatnonzero(bound > band * size)
        if len(outside) == len(bound):
            raise FitError(
                f"output does not settle to {100 * band:g} % after the step at {start:g} s: "
                f"it ends {1000 * (vout[stop - 1] - level):+.4g} mV off the input level "
                f"of {level:g} V"
            )
        index = first + (outside[-1] + 1 if len(outside) else 0)
        times.append(max(time[index] - start, 0.0))

    last = np.flatnonzero(time[first:stop] >= time[stop - 1] - 0.1 * (time[stop - 1] - start))
    moved = np.ptp(vout[first:stop][last])
    if moved > drift * min(bands) * size:
        raise FitError(
            f"output still drifts by {1000 * moved:.4g} mV in the last tenth of the window "
            f"after the step at {start:g} s, more than {100 * drift:g} % of the "
            f"{100 * min(bands):g} % band"
        )
    return times


def settle_curve(time, vin, vout, bands=BANDS, drift=0.25):
    """Settling time of every input step at each band (a share of the step), in seconds.

    Returns one (rising, times) per step. Each time is where the output enters the band
    around the input's level for good, so the curve holds the slew, any overshoot and the
    tail alike. An output that falls short of the step, ends outside a band, or still
    drifts by `drift` of the narrowest band over the last tenth of its window fails.
    """
    time, vin, vout = _checked(time, vin, vout)
    if np.any(np.diff(time) <= 0):
        raise FitError("time is not increasing")
    return [
        (segment[0], _band_entries(time, vout, segment, bands, drift))
        for segment in _segments(time, vin)
    ]


def settle_scores(time, vin, reference, candidate, bands=BANDS):
    """Mean relative distance of a candidate's settling curve from the reference's, per edge.

    A candidate edge that does not settle scores infinity, so that it is never chosen.
    """
    ours = settle_curve(time, vin, reference, bands)
    time, vin, candidate = _checked(time, vin, candidate)
    segments = _segments(time, vin)
    scores = []
    for (rising, reference_times), segment in zip(ours, segments):
        reference_times = np.asarray(reference_times)
        if np.any(reference_times <= 0):
            raise FitError("reference settles in no time at some band")
        try:
            candidate_times = np.asarray(_band_entries(time, candidate, segment, bands, 0.25))
        except FitError:
            scores.append((rising, math.inf))
            continue
        distance = np.abs(candidate_times - reference_times) / reference_times
        scores.append((rising, float(np.mean(distance))))
    return scores


def onset_scores(time, vin, reference, candidate, covered=0.7):
    """Mean distance of a candidate's output from the reference's while it slews, per edge.

    The distance is a share of the input step, taken from each input step until the
    reference has covered `covered` of it.
    """
    time, vin, reference, candidate = _checked(time, vin, reference, candidate)
    curves = settle_curve(time, vin, reference, bands=(1 - covered,))
    scores = []
    for segment, (rising, (settled,)) in zip(_segments(time, vin), curves):
        _, start, first, _, before, level = segment
        stop = np.searchsorted(time, start + settled) + 1
        distance = np.abs(candidate[first:stop] - reference[first:stop]) / abs(level - before)
        scores.append((rising, float(np.mean(distance))))
    return scores


def _score(scores, index, edge):
    value = scores[edge][1]
    if math.isnan(value) or value < 0:
        raise FitError(f"candidate {index} has a garbled score at edge {edge}")
    return value


def best_per_edge(scores, rising):
    """Index of the lowest-scoring candidate at each edge, the first of equals.

    `scores` holds one list of (rising, score) per candidate, edge by edge, and
    `rising` the direction that each edge must have. An infinite score marks a
    candidate that does not settle there.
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
            values.append(_score(edge_scores, index, edge))
        if not np.isfinite(values).any():
            raise FitError(f"no candidate settles at edge {edge}")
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
        totals.append(sum(_score(edge_scores, index, edge) for edge in range(len(edge_scores))))
    if not np.isfinite(totals).any():
        raise FitError("no candidate settles at every edge")
    return int(np.argmin(totals))


def grid_edges(choices):
    """The chosen values that sit on an end of their search grid, as text.

    `choices` holds (name, value, grid). A grid that starts at zero starts at a bound
    (a share of zero is no effect at all), so only its largest end counts.
    """
    found = []
    for name, value, grid in choices:
        low, high = min(grid), max(grid)
        if value == high or (value == low and low != 0):
            found.append(f"{name} = {value:g} (grid {low:g} to {high:g})")
    return found


def _extrapolated(where, values, row, column, down, across):
    """A missing neighbour's score, carried on from the two cells before it on either axis.

    It is never taken as better than the cell next to it, so that noise near the end
    of a grid does not make the outside look good.
    """
    lines = []
    if across:
        lines.append(((row + down, column), (row + down, column - across)))
    if down:
        lines.append(((row, column + across), (row - down, column + across)))
    for near, far in lines:
        if near in where and far in where:
            near, far = values[where[near]], values[where[far]]
            return max(near, 2 * near - far)
    return values[where[(row, column)]]


def best_region(positions, values):
    """The grid position whose neighbourhood scores lowest, and the best candidate in it.

    `positions` holds the (row, column) of each candidate on a grid that may have holes,
    and `values` its score. A neighbourhood is a position and the eight around it, scored
    by its mean, so one lucky candidate among poor ones does not win. A neighbour that
    the grid lacks is extrapolated along the grid from the two cells before it, so that
    a position at the end of the grid gains nothing from its missing side. Returns the
    centre's index and the index of the lowest score around it, the first of equals in
    each case. An infinite score rules out its neighbourhoods.
    """
    if not positions or len(positions) != len(values):
        raise FitError(f"{len(positions)} grid positions against {len(values)} scores")
    where = {tuple(position): index for index, position in enumerate(positions)}
    if len(where) != len(positions):
        raise FitError("two candidates share a grid position")
    values = [float(value) for value in values]
    if any(math.isnan(value) or value < 0 for value in values):
        raise FitError("garbled score on the grid")

    steps = [(row, column) for row in (-1, 0, 1) for column in (-1, 0, 1)]
    means, around = [], []
    for (row, column), value in zip(positions, values):
        total, members = 0.0, []
        for down, across in steps:
            index = where.get((row + down, column + across))
            if index is not None:
                total += values[index]
                members.append(index)
                continue
            total += _extrapolated(where, values, row, column, down, across)
        means.append(total / len(steps) if math.isfinite(total) else math.inf)
        around.append(members)
    if not np.isfinite(means).any():
        raise FitError("no neighbourhood on the grid settles throughout")
    centre = int(np.argmin(means))
    best = min(around[centre], key=lambda index: (values[index], index))
    return centre, best


def bracketed(position, positions):
    """Whether a grid position has a neighbour on both sides of both axes."""
    row, column = position
    present = set(positions)
    sides = ((row - 1, column), (row + 1, column), (row, column - 1), (row, column + 1))
    return all(side in present for side in sides)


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
