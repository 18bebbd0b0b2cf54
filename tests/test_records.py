import numpy as np
import pytest

from zaro import records, wrdata
from zaro.fit import FitError
from zaro.measure import MeasureError
from zaro.post import SetupError


def test_corner_supply_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.temp -20\n.param vdd=1.65\n")
    assert records.corner_supply(header) == 1.65
    header.write_text("* ss_cold\n.temp -20\n")
    with pytest.raises(FitError, match="no '.param vdd='"):
        records.corner_supply(header)


def test_model_top_needs_a_fitted_card(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    with pytest.raises(FitError, match="zaro_fit.mod is missing"):
        records.model_top(tmp_path)


@pytest.mark.parametrize("log", [
    None,
    "zaro.model: onset fit chose the end of its search grid\n",
    "tran_settle_ns = 208.6\n",
])
def test_model_top_needs_a_bench_that_finished(tmp_path, log):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "zaro_fit.mod").write_text(".model zaro_fit zaro\n")
    if log is not None:
        (tmp_path / "command.log").write_text(log)
    with pytest.raises(SetupError, match="the model bench did not finish in this folder"):
        records.model_top(tmp_path)


def test_model_top_takes_a_finished_bench(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "zaro_fit.mod").write_text(".model zaro_fit zaro\n")
    (tmp_path / "command.log").write_text("settle_err_pct = 8.50513\npm_deg = 81.9\n")
    top = records.model_top(tmp_path)
    assert f".include {tmp_path.resolve() / 'zaro_fit.mod'}" in top


def ramp_record(path, vdd=1.8, windows=records.SAMPLES, error=0.2e-3):
    """Windows of 700 ns, phi high from 100 ns to 698 ns, the capacitor `error` above vin."""
    time = np.arange(0, windows * records.PERIOD, 10e-9)
    phase = np.mod(time, records.PERIOD)
    phi = np.where((phase >= 100e-9) & (phase < 690e-9), vdd, 0.0)
    vin = np.linspace(0.15, vdd - 0.15, len(time))
    vcap = np.where(phi > 0, vin + error, vdd / 2)
    wrdata.write(path, ["time", "vin", "vcap", "phi"], [(time, vin, vcap, phi)])


def test_sampled_errors_at_the_end_of_every_window(tmp_path):
    path = tmp_path / "ramp.dat"
    ramp_record(path, error=-0.3e-3)
    vin, error = records.sampled_errors(path, 1.8)
    assert len(error) == records.SAMPLES
    assert error == pytest.approx(np.full(records.SAMPLES, -0.3e-3), abs=1e-9)
    assert vin[0] < vin[-1]


def test_sampled_errors_need_every_window(tmp_path):
    path = tmp_path / "ramp.dat"
    ramp_record(path, windows=100)
    with pytest.raises(MeasureError, match="100 sampling windows"):
        records.sampled_errors(path, 1.8)


def test_page_lists_every_corner_and_size():
    steps = [(size, 100e-9, 120e-9, "") for size in records.STEP_SIZES]
    results = {
        "tt": {"ramp": (np.array([0.2, 1.0]), np.array([0.1e-3, -0.4e-3])), "steps": steps},
        "ss_cold": {"ramp": (np.array([0.2, 1.0]), np.array([0.5e-3, 0.0])), "steps": steps},
    }
    text = records.page(results, "make records")
    assert "| tt | 2 | -0.400 | 0.292 | 1.000 |" in text
    assert "| ss_cold | 2 | 0.500 | 0.354 | 0.200 |" in text
    assert "| 1.5 | 100 / 120 | 100 / 120 |" in text


def test_page_lists_a_step_without_settling():
    steps = [(size, 100e-9, 120e-9, "") for size in records.STEP_SIZES]
    steps[0] = (0.01, None, None, "output ends -0.1 mV off the input level")
    results = {"ff_hot": {"ramp": (np.array([0.2]), np.array([0.1e-3])), "steps": steps}}
    text = records.page(results, "make records")
    assert "| 0.01 | none |" in text
    assert "- ff_hot, 0.01 V: output ends -0.1 mV off the input level" in text


def test_step_settling_keeps_the_reason_of_a_miss(tmp_path):
    # every step ends 0.08 mV above its input: within the band from 0.1 V up, outside below
    time = np.arange(0, 3e-6, 1e-9)
    names, columns = ["time"], [time]
    for index, size in enumerate(records.STEP_SIZES):
        vin = np.where((time >= 1e-6) & (time < 2e-6), 0.9 + size / 2, 0.9 - size / 2)
        vout = vin + 0.08e-3 * (1 - np.exp(-time / 1e-9))
        names += [f"v(source{index})", f"v(out{index})"]
        columns += [vin, vout]
    wrdata.write(tmp_path / "steps.dat", names, [tuple(columns)])
    results = records.step_settling(tmp_path / "steps.dat")
    assert [size for size, rise, _, _ in results if rise is None] == [0.01, 0.02, 0.05]
    assert results[0][3].startswith("output ends +0.08 mV off the input level")
    assert all(reason == "" for size, _, _, reason in results if size >= 0.1)


def test_step_settling_fails_on_a_garbled_record(tmp_path):
    time = np.arange(0, 3e-6, 1e-9)
    names, columns = ["time"], [time]
    for index, size in enumerate(records.STEP_SIZES):
        vin = np.where((time >= 1e-6) & (time < 2e-6), 0.9 + size / 2, 0.9 - size / 2)
        names += [f"v(source{index})", f"v(out{index})"]
        columns += [vin, np.full_like(vin, 0.9) if index == 3 else vin]
    wrdata.write(tmp_path / "steps.dat", names, [tuple(columns)])
    with pytest.raises(MeasureError, match="does not follow the input step"):
        records.step_settling(tmp_path / "steps.dat")
