import io
from pathlib import Path

import pytest

from zaro import saturation
from zaro.saturation import Device, FinderError, Reading, Role

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

FOUND = Role("test", "found", "n", "a", "g1", "vss")
FINGERS = Role("test", "fingers", "p", "vdd", "g2", "b")
MISSING = Role("test", "missing", "p", "a", "g1", "vss")
TWICE = Role("test", "twice", "n", "c", "g3", "vss")


def fragment():
    return saturation.subcircuits((CASES / "finder.spice").read_text())


def names(item):
    return [saturation.describe(device) for device in item.devices]


# finder

def test_device_is_found():
    (item,) = saturation.find(fragment(), "block", [FOUND])
    assert names(item) == ["xm1"]


def test_fingers_in_parallel_make_one_device():
    (item,) = saturation.find(fragment(), "block", [FINGERS])
    assert names(item) == ["x0", "x1", "x2"]


def test_missing_device_fails():
    with pytest.raises(FinderError, match=r"^missing \(.*gate g1\) is not in block"):
        saturation.find(fragment(), "block", [FOUND, MISSING])


def test_group_without_a_device_fails():
    with pytest.raises(FinderError, match="group test finds no device"):
        saturation.find(fragment(), "block", [MISSING])


def test_device_in_two_places_fails():
    with pytest.raises(FinderError, match="twice is found twice, in xleft and xright"):
        saturation.find(fragment(), "block", [FOUND, TWICE])


def test_device_of_two_roles_fails():
    again = Role("other", "again", "n", "vss", "g1", "a")
    with pytest.raises(FinderError, match="xm1 is found twice, as found and again"):
        saturation.find(fragment(), "block", [FOUND, again])


def test_missing_net_fails():
    nowhere = Role("test", "nowhere", "n", "a", "g9", "vss")
    with pytest.raises(FinderError, match="net g9 is missing from block"):
        saturation.find(fragment(), "block", [FOUND, nowhere])


def test_instance_path_and_probe_names():
    assert saturation.instance_path(fragment(), "bench", "block") == ("xdut",)
    prefix = ("xdut", "xopamp", "xcore")
    extracted = Device((), "x16", PFET, "px2", "bb", "op")
    schematic = Device(("xsumming",), "xm4", PFET, "op", "bb", "px2")
    assert saturation.probe(prefix, extracted, "vdsat") == (
        "@m.xdut.xopamp.xcore.x16.msky130_fd_pr__pfet_01v8_lvt[vdsat]")
    assert saturation.probe(prefix, schematic, "vds") == (
        "@m.xdut.xopamp.xcore.xsumming.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]")


# Every role must land on the schematic device that it is named after, so a new or
# rewired device in a leaf shows up here.
def test_roles_match_the_schematic():
    netlist = ROOT / "build" / "netlist" / "zaro_core.spice"
    assert netlist.is_file(), f"{netlist} is missing (make netlists)"
    found = saturation.find(saturation.subcircuits(netlist.read_text()), "zaro_core", saturation.ROLES)
    for item in found:
        leaf, device = item.role.name.split()
        assert names(item) == [f"x{leaf}.x{device.lower()}"], item.role.name


def test_core_sits_in_the_buffer():
    cells = saturation.read_netlists([
        ROOT / "build" / "netlist" / "zaro_core.spice",
        ROOT / "spice" / "zaro_opamp.spice",
        ROOT / "spice" / "zaro_buffer.spice",
    ])
    assert saturation.instance_path(cells, "zaro_buffer", "zaro_core") == ("xopamp", "xcore")


# margins

@pytest.mark.parametrize("vds, vdsat, expected", [
    (0.30, 0.12, 180),
    (0.12, 0.30, -180),
    (-0.30, -0.12, 180),
    (-0.12, 0.30, -180),
])
def test_margin_is_drain_voltage_beyond_saturation(vds, vdsat, expected):
    assert saturation.margin_mv(vds, vdsat) == pytest.approx(expected)


def reading(name="summing M4", level="middle", margin=100.0, current=1e-5):
    (role,) = [role for role in saturation.ROLES if role.name == name]
    volts = saturation.level_volts(level, 1.8)
    return Reading(role, level, volts, "x0", 1, 0.3, 0.2, current, margin)


def test_worst_in_either_order():
    low, high = reading(margin=-3.0), reading(margin=12.5)
    assert saturation.worst([low, high]) is low
    assert saturation.worst([high, low]) is low


def every_reading(changes):
    result = []
    for role in saturation.ROLES:
        for level in saturation.LEVELS:
            margin, current = changes.get((role.name, level), (100.0, 1e-5))
            result.append(reading(role.name, level, margin, current))
    return result


def test_summary_gives_each_group_and_the_row():
    text, figures = saturation.summary(every_reading({("summing M4", "low"): (-14.0, 2.5e-5)}))
    values = dict(figures)
    assert values["cascode_margin_mv"] == -14.0
    assert values["output_margin_mv"] == 100.0
    assert values["sat_margin_mv"] == -14.0
    assert [name for name, _ in figures][-1] == "sat_margin_mv"
    assert "summing cascodes: -14.0 mV, summing M4 at 0.150 V (x0)" in text
    assert all("=" not in line for line in text)


def test_device_off_by_design_is_left_out():
    text, figures = saturation.summary(every_reading({("input M1", "low"): (-500.0, 1e-10)}))
    assert dict(figures)["input_margin_mv"] == 100.0
    assert any(line.startswith("left out: input M1 at 0.150 V, n pair below") for line in text)


def test_listed_device_that_conducts_is_counted():
    text, figures = saturation.summary(every_reading({("input M1", "low"): (-500.0, 2e-5)}))
    assert dict(figures)["input_margin_mv"] == -500.0
    assert any(line.startswith("counted: input M1 at 0.150 V carries 2e-05 A") for line in text)


def test_group_without_readings_fails():
    result = [item for item in every_reading({}) if item.role.group != "output"]
    with pytest.raises(FinderError, match="group output has no device"):
        saturation.summary(result)


# runs

@pytest.mark.parametrize("line", [
    "op simulation(s) aborted",
    "Error: no such device or model name m.xdut.xopamp.xcore.x16.msky130_fd_pr__pfet_01v8_lvt",
    "Note: Transient op started",
    "doAnalyses: OP:  Timestep too small; cause unrecorded.",
])
def test_failed_operating_point_is_caught(line):
    assert saturation.ERROR_LINE.search(line)


@pytest.mark.parametrize("line", [
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "@m.xdut.xopamp.xcore.x16.msky130_fd_pr__pfet_01v8_lvt[vds] = -1.755e-01",
])
def test_ordinary_lines_pass(line):
    assert not saturation.ERROR_LINE.search(line)


def run(environ):
    out, err = io.StringIO(), io.StringIO()
    code = saturation.main(environ, out, err)
    return code, out.getvalue(), err.getvalue()


def test_main_fails_without_a_run_folder():
    code, out, err = run({})
    assert (code, out) == (1, "")
    assert err.startswith("zaro.saturation: SIGNOFF_DIR is not set")


def test_main_fails_without_the_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    code, out, err = run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8",
                          "SIGNOFF_HEADER": str(header)})
    assert (code, out) == (1, "")
    assert "SIGNOFF_NETLIST 'None' is not a file" in err
