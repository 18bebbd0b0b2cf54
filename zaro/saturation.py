"""Saturation bench: python3 -m zaro.saturation, a command bench of signoff at one corner."""

import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from zaro.measure import MeasureError
from zaro.post import SetupError, checked, run_folder, supply

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("low", "middle", "high")
ROOM = 0.15
FOLLOW_MV = 5.0
QUANTITIES = ("vds", "vdsat", "id")
MODELS = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}

# A transient op that succeeds ends in some state of the circuit, not in its operating
# point, so it fails the run as well.
ERROR_LINE = re.compile(
    r"^\s*error\b|\berror:|\bfatal\b|aborted|iteration limit|no convergence|timestep too small"
    r"|transient op",
    re.IGNORECASE,
)
PRINTED = re.compile(r"^(\S+)\s+=\s+(\S+)\s*$")


class FinderError(Exception):
    """The signal-path devices cannot be told apart in the netlist."""


class SimulationError(Exception):
    """An operating point of the saturation bench failed."""


Role = namedtuple("Role", "group name kind drain gate source")
Device = namedtuple("Device", "scope name model drain gate source")
Subcircuit = namedtuple("Subcircuit", "pins elements")
Found = namedtuple("Found", "role devices")
Reading = namedtuple("Reading", "role level volts device fingers vds vdsat current margin")

GROUPS = {
    "input": "input tails and pairs",
    "mirror_p": "P mirror",
    "mirror_n": "N mirror",
    "cascode": "summing cascodes",
    "floating": "floating source",
    "class_ab": "class-AB control",
    "boost": "booster output branches",
    "output": "output pair",
}

# Every net is zaro_core's own. A leaf's inner net carries the instance name in front
# (xinput_tail_n), as in the extracted netlist. Drain and source may come out swapped.
ROLES = (
    Role("input", "input M1", "n", "px1", "inn", "xinput_tail_n"),
    Role("input", "input M2", "n", "px2", "inp", "xinput_tail_n"),
    Role("input", "input M3", "n", "xinput_tail_n", "xinput_nt_g", "vss"),
    Role("input", "input M12", "n", "xinput_tail_n", "xinput_steer_p", "vss"),
    Role("input", "input M4", "p", "nx1", "inn", "xinput_tail_p"),
    Role("input", "input M5", "p", "nx2", "inp", "xinput_tail_p"),
    Role("input", "input M6", "p", "xinput_tail_p", "xinput_pt_g", "vdd"),
    Role("input", "input M9", "p", "xinput_tail_p", "xinput_steer_n", "vdd"),
    Role("mirror_p", "summing M1", "p", "px1", "pg", "vdd"),
    Role("mirror_p", "summing M2", "p", "px2", "pg", "vdd"),
    Role("mirror_n", "summing M9", "n", "nx1", "ng", "xsumming_degen1"),
    Role("mirror_n", "summing M10", "n", "nx2", "ng", "xsumming_degen2"),
    Role("cascode", "summing M3", "p", "pg", "pcasc_sum", "px1"),
    Role("cascode", "summing M4", "p", "op", "bb", "px2"),
    Role("cascode", "summing M7", "n", "ng", "ncasc", "nx1"),
    Role("cascode", "summing M8", "n", "on", "ba", "nx2"),
    Role("floating", "summing M5", "p", "ng", "xsumming_vfp", "pg"),
    Role("floating", "summing M6", "n", "pg", "xsumming_vfn", "ng"),
    Role("class_ab", "output M3", "p", "on", "vcp", "op"),
    Role("class_ab", "output M4", "n", "op", "vcn", "on"),
    Role("boost", "boost_a M5", "n", "xboost_a_fold_n", "xboost_a_mirror", "vss"),
    Role("boost", "boost_a M7", "n", "ba_out", "ncasc_fixed", "xboost_a_fold_n"),
    Role("boost", "boost_a M11", "p", "ba_out", "pcasc_a", "xboost_a_top_n"),
    Role("boost", "boost_a M9", "p", "xboost_a_top_n", "pbias", "vdd"),
    Role("boost", "boost_b M5", "p", "xboost_b_fold_n", "xboost_b_pbias_b", "vdd"),
    Role("boost", "boost_b M7", "p", "bb_out", "pcasc", "xboost_b_fold_n"),
    Role("boost", "boost_b M11", "n", "bb_out", "ncasc_fixed", "xboost_b_out_n"),
    Role("boost", "boost_b M9", "n", "xboost_b_out_n", "xboost_b_mirror", "vss"),
    Role("output", "output M1", "p", "out", "op", "vdd"),
    Role("output", "output M2", "n", "out", "on", "vss"),
)

