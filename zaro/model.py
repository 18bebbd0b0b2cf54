"""Model bench: python3 -m zaro.model, a command bench of signoff at one corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from zaro import fit, measure, wrdata
from zaro.fit import FitError
from zaro.measure import MeasureError
from zaro.post import SetupError, guarded, run_folder, supply
from zaro.wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "zaro.osdi"
NO_ZERO = 1e15
ROOM_A, ROOM_B = 0.35, 0.6
# Largest time step of a step run. The step control at reltol 1e-4 still resolves each
# edge; on the settle bench at tt (extracted core) 2 ns against 0.2 ns moved the settling
# times by 0.08 ns and ran five times faster.
MAX_STEP = "2n"
ERROR_LINE = re.compile(r"^\s*error\b|\berror:|\bfatal error\b|timestep too small", re.IGNORECASE)


class SimulationError(Exception):
    """An ngspice run of the model bench failed."""


# The bench writes its card and records before its last runs, and prints figures only
# once it has finished.
FINISHED = re.compile(r"^settle_err_pct = \S+$", re.MULTILINE)


def check_finished(folder):
    """Fails unless the model bench's run in `folder` went to its end."""
    log = folder / "command.log"
    if not log.is_file() or not FINISHED.search(log.read_text(errors="replace")):
        raise SetupError(f"{log}: the model bench did not finish in this folder")


# decks

def transistor_top(environ):
    header, netlist = environ.get("SIGNOFF_HEADER"), environ.get("SIGNOFF_NETLIST")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value or not Path(value).is_file():
            raise SetupError(f"{name} '{value}' is not a file")
    return (
        f".include {header}\n"
        f".include {netlist}\n"
        f".include {ROOT / 'spice' / 'zaro_opamp.spice'}\n"
        f".include {ROOT / 'spice' / 'zaro_buffer.spice'}\n"
        f".include {ROOT / 'benches' / 'sampler.spice'}\n"
    )


def sampler_load(vdd):
    return (
        "xsample vdd 0 out top phi phib adc_sampler\n"
        f"vphi phi 0 {vdd}\n"
        "vphib phib 0 0\n"
    )


def control(body, osdi=False):
    lines = [".control"]
    if osdi:
        lines.append(f"pre_osdi {OSDI}")
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", body.strip(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_deck(top, vdd):
    """Unity-gain sweeps: the offset table's common-mode points, then both rails.

    Every point of a sweep needs gmin stepping here, so the sweep holds only the
    points that the model uses.
    """
    low, high = fit.OFFSET_RANGE[0], vdd - fit.OFFSET_RANGE[1]
    step = (high - low) / (fit.OFFSET_POINTS - 1)
    return (
        "Zaro model bench, unity-gain DC sweep\n" + top
        + f"vsupply vdd 0 {vdd}\n"
        "vin source 0 0\n"
        "rsource source in 1k\n"
        "xdut vdd 0 in out zaro_buffer\n" + sampler_load(vdd)
        + control(
            f"dc vin {low:.6g} {high + step / 2:.6g} {step:.6g}\n"
            "let vin = v(in)\n"
            "let vout = v(out)\n"
            "let isupply = -i(vsupply)\n"
            "let iin = -i(vin)\n"
            "wrdata dc.dat vin vout isupply iin\n"
            f"dc vin 0 {vdd:.6g} {vdd:.6g}\n"
            "let vin = v(in)\n"
            "let vout = v(out)\n"
            "wrdata swing.dat vin vout"
        )
    )


