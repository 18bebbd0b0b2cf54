import pathlib
import re

import pytest

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"
SHEETS = ["zaro_bias", "zaro_boost_a", "zaro_boost_b", "zaro_input", "zaro_summing", "zaro_output"]

# ngspice takes zero junction area where these are missing
JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"")

KNOWN = {"sky130_fd_pr/nfet_01v8_lvt.sym", "sky130_fd_pr/pfet_01v8_lvt.sym", "sky130_fd_pr/res_high_po.sym",
         "sky130_fd_pr/cap_mim_m3_1.sym", "capa.sym", "lab_pin.sym", "ipin.sym", "opin.sym", "iopin.sym"}


def instances(cell):
    rows = []
    for line in (CELLS / f"{cell}.sch").read_text().splitlines():
        if not line.startswith("C "):
            continue
        match = re.fullmatch(r"C \{(\S+)\} -?\d+ -?\d+ [0-3] [01] \{name=(\S+)( .*)?\}", line)
        assert match, f"{cell}: unparsed instance line: {line}"
        rows.append(match.groups())
    return rows


@pytest.mark.parametrize("cell", SHEETS)
def test_only_kit_devices_and_plain_labels(cell):
    symbols = {symbol for symbol, _, _ in instances(cell)}
    assert symbols <= KNOWN, symbols - KNOWN


@pytest.mark.parametrize("cell", SHEETS)
def test_every_transistor_has_junction_areas(cell):
    transistors = [(name, props) for symbol, name, props in instances(cell) if "fet_01v8_lvt" in symbol]
    assert transistors, f"{cell} has no transistors"
    for name, props in transistors:
        assert JUNCTIONS in props, f"{cell} {name}"


@pytest.mark.parametrize("cell", SHEETS)
def test_wire_loads_stay_out_of_lvs(cell):
    for symbol, name, props in instances(cell):
        if symbol == "capa.sym":
            assert "lvs_ignore=open" in props.split(), f"{cell} {name}"
