import importlib
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"
RECORDED = {"loop.dat", "settle.dat"}


def make_cases():
    sys.path.insert(0, str(CASES))
    try:
        return importlib.import_module("make_cases")
    finally:
        sys.path.remove(str(CASES))


def test_cases_are_what_the_script_writes(tmp_path):
    written = make_cases().write(tmp_path)
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


def test_every_case_has_a_source():
    written = set(make_cases().CASES)
    present = {str(path.relative_to(CASES)) for path in CASES.rglob("*.dat")}
    assert present == written | RECORDED
