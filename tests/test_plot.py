import struct
from pathlib import Path

import numpy as np
import pytest

from zaro import plot, wrdata

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("kind", ["function", "offset", "loop", "settle"])
def test_plot_kinds(tmp_path, kind):
    output = tmp_path / f"{kind}.png"
    assert plot.main([kind, str(CASES), str(output), "--vdd", "1.8"]) == 0
    data = output.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", data[16:24]) == (800, 500)
    assert len(data) < 150_000


def test_plot_missing_input(tmp_path, capsys):
    assert plot.main(["settle", str(tmp_path), str(tmp_path / "settle.png")]) == 1
    assert "settle.dat: file not found" in capsys.readouterr().err
    assert not (tmp_path / "settle.png").exists()


def test_plot_function_needs_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert plot.main(["function", str(CASES), str(tmp_path / "function.png")]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


def test_plot_model_against_transistors(tmp_path):
    time = np.arange(0, 3e-6, 1e-9)
    vin = np.where((time >= 1e-6) & (time < 2e-6), 1.35, 0.35)
    for name, lag in (("step_transistors", 20e-9), ("step_model", 22e-9)):
        vout = vin.copy()
        for index in range(1, len(time)):
            vout[index] = vout[index - 1] + (vin[index] - vout[index - 1]) * (1 - np.exp(-1e-9 / lag))
        wrdata.write(tmp_path / f"{name}.dat", ["time", "v(source0)", "v(out0)"], [(time, vin, vout)])
    (tmp_path / "command.log").write_text("settle_err_pct = 9.5\n")
    output = tmp_path / "model.png"
    assert plot.main(["model", str(tmp_path), str(output), "--vdd", "1.8"]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_model_needs_both_records(tmp_path, capsys):
    (tmp_path / "command.log").write_text("settle_err_pct = 9.5\n")
    assert plot.main(["model", str(tmp_path), str(tmp_path / "model.png"), "--vdd", "1.8"]) == 1
    assert "step_transistors.dat" in capsys.readouterr().err


def test_plot_model_needs_a_bench_that_finished(tmp_path, capsys):
    (tmp_path / "command.log").write_text("zaro.model: recovery fit chose the end of its grid\n")
    assert plot.main(["model", str(tmp_path), str(tmp_path / "model.png"), "--vdd", "1.8"]) == 1
    assert "the model bench did not finish in this folder" in capsys.readouterr().err
