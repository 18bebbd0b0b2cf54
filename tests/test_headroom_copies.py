import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COPIES = {"xsum3": ("zaro_summing", "M3"), "xsum4": ("zaro_summing", "M4"),
          "xsum7": ("zaro_summing", "M7"), "xsum8": ("zaro_summing", "M8"),
          "xout1": ("zaro_output", "M1"), "xout2": ("zaro_output", "M2")}


def sizes(text):
    return {key: float(value) for key, value in re.findall(r"\b(W|L|nf)=([\d.]+)", text)}


# The headroom bench holds copies of these devices; a resize must reach them too.
@pytest.mark.parametrize("copy", COPIES)
def test_headroom_copy_matches_schematic(copy):
    cell, name = COPIES[copy]
    bench = (ROOT / "benches" / "headroom.sp").read_text()
    (line,) = [row for row in bench.splitlines() if row.startswith(copy + " ")]
    schematic = (ROOT / "cells" / f"{cell}.sch").read_text()
    (symbol,) = [row for row in schematic.splitlines() if f"{{name={name} " in row]
    assert sizes(line) == sizes(symbol)
