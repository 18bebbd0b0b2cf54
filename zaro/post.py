"""Figures of a bench run: python3 -m zaro.post BENCH."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from zaro import measure, wrdata
from zaro.measure import MeasureError
from zaro.wrdata import DataError

WINDOWS = 8
OFFSET_STEP = 0.025


class SetupError(Exception):
    """The environment of a post run is incomplete."""


def constant(block, name):
    values = block[name]
    if np.ptp(values) > 1e-6:
        raise MeasureError(
            f"{block.path}: '{name}' varies within the block at line {block.line}"
        )
    return float(values[0])


# benches

def offset(folder, vdd):
    path = folder / "offset.dat"
    block = wrdata.read_one(path, columns=("vin", "vout", "nxd", "pxd"))
    low, high = 0.15, vdd() - 0.15
    vin = block["vin"]
    if vin.min() > low + 1e-3 or vin.max() < high - 1e-3:
        raise MeasureError(
            f"{path}: sweep covers {vin.min():g} to {vin.max():g} V, "
            f"not {low:g} to {high:g} V"
        )
    needed = int(round((high - low) / OFFSET_STEP)) + 1
    if len(vin) < needed:
        raise MeasureError(
            f"{path}: sweep has {len(vin)} points, at least {needed} needed for "
            f"{1000 * OFFSET_STEP:g} mV steps from {low:g} to {high:g} V"
        )

    offsets = measure.offset_mv(vin, block["vout"])
    figures = [("vos_mv", value) for value in offsets]
    figures.append(("vos_span_mv", measure.span(offsets)))
    figures.append(("nx_diff_mv", measure.worst(1000 * block["nxd"])))
    figures.append(("px_diff_mv", measure.worst(1000 * block["pxd"])))
    return figures


def mismatch(folder, vdd):
    figures = []
    for block in wrdata.read(folder / "mismatch.dat", columns=("vin", "vout")):
        low, middle, high = measure.mismatch_mv(block["vin"], block["vout"])
        figures += [("vos_low_mv", low), ("vos_mid_mv", middle), ("vos_high_mv", high)]
    return figures


def crossovers(path, level):
    """Unity-gain frequency and phase margin of every block of a loop-gain file."""
    results = []
    for block in wrdata.read(path, scale="frequency", columns=(level, "lre", "lim")):
        try:
            unity, margin = measure.crossover(block.scale, block["lre"], block["lim"])
        except MeasureError as error:
            raise MeasureError(f"{path}: block at line {block.line}: {error}") from None
        results.append((constant(block, level), unity, margin))
    return results


def loop(folder, vdd):
    results = crossovers(folder / "loop.dat", "vcm")
    figures = []
    for _, unity, margin in results:
        figures += [("ugf_mhz", unity / 1e6), ("pm_deg", margin)]
    vcm = [point for point, _, _ in results]
    unity = [value for _, value, _ in results]
    deviations = measure.ugf_deviation_pct(vcm, unity, vdd())
    figures += [("ugf_dev_pct", value) for value in deviations]
    return figures


def settle(folder, vdd):
    path = folder / "settle.dat"
    block = wrdata.read_one(path, scale="time", columns=("vin", "vout"))
    try:
        steps = measure.steps(block.scale, block["vin"], block["vout"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    directions = {step.rising for step in steps}
    if directions != {True, False}:
        raise MeasureError(f"{path}: record needs both a rising and a falling step")

    figures = []
    for step in steps:
        figures.append(("t_settle_ns", step.settle * 1e9))
        figures.append(("slew_rise_vus" if step.rising else "slew_fall_vus", step.slew * 1e-6))
    for name in ("ba", "bb"):
        if name in block:
            figures += [(f"{name}_min_v", block[name].min()), (f"{name}_max_v", block[name].max())]
    return figures


def startup(folder, vdd):
    figures = []
    for ramp in ("1us", "20us"):
        path = folder / f"startup_{ramp}.dat"
        block = wrdata.read_one(path, scale="time", columns=("vdd", "vin", "vout"))
        try:
            ready = measure.ready_time(block.scale, block["vdd"], block["vin"], block["vout"])
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        figures.append(("t_ready_us", ready * 1e6))
    return figures


def cascode(folder, vdd):
    figures = []
    for name, loop_name in (("a", "boost_a"), ("b", "boost_b"), ("servo", "servo")):
        for _, unity, margin in crossovers(folder / f"cascode_{name}.dat", "level"):
            figures.append((f"pm_{loop_name}_deg", margin))
            figures.append((f"ugf_{loop_name}_mhz", unity / 1e6))
    return figures


def samples(folder, vdd):
    """Input and held value at the end of every sampling window."""
    path = folder / "function.dat"
    block = wrdata.read_one(path, scale="time", columns=("vin", "vcap", "phi"))
    # The switch turns off and injects its channel charge well before phi falls to
    # VDD/2, so the window is taken to end where phi leaves 90% of VDD.
    try:
        ends = measure.window_ends(block["phi"], 0.9 * vdd())
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(ends) != WINDOWS:
        raise MeasureError(f"{path}: {len(ends)} sampling windows, expected {WINDOWS}")
    return [(block.scale[index], block["vin"][index], block["vcap"][index]) for index in ends]


def function(folder, vdd):
    figures = []
    for _, vin, vcap in samples(folder, vdd):
        figures += [("level_v", vin), ("error_mv", 1000 * abs(vcap - vin))]
    return figures


BENCHES = {
    "offset": offset,
    "mismatch": mismatch,
    "loop": loop,
    "settle": settle,
    "startup": startup,
    "cascode": cascode,
    "function": function,
}


# environment

def run_folder(environ):
    value = environ.get("SIGNOFF_DIR")
    if not value:
        raise SetupError("SIGNOFF_DIR is not set")
    folder = Path(value)
    if not folder.is_dir():
        raise SetupError(f"SIGNOFF_DIR '{value}' is not a folder")
    return folder


def supply(environ):
    def vdd():
        value = environ.get("SIGNOFF_VDD")
        if not value:
            raise SetupError("SIGNOFF_VDD is not set")
        try:
            number = float(value)
        except ValueError:
            raise SetupError(f"SIGNOFF_VDD '{value}' is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise SetupError(f"SIGNOFF_VDD '{value}' is not a positive supply")
        return number
    return vdd


def collect(bench, environ):
    if bench not in BENCHES:
        raise SetupError(f"unknown bench '{bench}' (known: {', '.join(BENCHES)})")
    return BENCHES[bench](run_folder(environ), supply(environ))


def checked(figures):
    if not figures:
        raise MeasureError("no figures")
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return figures


def guarded(label, produce, errors, out, err):
    """Print every figure that `produce` gives, or else only the error that stopped it.

    Returns the exit status.
    """
    try:
        figures = checked(produce())
    except errors as error:
        print(f"{label}: {error}", file=err)
        return 1
    for name, value in figures:
        print(f"{name} = {float(value):.6g}", file=out)
    return 0


def main(argv=None, environ=None, out=None, err=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    out = out or sys.stdout
    err = err or sys.stderr

    if len(argv) != 1:
        print(f"usage: python3 -m zaro.post BENCH  (BENCH: {' | '.join(BENCHES)})", file=err)
        return 2
    bench = argv[0]

    return guarded(
        f"zaro.post {bench}", lambda: collect(bench, environ),
        (SetupError, DataError, MeasureError), out, err,
    )


if __name__ == "__main__":
    sys.exit(main())
