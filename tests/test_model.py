import io
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from zaro import fit, model, wrdata
from zaro.fit import FitError
from zaro.wrdata import DataError


def run(environ, argv=()):
    out, err = io.StringIO(), io.StringIO()
    code = model.main(environ, out, err, argv)
    return code, out.getvalue(), err.getvalue()


def test_card_lists_every_parameter():
    text = model.card({"a0": 3.2e6, "fz": -5.5e7, "vos0": -1.25e-5})
    assert text.splitlines() == [
        ".model zaro_fit zaro",
        "+ a0=3200000",
        "+ fz=-55000000",
        "+ vos0=-1.25e-05",
    ]


@pytest.mark.parametrize("line", [
    "Error: no such vector vout",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "Fatal error in the netlist",
    "  error: unknown subckt: zaro_buffer",
])
def test_error_lines_are_caught(line):
    assert model.ERROR_LINE.search(line)


@pytest.mark.parametrize("line", [
    "Note: Starting dynamic gmin stepping",
    "Warning: singular matrix:  check node xdut.out",
    "Circuit: zaro model bench, unity-gain dc sweep",
])
def test_ordinary_lines_pass(line):
    assert not model.ERROR_LINE.search(line)


def test_main_fails_without_a_run_folder():
    code, out, err = run({})
    assert code == 1
    assert out == ""
    assert err.startswith("zaro.model: SIGNOFF_DIR is not set")


def test_main_fails_without_the_netlist(tmp_path):
    code, out, err = run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8",
                          "SIGNOFF_HEADER": str(tmp_path / "header.spice")})
    assert code == 1
    assert out == ""
    assert "is not a file" in err or "compiled model" in err


def test_extract_fails_on_a_missing_record(tmp_path):
    with pytest.raises(DataError):
        model.extract(tmp_path, 1.8)


def test_extract_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "dc.dat").write_text(" v-sweep vin vout isupply iin\n 0 0 oops 1 2\n")
    with pytest.raises(DataError):
        model.extract(tmp_path, 1.8)