def loop_deck(top, vdd):
    """Loop gain at mid-rail, opened by a voltage and a current injection, and the input admittance."""
    return (
        "Zaro model bench, loop gain and input admittance at mid-rail\n" + top
        + f"vsupply vdd 0 {vdd}\n"
        f"vin source 0 dc {vdd / 2} ac 0\n"
        "rsource source in 1k\n"
        "xdut vdd 0 in inn out zaro_opamp\n" + sampler_load(vdd)
        + "vprobe out junction 0\n"
        "vinject junction inn dc 0 ac 1\n"
        "iinject 0 junction dc 0 ac 0\n"
        + control(
            "op\n"
            "ac dec 10 0.01 1e9\n"
            "let tv = -v(out)/v(inn)\n"
            "set voltage_plot = $curplot\n"
            "alter @vinject[acmag] = 0\n"
            "alter @iinject[acmag] = 1\n"
            "ac dec 10 0.01 1e9\n"
            "let ti = -i(vprobe)/i(vinject)\n"
            "let tv = {$voltage_plot}.tv\n"
            "let loop = (tv*ti - 1)/(tv + ti + 2)\n"
            "let lre = real(loop)\n"
            "let lim = imag(loop)\n"
            "wrdata loop.dat lre lim\n"
            "alter @iinject[acmag] = 0\n"
            "alter @vin[acmag] = 1\n"
            "ac lin 1 1e6 1e6\n"
            "let admittance = -i(vin)/v(in)\n"
            "let yre = real(admittance)\n"
            "let yim = imag(admittance)\n"
            "wrdata input.dat yre yim"
        )
    )


def pwl(levels):
    """Input levels held 1 us each, with 1 ns edges between them."""
    points = [f"0 {levels[0]}"]
    for index, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        points.append(f"{index}u {before} {index}.001u {after}")
    points.append(f"{len(levels)}u {levels[-1]}")
    return "pwl(" + " ".join(points) + ")"


def compared_levels():
    """The step of the model agreement: 0.35 V to 1.35 V and back."""
    return (0.35, 1.35, 0.35)


def holdout_levels(vdd):
    """Steps that no fit uses: 0.2 V about mid-rail, and 0.2 V to VDD-0.2 V."""
    middle = vdd / 2
    return [
        (round(middle - 0.1, 4), round(middle + 0.1, 4), round(middle - 0.1, 4)),
        (0.2, round(vdd - 0.2, 4), 0.2),
    ]


def fit_levels(vdd):
    """Two full-range steps for the slew dynamics, each edge ending ROOM_A or ROOM_B from a rail."""
    return (
        ROOM_A, round(vdd - ROOM_A, 4), ROOM_A,
        ROOM_B, round(vdd - ROOM_B, 4), ROOM_B,
    )


def slew_levels(vdd):
    """Steps for the slew tables: from each rail to 0.1 V past mid-rail and to the other rail.

    An edge rates a level only after its fast start and while the input still leads, so
    the levels next to the table's ends need edges that start at a rail.
    """
    middle = vdd / 2
    return (0.0, round(middle + 0.1, 4), 0.0, vdd, round(middle - 0.1, 4), vdd, 0.0)


def step_deck(top, vdd, name, copies, osdi=False):
    """Steps into the sampling capacitor, each copy from its own 50 ohm source.

    `copies` holds (levels, device) pairs, where device(n) gives the instance line
    of copy n between in<n> and out<n>. Every copy runs for the same time.
    """
    durations = {len(levels) for levels, _ in copies}
    if len(durations) != 1:
        raise SetupError(f"{name}: copies of unequal length")
    lines = [f"Zaro model bench, {name}", top.rstrip("\n"), f"vsupply vdd 0 {vdd}"]
    saved = []
    for index, (levels, device) in enumerate(copies):
        lines += [
            f"vin{index} source{index} 0 {pwl(levels)}",
            f"rsource{index} source{index} in{index} 50",
            device(index),
            f"xsample{index} vdd 0 out{index} top{index} phi phib adc_sampler",
        ]
        saved += [f"v(source{index})", f"v(out{index})"]
    lines += [f"vphi phi 0 {vdd}", "vphib phib 0 0", f".save {' '.join(saved)}"]
    return "\n".join(lines) + "\n" + control(
        f"tran 0.2n {durations.pop()}u 0 {MAX_STEP}\nwrdata {name}.dat {' '.join(saved)}",
        osdi=osdi,
    )