# Devices that carry no current by design at a level. One that still carries more than
# OFF_CURRENT there is counted all the same, so the list cannot hide a device that is on.
N_PAIR_OFF = "n pair below its range, its tail current switched to the p pair"
P_PAIR_OFF = "p pair above its range, its tail current switched to the n pair"
N_SWITCH_OPEN = "added p tail, idle while the n-side current switch is open"
P_SWITCH_OPEN = "added n tail, idle while the p-side current switch is open"
OFF = {
    ("input M1", "low"): N_PAIR_OFF,
    ("input M2", "low"): N_PAIR_OFF,
    ("input M12", "low"): P_SWITCH_OPEN,
    ("input M12", "middle"): P_SWITCH_OPEN,
    ("input M9", "middle"): N_SWITCH_OPEN,
    ("input M9", "high"): N_SWITCH_OPEN,
    ("input M4", "high"): P_PAIR_OFF,
    ("input M5", "high"): P_PAIR_OFF,
}
OFF_CURRENT = 1e-6


# netlist

def logical_lines(text):
    """Lines with their continuations joined, comments dropped and parameter values emptied."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # xschem writes expressions with spaces (ad='int((nf+1)/2) * W/nf * 0.29')
    cleaned = []
    for line in lines:
        line = re.sub(r"'[^']*'|\{[^}]*\}", "''", line)
        cleaned.append(re.sub(r"\s*=\s*", "=", line))
    return cleaned


def subcircuits(text):
    """Pins and X elements of every subcircuit in a netlist, in lower case."""
    found = {}
    current = None
    for line in logical_lines(text.lower()):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise FinderError(f"subcircuit line without a name: '{line}'")
            pins = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                pins.append(token)
            if tokens[1] in found:
                raise FinderError(f"subcircuit {tokens[1]} is defined twice")
            current = found[tokens[1]] = Subcircuit(pins, [])
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            nodes = [token for token in tokens[1:] if "=" not in token]
            if len(nodes) < 2:
                raise FinderError(f"element without nodes: '{line}'")
            current.elements.append((tokens[0], nodes[:-1], nodes[-1]))
    return found


def flatten(cells, top):
    """Every device under `top` with its terminals in top's net names, and every net."""
    if top not in cells:
        raise FinderError(f"subcircuit {top} is not in the netlist")
    kinds = set(MODELS.values())
    devices, nets = [], set(cells[top].pins)

    def walk(cell, mapping, scope):
        if len(scope) > 20:
            raise FinderError(f"hierarchy under {top} is deeper than 20 levels")
        for name, nodes, target in cells[cell].elements:
            terminals = [mapping.get(node) or "_".join(scope + (node,)) for node in nodes]
            nets.update(terminals)
            if target in kinds:
                if len(terminals) != 4:
                    raise FinderError(f"{'.'.join(scope + (name,))} has {len(terminals)} terminals")
                drain, gate, source, _ = terminals
                devices.append(Device(scope, name, target, drain, gate, source))
            elif target in cells:
                pins = cells[target].pins
                if len(pins) != len(terminals):
                    raise FinderError(
                        f"{'.'.join(scope + (name,))} has {len(terminals)} nodes, {target} {len(pins)} pins"
                    )
                walk(target, dict(zip(pins, terminals)), scope + (name,))

    walk(top, {pin: pin for pin in cells[top].pins}, ())
    return devices, nets


def instance_path(cells, top, target):
    """Instance names from `top` down to the only instance of `target`."""
    paths = []

    def walk(cell, path):
        for name, _, child in cells[cell].elements:
            if child == target:
                paths.append(path + (name,))
            elif child in cells and len(path) < 20:
                walk(child, path + (name,))

    if top not in cells:
        raise FinderError(f"subcircuit {top} is not in the netlist")
    walk(top, ())
    if len(paths) != 1:
        raise FinderError(f"{top} holds {len(paths)} instances of {target}, not one")
    return paths[0]


