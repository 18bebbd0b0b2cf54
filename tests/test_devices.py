import pytest

from zaro import devices

CASES = "tests/cases/devices"
LEAVES = ["zaro_input", "zaro_summing", "zaro_boost_a", "zaro_boost_b", "zaro_output"]


@pytest.mark.parametrize("cell", LEAVES)
def test_drawn_devices_follow_the_schematic(cell):
    schematic = devices.read_schematic(f"build/lvs/{cell}.spice")
    units = devices.read_layout(f"build/layout/{cell}.devices")
    assert devices.compare(schematic, units) == []


def _case(tmp_path, old=None, new=None):
    text = open(f"{CASES}/drawn.devices").read()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "drawn.devices"
    path.write_text(text)
    return devices.compare(devices.read_schematic(f"{CASES}/schematic.spice"), devices.read_layout(path))


def test_matching_units_pass(tmp_path):
    assert _case(tmp_path) == []


def test_narrow_fingers_are_caught(tmp_path):
    problems = _case(tmp_path, "M1 sky130_fd_pr__pfet_01v8_lvt w 12 l 0.35 nf 2",
                     "M1 sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 12")
    assert any("fingers of 2.0 um, schematic 12 um" in problem for problem in problems)


def test_a_missing_finger_is_caught(tmp_path):
    problems = _case(tmp_path, "M2_2 sky130_fd_pr__nfet_01v8_lvt w 10 l 2 nf 1\n", "")
    assert problems == ["M2: 1 fingers drawn, schematic 2"]


def test_length_and_model_are_compared(tmp_path):
    assert _case(tmp_path, "M2_1 sky130_fd_pr__nfet_01v8_lvt w 10 l 2", "M2_1 sky130_fd_pr__nfet_01v8_lvt w 10 l 1") \
        == ["M2: L = 1.0 um, schematic 2 um"]
    problems = _case(tmp_path, "M1 sky130_fd_pr__pfet_01v8_lvt", "M1 sky130_fd_pr__pfet_01v8")
    assert problems == ["M1: drawn as ['pfet_01v8'], schematic pfet_01v8_lvt"]


def test_resistor_halves_add_up(tmp_path):
    assert _case(tmp_path, "R1_2 sky130_fd_pr__res_high_po_2p85 l 5.7", "R1_2 sky130_fd_pr__res_high_po_2p85 l 4.7") \
        == ["R1: 10.4 um of length drawn, schematic 11.4 um"]
    assert _case(tmp_path, "R1_2 sky130_fd_pr__res_high_po_2p85", "R1_2 sky130_fd_pr__res_high_po_1p41") \
        == ["R1: W = 1.41 um, schematic 2.85 um"]


def test_extra_and_missing_devices(tmp_path):
    problems = _case(tmp_path, "C1 sky130_fd_pr__cap_mim_m3_1", "C9 sky130_fd_pr__cap_mim_m3_1")
    assert problems == ["C9 is drawn but not in the schematic", "C1 is in the schematic but not drawn"]


def test_capacitor_size(tmp_path):
    assert _case(tmp_path, "C1 sky130_fd_pr__cap_mim_m3_1 w 16 l 16", "C1 sky130_fd_pr__cap_mim_m3_1 w 8 l 16") \
        == ["C1: 8.0 x 16.0 um, schematic 16 x 16 um"]


def test_garbled_and_empty_inputs_fail(tmp_path):
    path = tmp_path / "bad.devices"
    path.write_text("M1 sky130_fd_pr__pfet_01v8_lvt w twelve l 0.35 nf 2\n")
    with pytest.raises(devices.DeviceError, match="is not a number"):
        devices.read_layout(path)
    path.write_text("M1 sky130_fd_pr__pfet_01v8_lvt w 12 l\n")
    with pytest.raises(devices.DeviceError, match="unpaired parameters"):
        devices.read_layout(path)
    path.write_text("")
    with pytest.raises(devices.DeviceError, match="no devices"):
        devices.read_layout(path)
    with pytest.raises(FileNotFoundError):
        devices.read_layout(tmp_path / "missing.devices")