def transistors(index):
    return f"xdut{index} vdd 0 in{index} out{index} zaro_buffer"


def model(card_name):
    def device(index):
        return f"nbuffer{index} vdd 0 in{index} out{index} out{index} {card_name}"
    return device


def edge_record(path, index=0):
    """Time, input and output of one copy of a step deck's record."""
    block = wrdata.read_one(path, scale="time")
    return block.scale, block[f"source{index}"], block[f"out{index}"]


def candidates_deck(top, vdd, parameters, candidates, name):
    """One model copy for each candidate set of parameters, on the fit steps."""
    cards = [card(dict(parameters, **values), f"zaro_try{index}")
             for index, values in enumerate(candidates)]
    copies = [(fit_levels(vdd), model(f"zaro_try{index}")) for index in range(len(candidates))]
    return step_deck(top + "".join(cards), vdd, name, copies, osdi=True)


# Candidates run ten to a deck. One deck's time step follows the fastest edge of all its
# copies, so the 121 recovery candidates at tt took 600 s in one deck and 3.4 s for ten.
CANDIDATES_PER_DECK = 10

# Candidates run from the weakest effect up, since the first of equal scores wins.
ONSET_SHARES = (0, 0.25, 0.5, 1, 1.5, 2, 3, 4, 6, 8)
ONSET_TIMES = (2e-9, 3e-9, 5e-9, 8e-9, 12e-9, 18e-9, 27e-9)

# Recovery candidates form a grid of holds (rows) and time constants (columns). A share
# below one holds part of the slew current and lets it decay. A delay d holds all of it
# for about d and then lets go, which takes the share exp(d/tau); pairs whose share would
# pass exp(LONGEST_HOLD) are left out, so the grid has a cut corner at long holds and
# short time constants.
RECOVERY_SHARES = (0, 0.25, 0.5)
RECOVERY_DELAYS = (4e-9, 8e-9, 12e-9, 17e-9, 23e-9, 30e-9, 40e-9, 52e-9, 67e-9, 85e-9, 110e-9)
RECOVERY_TIMES = (0.7e-9, 1e-9, 1.5e-9, 2.5e-9, 4e-9, 6e-9, 9e-9, 14e-9, 21e-9, 32e-9, 48e-9)
LONGEST_HOLD = 24

# the fit steps' edges in order, each setting its own recovery parameters
EDGES = ("rise_a", "fall_a", "rise_b", "fall_b")


def recovery_grid():
    """Grid position (row, column) and (share, time constant) of every recovery candidate.

    Row 0 is no hold at all, where the time constant has no effect, so the whole row
    is one candidate.
    """
    cells = {}
    for row, share in enumerate(RECOVERY_SHARES):
        for column, tau in enumerate(RECOVERY_TIMES):
            cells[(row, column)] = (share, tau) if share else (0.0, RECOVERY_TIMES[0])
    for row, delay in enumerate(RECOVERY_DELAYS, start=len(RECOVERY_SHARES)):
        for column, tau in enumerate(RECOVERY_TIMES):
            if delay / tau <= LONGEST_HOLD * (1 + 1e-9):
                cells[(row, column)] = (math.exp(delay / tau), tau)
    return cells


def recovery_name(position):
    row, column = position
    tau = f"tau {RECOVERY_TIMES[column] * 1e9:g} ns"
    if row < len(RECOVERY_SHARES):
        return f"share {RECOVERY_SHARES[row]:g}, {tau}"
    return f"delay {RECOVERY_DELAYS[row - len(RECOVERY_SHARES)] * 1e9:g} ns, {tau}"


