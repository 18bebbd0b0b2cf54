"""Devices drawn by the layout scripts against the schematic netlists.

LVS merges parallel fingers and series resistor pieces before it compares sizes, so a
device drawn in narrower fingers than its schematic passes LVS while its threshold and
saturation voltage move. This compares the finger width, length and finger count of
every drawn device with the schematic.
"""

import re
from collections import defaultdict
from pathlib import Path

RESISTOR_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


class DeviceError(ValueError):
    pass


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise DeviceError(f"{where}: {text!r} is not a number") from None


def read_schematic(path):
    """Devices of an LVS netlist: name -> (kind, model, width, length, fingers)."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        name = words[0][1:]
        kind = _kind(model)
        width = _number(values.get("W", ""), f"{path}: {name} W")
        length = _number(values.get("L", ""), f"{path}: {name} L")
        fingers = int(_number(values.get("nf", "1"), f"{path}: {name} nf"))
        devices[name] = (kind, model.removeprefix("sky130_fd_pr__"), width, length, fingers)
    if not devices:
        raise DeviceError(f"{path}: no devices")
    return devices


def _kind(model):
    if "fet" in model:
        return "mos"
    if "res_high_po" in model:
        return "resistor"
    if "cap_mim" in model:
        return "capacitor"
    raise DeviceError(f"unknown device model {model}")


def read_layout(path):
    """Units drawn by a layout script: a list of (name, model, parameters)."""
    units = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) % 2:
            raise DeviceError(f"{path}:{number}: unpaired parameters in {line!r}")
        name, model = words[0], words[1]
        parameters = {key: _number(value, f"{path}:{number} {key}")
                      for key, value in zip(words[2::2], words[3::2])}
        units.append((name, model.removeprefix("sky130_fd_pr__"), parameters))
    if not units:
        raise DeviceError(f"{path}: no devices")
    return units


def _drawn(unit):
    """A unit as (kind, model, finger width, length, fingers) in schematic terms."""
    name, model, parameters = unit
    kind = _kind(model)
    if kind == "resistor":
        match = re.fullmatch(r"(res_high_po)_(\dp\d\d)", model)
        if not match or match.group(2) not in RESISTOR_WIDTHS:
            raise DeviceError(f"{name}: resistor model {model} has no generator width")
        return kind, match.group(1), RESISTOR_WIDTHS[match.group(2)], parameters["l"], 1
    fingers = int(parameters.get("nf", 1))
    return kind, model, parameters["w"], parameters["l"], fingers


def compare(schematic, units, tolerance=1e-6):
    """Differences between the schematic devices and the drawn units, as sentences."""
    problems = []
    groups = defaultdict(list)
    for unit in units:
        name = unit[0]
        if name.startswith("dummy"):
            _drawn(unit)
            continue
        groups[re.sub(r"_\d+$", "", name)].append(unit)

    for name in sorted(set(groups) - set(schematic)):
        problems.append(f"{name} is drawn but not in the schematic")
    for name in sorted(set(schematic) - set(groups)):
        problems.append(f"{name} is in the schematic but not drawn")

    for name in sorted(set(groups) & set(schematic)):
        kind, model, width, length, fingers = schematic[name]
        drawn = [_drawn(unit) for unit in groups[name]]
        models = {item[1] for item in drawn}
        if models != {model} and not (kind == "resistor" and models == {"res_high_po"}):
            problems.append(f"{name}: drawn as {sorted(models)}, schematic {model}")
            continue
        if kind == "mos":
            finger = width / fingers
            for item in drawn:
                if abs(item[2] - finger) > tolerance:
                    problems.append(f"{name}: fingers of {item[2]} um, schematic {finger:g} um")
                if abs(item[3] - length) > tolerance:
                    problems.append(f"{name}: L = {item[3]} um, schematic {length:g} um")
            total = sum(item[4] for item in drawn)
            if total != fingers:
                problems.append(f"{name}: {total} fingers drawn, schematic {fingers}")
        elif kind == "resistor":
            for item in drawn:
                if abs(item[2] - width) > tolerance:
                    problems.append(f"{name}: W = {item[2]} um, schematic {width:g} um")
            total = sum(item[3] for item in drawn)
            if abs(total - length) > tolerance:
                problems.append(f"{name}: {total:g} um of length drawn, schematic {length:g} um")
        else:
            if len(drawn) != 1:
                problems.append(f"{name}: {len(drawn)} units drawn, schematic 1")
            for item in drawn:
                if abs(item[2] - width) > tolerance or abs(item[3] - length) > tolerance:
                    problems.append(f"{name}: {item[2]} x {item[3]} um, schematic {width:g} x {length:g} um")
    return problems
