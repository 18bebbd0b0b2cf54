import io
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zaro import post, wrdata

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LINE = re.compile(r"^([a-z_]+) = (\S+)$")


def run(bench, folder=CASES, vdd="1.8"):
    environ = {"SIGNOFF_DIR": str(folder)}
    if vdd is not None:
        environ["SIGNOFF_VDD"] = vdd
    out, err = io.StringIO(), io.StringIO()
    code = post.main([bench], environ, out, err)
    figures = []
    for line in out.getvalue().splitlines():
        match = LINE.match(line)
        assert match, f"bad output line: {line!r}"
        figures.append((match[1], float(match[2])))
    return code, figures, err.getvalue()


def passes(bench, folder=CASES):
    code, figures, err = run(bench, folder)
    assert code == 0, err
    assert err == ""
    return figures


def fails(bench, folder=CASES, vdd="1.8"):
    code, figures, err = run(bench, folder, vdd)
    assert code != 0
    assert figures == []
    assert err.startswith(f"zaro.post {bench}: ")
    return err


def names(figures):
    return [name for name, _ in figures]


def values(figures, name):
    return [value for key, value in figures if key == name]


def copy_cases(tmp_path):
    for path in CASES.glob("*.dat"):
        shutil.copy(path, tmp_path)
    return tmp_path


def two_pole(gain, poles):
    """Unity-gain frequency and phase margin of gain/((1+s/p1)(1+s/p2))."""
    a, b = poles[0] ** 2, poles[1] ** 2
    square = max(np.roots([1 / (a * b), 1 / a + 1 / b, 1 - gain**2]).real)
    unity = math.sqrt(square)
    margin = 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles)
    return unity, margin


# figures of the sample records

def test_offset():
    figures = passes("offset")
    vin = np.round(np.arange(0.15, 1.6501, 0.025), 6)
    assert names(figures) == ["vos_mv"] * 61 + ["vos_span_mv", "nx_diff_mv", "px_diff_mv"]
    assert values(figures, "vos_mv") == pytest.approx(0.4 + 2 * (vin - 0.9) ** 2, abs=1e-4)
    assert values(figures, "vos_span_mv") == pytest.approx([1.125], abs=1e-4)
    assert values(figures, "nx_diff_mv") == pytest.approx([-4.2])
    assert values(figures, "px_diff_mv") == pytest.approx([2.5])


def test_mismatch():
    figures = passes("mismatch")
    assert names(figures) == ["vos_low_mv", "vos_mid_mv", "vos_high_mv"]
    assert [value for _, value in figures] == pytest.approx([1.2, -0.8, 2.5])


def test_loop():
    figures = passes("loop")
    assert names(figures) == ["ugf_mhz", "pm_deg"] * 3 + ["ugf_dev_pct"] * 3

    # two poles from an ngspice AC run at five points per decade
    expected = [two_pole(1000, [1e4, pole]) for pole in (15e6, 20e6, 30e6)]
    unity = [value for value, _ in expected]
    assert values(figures, "ugf_mhz") == pytest.approx([value / 1e6 for value in unity], rel=1e-2)
    assert values(figures, "pm_deg") == pytest.approx([value for _, value in expected], abs=0.5)
    deviation = [100 * (value / unity[1] - 1) for value in unity]
    assert values(figures, "ugf_dev_pct") == pytest.approx(deviation, abs=0.3)
    assert values(figures, "ugf_dev_pct")[1] == 0


def test_settle():
    figures = passes("settle")
    assert names(figures) == [
        "t_settle_ns", "slew_rise_vus", "t_settle_ns", "slew_fall_vus",
        "ba_min_v", "ba_max_v", "bb_min_v", "bb_max_v",
    ]
    # RC of 3 ns behind a 1 ns edge, sampled every 1 ns
    settle = 3 * math.log(1000 * 3 * (math.exp(1 / 3) - 1)) - 0.5
    assert values(figures, "t_settle_ns") == pytest.approx([settle, settle], abs=0.2)
    assert values(figures, "slew_rise_vus") == pytest.approx(values(figures, "slew_fall_vus"), rel=1e-3)
    assert values(figures, "ba_min_v") + values(figures, "ba_max_v") == pytest.approx([0.235, 0.335], abs=1e-5)
    assert values(figures, "bb_min_v") + values(figures, "bb_max_v") == pytest.approx([1.465, 1.565], abs=1e-5)


def test_settle_without_bias_probes(tmp_path):
    block = wrdata.read_one(CASES / "settle.dat")
    wrdata.write(tmp_path / "settle.dat", ["time", "vin", "vout"],
                 [(block.scale, block["vin"], block["vout"])])
    assert names(passes("settle", tmp_path)) == [
        "t_settle_ns", "slew_rise_vus", "t_settle_ns", "slew_fall_vus",
    ]