def try_candidates(folder, top, vdd, parameters, candidates, name, score):
    """Scores of every candidate against the transistors' fit steps, one list per candidate."""
    tried = []
    for start in range(0, len(candidates), CANDIDATES_PER_DECK):
        part = f"{name}_{start // CANDIDATES_PER_DECK}"
        chunk = candidates[start:start + CANDIDATES_PER_DECK]
        simulate(folder, part, candidates_deck(top, vdd, parameters, chunk, part))
        record = wrdata.read_one(folder / f"{part}.dat", scale="time")
        tried += [(record.scale, record[f"out{index}"]) for index in range(len(chunk))]
    reference_time, reference_vin, reference_vout = edge_record(folder / "fit_step.dat")

    # one uniform time base for both records
    stop = min(min(times[-1] for times, _ in tried), reference_time[-1])
    time = np.arange(reference_time[0], stop, 0.2e-9)
    vin = np.interp(time, reference_time, reference_vin)
    ours = np.interp(time, reference_time, reference_vout)
    return [score(time, vin, ours, np.interp(time, times, vout)) for times, vout in tried]


def choose_onset(candidates, scores):
    """The candidate with the lowest total score, which must lie inside the onset grid."""
    chosen = dict(candidates[fit.best_total(scores)])
    choices = [("j_onset", chosen["j_onset"], ONSET_SHARES)]
    if chosen["j_onset"] != 0:
        choices.append(("tau_onset", chosen["tau_onset"], ONSET_TIMES))
    found = fit.grid_edges(choices)
    if found:
        raise FitError(
            "onset fit chose the end of its search grid, so the best value may lie beyond "
            f"it: {', '.join(found)}"
        )
    return chosen


def recovery_candidates(chosen):
    """The distinct recovery candidates, each edge set alike, and each grid cell's candidate."""
    cells = recovery_grid()
    pairs = list(dict.fromkeys(cells.values()))
    candidates = []
    for share, tau in pairs:
        values = dict(chosen)
        for edge in EDGES:
            values[f"k_{edge}"] = share
            values[f"tau_{edge}"] = tau
        candidates.append(values)
    return candidates, {position: pairs.index(pair) for position, pair in cells.items()}


def choose_recovery(chosen, candidates, cells, scores):
    """Each fit edge's recovery share and time constant, the candidate that scores best on it.

    The candidate must have grid neighbours on all four sides, or else the best value may
    lie beyond the grid. A candidate with no hold at all sits on a bound instead. The
    best region of the grid (fit.best_region) was tried as the choice and read the
    compared step 15.1% off at ff_hot against 9.5% for the best candidate.
    """
    chosen = dict(chosen)
    positions = list(cells)
    directions = [edge.startswith("rise") for edge in EDGES]
    for edge, (name, rising) in enumerate(zip(EDGES, directions)):
        values = []
        for position in positions:
            index = cells[position]
            if len(scores[index]) != len(EDGES) or scores[index][edge][0] != rising:
                raise FitError(f"recovery candidate {index} does not score edge {name}")
            values.append(float(scores[index][edge][1]))
        if any(math.isnan(value) for value in values) or all(math.isinf(value) for value in values):
            raise FitError(f"recovery fit of {name} has no candidate that settles")
        best = min(range(len(values)), key=values.__getitem__)
        if positions[best][0] != 0 and not fit.bracketed(positions[best], positions):
            raise FitError(
                f"recovery fit of {name} chose the end of its search grid "
                f"({recovery_name(positions[best])}), so the best value may lie beyond it"
            )
        chosen[f"k_{name}"] = candidates[cells[positions[best]]][f"k_{name}"]
        chosen[f"tau_{name}"] = candidates[cells[positions[best]]][f"tau_{name}"]
    return chosen