def describe(device):
    return ".".join(device.scope + (device.name,))


def matches(role, device):
    return (
        device.model == MODELS[role.kind]
        and device.gate == role.gate
        and {device.drain, device.source} == {role.drain, role.source}
    )


def find(cells, top, roles):
    """The devices of every role, fingers in parallel together.

    Raises FinderError, with every problem, when a net is missing, a role has no device
    or sits in two places, or one device would serve two roles.
    """
    devices, nets = flatten(cells, top)
    expected = {net for role in roles for net in (role.drain, role.gate, role.source)}
    problems = [f"net {net} is missing from {top}" for net in sorted(expected - nets)]

    found, owner = [], {}
    for role in roles:
        chosen = [device for device in devices if matches(role, device)]
        scopes = sorted({".".join(device.scope) or top for device in chosen})
        if not chosen:
            problems.append(
                f"{role.name} ({MODELS[role.kind]}, drain and source {role.drain} and "
                f"{role.source}, gate {role.gate}) is not in {top}"
            )
        elif len(scopes) > 1:
            problems.append(f"{role.name} is found twice, in {' and '.join(scopes)}")
        for device in chosen:
            key = (device.scope, device.name)
            if key in owner:
                problems.append(f"{describe(device)} is found twice, as {owner[key]} and {role.name}")
            owner[key] = role.name
        found.append(Found(role, chosen))

    for group in dict.fromkeys(role.group for role in roles):
        if not any(item.devices for item in found if item.role.group == group):
            problems.append(f"group {group} finds no device")
    if problems:
        raise FinderError("; ".join(problems))
    return found


# margins

def margin_mv(vds, vdsat):
    """Drain-source voltage beyond the saturation voltage, either polarity."""
    return 1000 * (abs(vds) - abs(vdsat))


def worst(readings):
    return min(readings, key=lambda reading: reading.margin)


# runs

def level_volts(level, vdd):
    return {"low": ROOM, "middle": vdd / 2, "high": vdd - ROOM}[level]


def probe(prefix, device, quantity):
    return f"@m.{'.'.join(prefix + device.scope + (device.name, 'm' + device.model))}[{quantity}]"


def deck(includes, vdd, volts, probes):
    lines = [f"Zaro saturation bench, operating point at vin {volts:.4g} V"]
    lines += [f".include {path}" for path in includes]
    lines += [
        f"vsupply vdd 0 {vdd}",
        f"vin source 0 {volts:.6g}",
        "rsource source in 1k",
        "xdut vdd 0 in out zaro_buffer",
        "xsample vdd 0 out top phi phib adc_sampler",
        f"vphi phi 0 {vdd}",
        "vphib phib 0 0",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "print v(in)",
        "print v(out)",
    ]
    lines += [f"print {name}" for name in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, wanted):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT
        )
    lines = log.read_text(errors="replace").splitlines()
    bad = [line for line in lines if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise SimulationError(f"{path}: {detail} (see {log.name})")

    values = {}
    for line in lines:
        match = PRINTED.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise SimulationError(f"{log}: unreadable value in '{line.strip()}'") from None
    absent = [key for key in wanted if key not in values]
    if absent:
        raise SimulationError(f"{log}: {len(absent)} values not printed, first {absent[0]}")
    for key in wanted:
        if not math.isfinite(values[key]):
            raise SimulationError(f"{log}: {key} is {values[key]}")
    return values


def read_netlists(paths):
    text = ""
    for path in paths:
        text += Path(path).read_text(errors="replace") + "\n"
    return subcircuits(text)


def environment(environ):
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = environ.get(name)
        if not value or not Path(value).is_file():
            raise SetupError(f"{name} '{value}' is not a file")
        paths[name] = Path(value)
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]