def test_simulate_fails_on_a_broken_deck(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nx1 a b nosuch\n.control\nop\n.endc\n.end\n"
    with pytest.raises(model.SimulationError):
        model.simulate(tmp_path, "broken", deck)


# parameters from known records

CASES = Path(__file__).parent / "cases" / "model"


def copy_case(tmp_path):
    for path in CASES.glob("*.dat"):
        shutil.copy(path, tmp_path)
    return tmp_path


def test_extract_recovers_every_parameter():
    parameters, _ = model.extract(CASES, 1.8)
    assert parameters["a0"] == pytest.approx(1e5, rel=1e-3)
    assert parameters["fp1"] == pytest.approx(100, rel=1e-3)
    assert parameters["fp2"] == pytest.approx(30e6, rel=1e-3)
    assert parameters["fz"] == pytest.approx(-80e6, rel=1e-3)

    levels = fit.grid(0.15, 1.65, fit.OFFSET_POINTS)
    offsets = [parameters[f"vos{index}"] for index in range(fit.OFFSET_POINTS)]
    assert offsets == pytest.approx(0.1e-3 + 0.2e-3 * (levels - 0.9), abs=1e-8)

    # slew_step.dat rises at 5 + 4 v V/us and falls at 9 - 3 v V/us; the five inner
    # levels are rated and the two ends copied from their neighbours
    levels = fit.grid(0.15, 1.65, fit.SLEW_POINTS)
    rise = 5e6 + 4e6 * levels
    fall = 9e6 - 3e6 * levels
    rise[[0, -1]], fall[[0, -1]] = rise[[1, -2]], fall[[1, -2]]
    assert [parameters[f"srr{index}"] for index in range(7)] == pytest.approx(rise, rel=1e-3)
    assert [parameters[f"srf{index}"] for index in range(7)] == pytest.approx(fall, rel=1e-3)

    assert (parameters["swing_lo"], parameters["swing_hi"]) == pytest.approx((0.012, 0.03))
    assert parameters["iq"] == pytest.approx(320e-6)
    assert parameters["iin"] == pytest.approx(2e-12)
    assert parameters["cin"] == pytest.approx(0.1e-12, rel=1e-6)


def rewrite(path, column, change):
    block = wrdata.read_one(path)
    block.columns[column] = change(block.columns[column])
    wrdata.write(path, block.names, [tuple(block.columns[name] for name in block.names)])


def test_extract_refuses_a_negative_supply_current(tmp_path):
    rewrite(copy_case(tmp_path) / "dc.dat", "isupply", lambda values: -values)
    with pytest.raises(FitError, match=r"supply current -0\.00032 A"):
        model.extract(tmp_path, 1.8)


def test_extract_refuses_a_negative_input_capacitance(tmp_path):
    rewrite(copy_case(tmp_path) / "input.dat", "yim", lambda values: -values)
    with pytest.raises(FitError, match=r"input capacitance -1e-13 F"):
        model.extract(tmp_path, 1.8)


def test_extract_needs_five_slew_levels(tmp_path):
    # keep the step to 0.1 V past mid-rail and back, whose rising edge rates two levels
    block = wrdata.read_one(copy_case(tmp_path) / "slew_step.dat")
    keep = block.scale < 3e-6
    wrdata.write(tmp_path / "slew_step.dat", block.names,
                 [tuple(column[keep] for column in block.columns.values())])
    with pytest.raises(FitError, match="rising edges rate 2 of the 7 levels"):
        model.extract(tmp_path, 1.8)


# decks

def pwl_points(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    return [float(value.rstrip("u")) for value in line.split("pwl(")[1].rstrip(")").split()]


def test_compared_step_is_the_specified_one():
    deck = model.compared_deck("", 1.8, "step", model.transistors)
    points = pwl_points(deck, "vin0")
    assert points[1::2] == [0.35, 0.35, 1.35, 1.35, 0.35, 0.35]
    assert points[0::2] == [0, 1, 1.001, 2, 2.001, 3]


@pytest.mark.parametrize("vdd", [1.65, 1.8, 1.95])
def test_holdout_steps_are_used_by_no_fit(vdd):
    def edges(levels):
        return set(zip(levels, levels[1:]))

    fitted = edges(model.fit_levels(vdd)) | edges(model.slew_levels(vdd))
    fitted |= edges(model.compared_levels())
    small, large = model.holdout_levels(vdd)
    assert small == pytest.approx((vdd / 2 - 0.1, vdd / 2 + 0.1, vdd / 2 - 0.1))
    assert large == pytest.approx((0.2, vdd - 0.2, 0.2))
    assert not (edges(small) | edges(large)) & fitted
    rooms = {model.ROOM_A, model.ROOM_B, vdd - model.ROOM_A, vdd - model.ROOM_B}
    assert not {0.2, vdd - 0.2} & rooms


# Stand-ins for the loop deck: a one-pole voltage amplifier behind 1 kohm, with 1 kohm from
# inn to ground and 4 pF as the sampler. Both ends of the break carry current, so the
# voltage ratio alone reads the DC loop gain of 500 as 1001.
STAND_IN = """
.subckt zaro_opamp vdd vss inp inn out
ggain vss x inp inn 1m
rgain x vss 1meg
cgain x vss 159.15p
eout drive vss x vss 1
rout drive out 1k
rin inn vss 1k
.ends
.subckt adc_sampler vdd vss in top phi phib
csample in vss 4p
.ends
"""


def stand_in_loop(frequency):
    s = 2j * math.pi * np.asarray(frequency)
    gain = 1000 / (1 + s * 1e6 * 159.15e-12)
    load = 1 / (1 / 1e3 + s * 4e-12)
    return gain * load / (1e3 + load)


def test_loop_deck_reads_the_loop_gain(tmp_path):
    model.simulate(tmp_path, "loop", model.loop_deck(STAND_IN, 1.8))
    block = wrdata.read_one(tmp_path / "loop.dat", scale="frequency", columns=("lre", "lim"))
    measured = block["lre"] + 1j * block["lim"]
    expected = stand_in_loop(block.scale)
    assert abs(measured[0]) == pytest.approx(500, rel=1e-3)
    assert np.abs(measured / expected - 1).max() < 1e-3

    admittance = wrdata.read_one(tmp_path / "input.dat", scale="frequency")
    assert admittance["yim"][0] / (2 * math.pi * 1e6) == pytest.approx(0, abs=1e-15)


def test_loop_mode_gives_the_margin_from_the_loop_run_alone(tmp_path, monkeypatch):
    # gain 500 with its pole at 1 kHz crosses near 500 kHz, 90 - 89.89 degrees from that
    # pole; 500 ohm (rout with rin) and 4 pF put a pole at 80 MHz, which takes 0.36
    monkeypatch.setattr(model, "transistor_top", lambda environ: STAND_IN)
    code, out, err = run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}, ["loop"])
    assert (code, err) == (0, "")
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert list(figures) == ["pm_deg", "ugf_mhz", "fit_residual"]
    assert float(figures["pm_deg"]) == pytest.approx(89.75, abs=0.05)
    assert float(figures["ugf_mhz"]) == pytest.approx(0.5, rel=0.02)
    assert sorted(path.name for path in tmp_path.glob("*.sp")) == ["loop.sp"]


@pytest.mark.parametrize("argv", [["slew"], ["loop", "all"]])
def test_main_refuses_an_unknown_mode(argv):
    code, out, err = run({}, argv)
    assert (code, out) == (2, "")
    assert err.startswith("usage: python3 -m zaro.model [all | loop]")


# search grids

def onset_candidates():
    return [{"j_onset": share, "tau_onset": tau}
            for share in model.ONSET_SHARES for tau in model.ONSET_TIMES]