def fit_slew_dynamics(folder, top, vdd, parameters):
    """Slew onset of both directions, then slew recovery at each fit edge."""
    candidates = [
        {"j_onset": share, "tau_onset": tau} for share in ONSET_SHARES for tau in ONSET_TIMES
    ]
    scores = try_candidates(folder, top, vdd, parameters, candidates, "onset", fit.onset_scores)
    chosen = choose_onset(candidates, scores)

    candidates, cells = recovery_candidates(chosen)
    scores = try_candidates(
        folder, top, vdd, parameters, candidates, "recovery", fit.settle_scores
    )
    return choose_recovery(chosen, candidates, cells, scores)


# model card

def card(parameters, name="zaro_fit"):
    lines = [f".model {name} zaro"]
    for name, value in parameters.items():
        lines.append(f"+ {name}={value:.8g}")
    return "\n".join(lines) + "\n"


# runs

def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT
        )
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise SimulationError(f"{path}: {detail} (see {log.name})")


def fitted_loop(folder):
    """Two poles and a zero fitted to the loop run in `folder`."""
    loop = wrdata.read_one(folder / "loop.dat", scale="frequency", columns=("lre", "lim"))
    return fit.open_loop(loop.scale, loop["lre"], loop["lim"])


def extract(folder, vdd):
    """Fit every model parameter from the transistor runs in `folder`."""
    dc = wrdata.read_one(folder / "dc.dat", columns=("vin", "vout", "isupply", "iin"))
    rails = wrdata.read_one(folder / "swing.dat", columns=("vin", "vout"))
    admittance = wrdata.read_one(folder / "input.dat", scale="frequency", columns=("yre", "yim"))
    slew_time, slew_vin, slew_vout = edge_record(folder / "slew_step.dat")

    open_loop = fitted_loop(folder)
    vin, vout = dc["vin"], dc["vout"]
    low, high, offsets = fit.offset_table(vin, vout, vdd, open_loop.a0)
    swing_low, swing_high = fit.swing(rails["vin"], rails["vout"], vdd)
    rise, fall = fit.slew_table(
        slew_time, slew_vin, slew_vout, fit.grid(low, high, fit.SLEW_POINTS)
    )
    iq = float(np.interp(vdd / 2, vin, dc["isupply"]))
    iin = float(np.interp(vdd / 2, vin, dc["iin"]))
    frequency = float(admittance.scale[0])
    cin = float(admittance["yim"][0]) / (2 * math.pi * frequency)
    if iq <= 0 or cin < 0:
        raise FitError(f"supply current {iq:g} A or input capacitance {cin:g} F is not positive")

    parameters = {
        "a0": open_loop.a0,
        "fp1": open_loop.fp1,
        "fp2": open_loop.fp2,
        "fz": open_loop.fz if math.isfinite(open_loop.fz) else NO_ZERO,
        "vcm_lo": low,
        "vcm_hi": high,
        "room_a": ROOM_A,
        "room_b": ROOM_B,
    }
    parameters.update({f"vos{index}": value for index, value in enumerate(offsets)})
    parameters.update({f"srr{index}": value for index, value in enumerate(rise)})
    parameters.update({f"srf{index}": value for index, value in enumerate(fall)})
    parameters.update({
        "swing_lo": swing_low, "swing_hi": swing_high, "iq": iq, "iin": iin, "cin": cin,
    })
    return parameters, open_loop


def settle_steps(path, index=0):
    try:
        return measure.steps(*edge_record(path, index))
    except MeasureError as error:
        raise type(error)(f"{path}: {error}") from None


def compared_deck(top, vdd, name, device, osdi=False):
    return step_deck(top, vdd, name, [(compared_levels(), device)], osdi=osdi)


def holdout_deck(top, vdd, name, device, osdi=False):
    copies = [(levels, device) for levels in holdout_levels(vdd)]
    return step_deck(top, vdd, name, copies, osdi=osdi)


