import io
import pytest

from zaro import model
from zaro.wrdata import DataError


def run(environ):
    out, err = io.StringIO(), io.StringIO()
    code = model.main(environ, out, err)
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