def onset_scores(best):
    """Scores that grow with the distance from candidate `best`, on two edges."""
    candidates = onset_candidates()
    target = candidates[best]
    scores = []
    for values in candidates:
        distance = abs(values["j_onset"] - target["j_onset"]) + abs(
            math.log(values["tau_onset"] / target["tau_onset"]))
        scores.append([(True, 0.1 + distance), (False, 0.2 + distance)])
    return scores


def test_onset_pick_inside_its_grid():
    candidates = onset_candidates()
    best = candidates.index({"j_onset": 1, "tau_onset": 8e-9})
    assert model.choose_onset(candidates, onset_scores(best)) == {"j_onset": 1, "tau_onset": 8e-9}


@pytest.mark.parametrize("share, tau", [
    (model.ONSET_SHARES[-1], 8e-9), (1, model.ONSET_TIMES[0]), (1, model.ONSET_TIMES[-1]),
])
def test_onset_pick_at_an_end_fails(share, tau):
    candidates = onset_candidates()
    best = candidates.index({"j_onset": share, "tau_onset": tau})
    with pytest.raises(FitError, match="onset fit chose the end of its search grid"):
        model.choose_onset(candidates, onset_scores(best))


def test_onset_without_a_kick_sits_on_a_bound():
    # a share of zero makes the time constant irrelevant, and the first of equals wins
    candidates = onset_candidates()
    chosen = model.choose_onset(candidates, onset_scores(0))
    assert chosen == {"j_onset": 0, "tau_onset": model.ONSET_TIMES[0]}


def test_recovery_grid_cuts_long_holds():
    cells = model.recovery_grid()
    for (row, column), (share, tau) in cells.items():
        assert tau == (model.RECOVERY_TIMES[column] if row else model.RECOVERY_TIMES[0])
        if row >= len(model.RECOVERY_SHARES):
            delay = model.RECOVERY_DELAYS[row - len(model.RECOVERY_SHARES)]
            assert share == pytest.approx(math.exp(delay / tau))
            assert delay / tau <= model.LONGEST_HOLD + 1e-9
    # 0.7 ns holds up to 12 ns, 48 ns holds every delay
    assert [row for row, column in cells if column == 0][-1] == len(model.RECOVERY_SHARES) + 2
    assert sum(1 for row, column in cells if column == len(model.RECOVERY_TIMES) - 1) == (
        len(model.RECOVERY_SHARES) + len(model.RECOVERY_DELAYS))


def recovery_scores(centres):
    """Per edge, scores that grow with the grid distance from that edge's centre."""
    candidates, cells = model.recovery_candidates({"j_onset": 1, "tau_onset": 8e-9})
    scores = [[None] * 4 for _ in candidates]
    for edge, centre in enumerate(centres):
        for position, index in cells.items():
            distance = abs(position[0] - centre[0]) + abs(position[1] - centre[1])
            previous = scores[index][edge]
            value = 0.05 + 0.01 * distance
            # no hold is one candidate for the whole of row 0: keep its nearest cell
            if previous is None or value < previous[1]:
                scores[index][edge] = (model.EDGES[edge].startswith("rise"), value)
    return candidates, cells, scores


def test_recovery_takes_each_edge_from_its_region():
    centres = [(5, 4), (8, 6), (0, 3), (4, 7)]
    candidates, cells, scores = recovery_scores(centres)
    chosen = model.choose_recovery({"j_onset": 1}, candidates, cells, scores)
    for edge, centre in zip(model.EDGES, centres):
        share, tau = model.recovery_grid()[centre]
        assert (chosen[f"k_{edge}"], chosen[f"tau_{edge}"]) == pytest.approx((share, tau))


@pytest.mark.parametrize("centre, text", [
    ((13, 10), "delay 110 ns, tau 48 ns"),
    ((5, 0), "delay 12 ns, tau 0.7 ns"),
    ((2, 10), "share 0.5, tau 48 ns"),
    ((10, 3), "delay 52 ns, tau 2.5 ns"),
])
def test_recovery_pick_at_an_end_fails(centre, text):
    # the last centre has no neighbour above it, where 67 ns at 2.5 ns would need a share
    # of e^26.8
    candidates, cells, scores = recovery_scores([(5, 4), centre, (5, 4), (5, 4)])
    message = f"recovery fit of fall_a chose the end of its search grid ({text})"
    with pytest.raises(FitError, match=re.escape(message)):
        model.choose_recovery({"j_onset": 1}, candidates, cells, scores)


def test_main_fails_on_a_pick_at_the_end_of_its_grid(monkeypatch):
    candidates = onset_candidates()
    best = candidates.index({"j_onset": model.ONSET_SHARES[-1], "tau_onset": 8e-9})
    monkeypatch.setattr(model, "run", lambda environ: model.choose_onset(
        candidates, onset_scores(best)))
    code, out, err = run({})
    assert code == 1
    assert out == ""
    assert err.startswith("zaro.model: onset fit chose the end of its search grid")
    assert "j_onset = 8" in err