def transistor_records(folder, top, vdd):
    simulate(folder, "dc", dc_deck(top, vdd))
    simulate(folder, "loop", loop_deck(top, vdd))
    for name, levels in (("fit_step", fit_levels(vdd)), ("slew_step", slew_levels(vdd))):
        simulate(folder, name, step_deck(top, vdd, name, [(levels, transistors)]))
    simulate(folder, "step_transistors", compared_deck(top, vdd, "step_transistors", transistors))
    name = "holdout_transistors"
    simulate(folder, name, holdout_deck(top, vdd, name, transistors))


def agreement(folder, vdd, open_loop):
    """Figures of the model against the transistors, on the compared and the held-out steps."""
    reference = settle_steps(folder / "step_transistors.dat")
    fitted = settle_steps(folder / "step_model.dat")
    held_reference, held_fitted = [], []
    for index in range(len(holdout_levels(vdd))):
        held_reference += settle_steps(folder / "holdout_transistors.dat", index)
        held_fitted += settle_steps(folder / "holdout_model.dat", index)
    figures = [("settle_err_pct", fit.settle_error_pct(reference, fitted))]
    figures += [("tran_settle_ns", step.settle * 1e9) for step in reference]
    figures += [("model_settle_ns", step.settle * 1e9) for step in fitted]
    figures.append(("holdout_err_pct", fit.settle_error_pct(held_reference, held_fitted)))
    figures += [("holdout_tran_settle_ns", step.settle * 1e9) for step in held_reference]
    figures += [("holdout_model_settle_ns", step.settle * 1e9) for step in held_fitted]
    return figures + loop_figures(open_loop)


def loop_figures(open_loop):
    """Unity-gain frequency and phase margin of the model's fitted open loop."""
    unity, margin = fit.margin(open_loop)
    return [
        ("pm_deg", margin),
        ("ugf_mhz", unity / 1e6),
        ("fit_residual", open_loop.residual),
    ]


def run_loop(environ):
    """The small-signal part alone: the open loop that the model takes, fitted and judged.

    It needs only the loop run, so a circuit whose large-signal fits fail still gives
    the model's phase margin.
    """
    folder = run_folder(environ)
    vdd = supply(environ)()
    top = transistor_top(environ)
    simulate(folder, "loop", loop_deck(top, vdd))
    return loop_figures(fitted_loop(folder))


def run(environ):
    folder = run_folder(environ)
    vdd = supply(environ)()
    if not OSDI.is_file():
        raise SetupError(f"compiled model {OSDI} is missing (make model)")
    top = transistor_top(environ)
    transistor_records(folder, top, vdd)

    # fit, then the model on the compared and the held-out steps
    parameters, open_loop = extract(folder, vdd)
    parameters.update(fit_slew_dynamics(folder, top, vdd, parameters))
    (folder / "zaro_fit.mod").write_text(card(parameters))
    model_top = top + f".include {folder / 'zaro_fit.mod'}\n"
    device = model("zaro_fit")
    simulate(folder, "step_model", compared_deck(model_top, vdd, "step_model", device, True))
    simulate(folder, "holdout_model", holdout_deck(model_top, vdd, "holdout_model", device, True))
    return agreement(folder, vdd, open_loop)


# looked up when called, so that a test can stand in for either
MODES = {"all": lambda environ: run(environ), "loop": lambda environ: run_loop(environ)}


def main(environ=None, out=None, err=None, argv=None):
    """python3 -m zaro.model [loop]: the whole fit, or its open loop alone."""
    environ = os.environ if environ is None else environ
    argv = sys.argv[1:] if argv is None else argv
    out = out or sys.stdout
    err = err or sys.stderr
    if len(argv) > 1 or (argv and argv[0] not in MODES):
        print(f"usage: python3 -m zaro.model [{' | '.join(MODES)}]", file=err)
        return 2
    produce = MODES[argv[0] if argv else "all"]
    return guarded(
        "zaro.model", lambda: produce(environ),
        (SetupError, SimulationError, DataError, MeasureError, FitError), out, err,
    )


if __name__ == "__main__":
    sys.exit(main())