def readings(found, values, prefix, level, volts):
    result = []
    for item in found:
        fingers = []
        for device in item.devices:
            vds, vdsat, current = (values[probe(prefix, device, quantity)] for quantity in QUANTITIES)
            fingers.append((margin_mv(vds, vdsat), device, vds, vdsat, current))
        margin, device, vds, vdsat, _ = min(fingers, key=lambda finger: finger[0])
        current = sum(abs(finger[4]) for finger in fingers)
        result.append(
            Reading(item.role, level, volts, describe(device), len(fingers), vds, vdsat, current, margin)
        )
    return result


def measure(environ):
    folder = run_folder(environ)
    vdd = supply(environ)()
    header, netlist = environment(environ)
    spice = [ROOT / "spice" / "zaro_opamp.spice", ROOT / "spice" / "zaro_buffer.spice"]
    includes = [header, netlist] + spice + [ROOT / "benches" / "sampler.spice"]

    cells = read_netlists([netlist] + spice)
    prefix = ("xdut",) + instance_path(cells, "zaro_buffer", "zaro_core")
    found = find(cells, "zaro_core", ROLES)
    probes = [probe(prefix, device, quantity)
              for item in found for device in item.devices for quantity in QUANTITIES]

    result = []
    for level in LEVELS:
        volts = level_volts(level, vdd)
        values = simulate(folder, f"op_{level}", deck(includes, vdd, volts, probes),
                          ["v(in)", "v(out)"] + probes)
        # a wrong operating point can still converge, so the output must follow the input
        if abs(values["v(out)"] - volts) > FOLLOW_MV / 1000:
            raise SimulationError(
                f"op_{level}: output {values['v(out)']:.4f} V does not follow the input {volts:.4f} V"
            )
        result += readings(found, values, prefix, level, volts)
    return result


# report

def left_out(reading):
    """The reason a reading stays out of the worst, or None."""
    reason = OFF.get((reading.role.name, reading.level))
    if reason and reading.current < OFF_CURRENT:
        return reason
    return None


def record(path, result):
    lines = ["level_v,device,group,netlist_device,fingers,vds_v,vdsat_v,id_a,margin_mv,left_out"]
    for reading in result:
        lines.append(
            f"{reading.volts:.4f},{reading.role.name},{reading.role.group},{reading.device},"
            f"{reading.fingers},{reading.vds:.6g},{reading.vdsat:.6g},{reading.current:.6g},"
            f"{reading.margin:.3f},{left_out(reading) or ''}"
        )
    path.write_text("\n".join(lines) + "\n")


def where(reading):
    if reading.fingers == 1:
        return f"{reading.role.name} at {reading.volts:.3f} V ({reading.device})"
    return (f"{reading.role.name} at {reading.volts:.3f} V "
            f"({reading.device}, worst of {reading.fingers} in parallel)")


def summary(result):
    """Text lines and figures: the worst of each group, then of the whole row."""
    text, figures = [], []
    for group, title in GROUPS.items():
        counted = [reading for reading in result
                   if reading.role.group == group and not left_out(reading)]
        if not counted:
            raise FinderError(f"group {group} has no device that is on at any level")
        low = worst(counted)
        text.append(f"{title}: {low.margin:+.1f} mV, {where(low)}")
        figures.append((f"{group}_margin_mv", low.margin))

    for reading in result:
        reason = OFF.get((reading.role.name, reading.level))
        current = f"{reading.current:.2g} A"
        if reason and left_out(reading):
            text.append(f"left out: {reading.role.name} at {reading.volts:.3f} V, {reason} ({current})")
        elif reason:
            text.append(f"counted: {reading.role.name} at {reading.volts:.3f} V carries {current}, "
                        f"although listed as off ({reason})")

    figures.append(("sat_margin_mv", min(value for _, value in figures)))
    return text, figures


def main(environ=None, out=None, err=None):
    environ = os.environ if environ is None else environ
    out = out or sys.stdout
    err = err or sys.stderr
    try:
        result = measure(environ)
        record(run_folder(environ) / "saturation.csv", result)
        text, figures = summary(result)
        checked(figures)
    except (SetupError, FinderError, SimulationError, MeasureError, OSError) as error:
        print(f"zaro.saturation: {error}", file=err)
        return 1
    for line in text:
        print(line, file=out)
    for name, value in figures:
        print(f"{name} = {value:.6g}", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