def test_startup():
    figures = passes("startup")
    assert names(figures) == ["t_ready_us", "t_ready_us"]
    assert values(figures, "t_ready_us") == pytest.approx([1.3996 - 0.999, 0.0], abs=1e-6)


def test_cascode():
    figures = passes("cascode")
    assert names(figures) == (
        ["pm_boost_a_deg", "ugf_boost_a_mhz"] * 2
        + ["pm_boost_b_deg", "ugf_boost_b_mhz"] * 2
        + ["pm_servo_deg", "ugf_servo_mhz"] * 2
    )
    assert values(figures, "ugf_boost_a_mhz") == pytest.approx([3.0, 2.0], rel=1e-3)
    expected = [two_pole(1000, [1e4, 30e6]), two_pole(1000, [1e4, 15e6])]
    assert values(figures, "pm_boost_b_deg") == pytest.approx([pm for _, pm in expected], abs=0.5)
    expected = [two_pole(100, [1e3, 2e6]), two_pole(50, [1e3, 2e6])]
    assert values(figures, "ugf_servo_mhz") == pytest.approx([f / 1e6 for f, _ in expected], rel=1e-2)


def window_errors(levels, tracked_ns, drop):
    """Sampled errors, in mV, of windows that track with 5 ns from the last held value,
    which then loses `drop` volts as the switch opens."""
    held, errors = 0.0, []
    for level in levels:
        error = (held - level) * math.exp(-tracked_ns / 5)
        errors.append(1000 * abs(error))
        held = level + error - drop
    return errors


def test_function():
    figures = passes("function")
    assert names(figures) == ["level_v", "error_mv"] * 8
    levels = [0.9, 0.15, 1.65, 0.4, 1.4, 0.65, 1.15, 1.0]
    assert values(figures, "level_v") == pytest.approx(levels)

    # each window tracks with 5 ns for 39 ns from the previous held value
    assert values(figures, "error_mv") == pytest.approx(window_errors(levels, 39, 0), rel=1e-4)


def test_offset_of_both_signs():
    figures = passes("offset", CASES / "offset_both_signs")
    vin = np.round(np.arange(0.15, 1.6501, 0.025), 6)
    assert values(figures, "vos_mv") == pytest.approx(0.3 - 0.8 * (vin - 0.15) / 1.5, abs=1e-4)
    assert values(figures, "vos_span_mv") == pytest.approx([0.8], abs=1e-4)
    assert values(figures, "nx_diff_mv") == pytest.approx([-4.2])
    assert values(figures, "px_diff_mv") == pytest.approx([2.5])


def test_function_with_slow_switch_edge():
    # phi falls through 1.71, 1.26 and 0.54 V, and vcap loses 1 mV once it is below 1.62 V
    figures = passes("function", CASES / "function_injection")
    levels = [0.9, 0.15, 1.65, 0.4, 1.4, 0.65, 1.15, 1.0]
    assert values(figures, "level_v") == pytest.approx(levels)

    assert values(figures, "error_mv") == pytest.approx(window_errors(levels, 40, 1e-3), rel=1e-4)


# broken inputs

def test_environment_errors(tmp_path):
    assert "unknown bench 'gain'" in fails("gain")
    assert "SIGNOFF_VDD is not set" in fails("loop", vdd=None)
    assert "SIGNOFF_VDD '1.8V' is not a number" in fails("loop", vdd="1.8V")
    assert "not a positive supply" in fails("loop", vdd="nan")
    assert "is not a folder" in fails("loop", folder=tmp_path / "absent")

    out, err = io.StringIO(), io.StringIO()
    assert post.main(["loop"], {"SIGNOFF_VDD": "1.8"}, out, err) == 1
    assert "SIGNOFF_DIR is not set" in err.getvalue()
    assert post.main([], {}, out, err) == 2


@pytest.mark.parametrize("bench", list(post.BENCHES))
def test_missing_files(tmp_path, bench):
    assert "file not found" in fails(bench, tmp_path)


def test_missing_column(tmp_path):
    folder = copy_cases(tmp_path)
    block = wrdata.read_one(folder / "offset.dat")
    wrdata.write(folder / "offset.dat", ["v-sweep", "vin", "vout", "nxd"],
                 [(block.scale, block["vin"], block["vout"], block["nxd"])])
    assert "no column 'pxd'" in fails("offset", folder)


def test_short_offset_sweep(tmp_path):
    folder = copy_cases(tmp_path)
    lines = (folder / "offset.dat").read_text().splitlines()
    (folder / "offset.dat").write_text("\n".join(lines[:-3]) + "\n")
    assert "sweep covers" in fails("offset", folder)


@pytest.mark.parametrize("keep, vdd, needed", [
    (slice(None, None, 60), "1.8", 61),
    (slice(None, None, 2), "1.8", 61),
    (slice(None, None, 2), "1.65", 55),
])
def test_offset_sweep_needs_its_25_mv_steps(tmp_path, keep, vdd, needed):
    # two points at the ends of the range, or every other point of the sweep
    block = wrdata.read_one(CASES / "offset.dat")
    columns = tuple(block.columns[name][keep] for name in block.names)
    wrdata.write(tmp_path / "offset.dat", block.names, [columns])
    high = float(vdd) - 0.15
    message = (f"sweep has {len(columns[0])} points, at least {needed} needed "
               f"for 25 mV steps from 0.15 to {high:g} V")
    assert message in fails("offset", tmp_path, vdd=vdd)


def test_garbled_line(tmp_path):
    folder = copy_cases(tmp_path)
    with open(folder / "mismatch.dat", "a") as handle:
        handle.write(" 1.0 nan 1.0\n")
    assert "not finite" in fails("mismatch", folder)


def test_loop_without_middle_point(tmp_path):
    folder = copy_cases(tmp_path)
    text = (folder / "loop.dat").read_text().replace("9.00000000e-01", "9.10000000e-01")
    (folder / "loop.dat").write_text(text)
    assert "no common-mode point within 1 mV" in fails("loop", folder)


def test_loop_that_never_crosses(tmp_path):
    folder = copy_cases(tmp_path)
    blocks = wrdata.read(folder / "loop.dat")
    columns = [(b.scale, b["vcm"], 0.5 * b["lre"] / abs(b["lre"][0]), 0 * b["lim"]) for b in blocks]
    wrdata.write(folder / "loop.dat", ["frequency", "vcm", "lre", "lim"], columns)
    err = fails("loop", folder)
    assert "loop.dat: block at line 1: loop gain never falls through 1" in err


def test_unsettled_startup(tmp_path):
    folder = copy_cases(tmp_path)
    block = wrdata.read_one(folder / "startup_20us.dat")
    wrdata.write(folder / "startup_20us.dat", ["time", "vdd", "vin", "vout"],
                 [(block.scale, block["vdd"], block["vin"], block["vin"] - 0.2)])
    assert "startup_20us.dat: buffer not ready at the end of the record" in fails("startup", folder)


def test_missing_window(tmp_path):
    folder = copy_cases(tmp_path)
    block = wrdata.read_one(folder / "function.dat")
    phi = np.where(block.scale > 900e-9, 0.0, block["phi"])
    wrdata.write(folder / "function.dat", ["time", "vin", "vcap", "phi"],
                 [(block.scale, block["vin"], block["vcap"], phi)])
    assert "7 sampling windows, expected 8" in fails("function", folder)


def test_settle_needs_both_edges(tmp_path):
    block = wrdata.read_one(CASES / "settle.dat")
    keep = block.scale <= 39e-9
    wrdata.write(tmp_path / "settle.dat", ["time", "vin", "vout"],
                 [(block.scale[keep], block["vin"][keep], block["vout"][keep])])
    assert "both a rising and a falling step" in fails("settle", tmp_path)


def test_command_line(tmp_path):
    environ = {"SIGNOFF_DIR": str(CASES), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "zaro.post", "startup"], cwd=ROOT,
                          env=environ, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["t_ready_us = 0.4006", "t_ready_us = 0"]

    environ["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, "-m", "zaro.post", "startup"], cwd=ROOT,
                          env=environ, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "startup_1us.dat: file not found" in done.stderr


def test_loop_level_must_be_constant(tmp_path):
    folder = copy_cases(tmp_path)
    blocks = wrdata.read(folder / "loop.dat")
    blocks[1].columns["vcm"] = blocks[1]["vcm"] + 1e-4 * np.arange(len(blocks[1]))
    columns = [(b.scale, b["vcm"], b["lre"], b["lim"]) for b in blocks]
    wrdata.write(folder / "loop.dat", ["frequency", "vcm", "lre", "lim"], columns)
    assert "loop.dat: 'vcm' varies within the block at line 28" in fails("loop", folder)


def test_settle_time_must_not_run_backwards(tmp_path):
    block = wrdata.read_one(CASES / "settle.dat")
    time = block.scale.copy()
    time[[2, 3]] = time[[3, 2]]
    wrdata.write(tmp_path / "settle.dat", ["time", "vin", "vout"],
                 [(time, block["vin"], block["vout"])])
    assert "settle.dat: time is not increasing" in fails("settle", tmp_path)


@pytest.mark.filterwarnings("ignore:overflow encountered")
def test_overflowing_figure_is_refused(tmp_path):
    # a diverged output near the float limit gives an infinite offset in mV
    vin = np.array([0.9, 0.15, 1.65])
    vout = np.array([0.8992, 1e308, 1.6525])
    wrdata.write(tmp_path / "mismatch.dat", ["v-sweep", "vin", "vout"], [(vin, vin, vout)])
    assert "vos_low_mv is not a finite number" in fails("mismatch", tmp_path)
