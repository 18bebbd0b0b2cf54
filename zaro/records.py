"""Long records on the fitted model: python3 -m zaro.records FITS OUT DOC.

FITS holds one model-bench run folder per corner (header.spice and zaro_fit.mod);
OUT is a scratch folder; DOC is the Markdown page that the records are written to.
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from zaro import measure, wrdata
from zaro.fit import FitError
from zaro.measure import MeasureError
from zaro.model import OSDI, SimulationError, control, simulate
from zaro.wrdata import DataError

SAMPLES = 1024
PERIOD = 700e-9
STEP_SIZES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5)
CORNERS = ("tt", "ss_cold", "ff_hot")


def corner_supply(header):
    match = re.search(r"^\.param vdd=([0-9.eE+-]+)\s*$", header.read_text(), re.MULTILINE)
    if not match:
        raise FitError(f"{header}: no '.param vdd=' line")
    return float(match[1])


def model_top(fit_folder):
    fit_folder = fit_folder.resolve()
    header, card = fit_folder / "header.spice", fit_folder / "zaro_fit.mod"
    for path in (header, card):
        if not path.is_file():
            raise FitError(f"{path} is missing (run the model bench at this corner first)")
    sampler = Path(__file__).resolve().parent.parent / "benches" / "sampler.spice"
    return f".include {header}\n.include {card}\n.include {sampler}\n"


def switch(name, node, drive, vdd):
    """A kit transmission gate from `node` to `top`, closed while `drive` is high."""
    return (
        f"x{name}n {node} {drive} top 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 "
        "pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0\n"
        f"x{name}p {node} {drive}b top vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 "
        "as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0\n"
    )


def pulse(high, low, delay, width):
    return f"pulse({low} {high} {delay:.4g} 1n 1n {width:.4g} {PERIOD:.4g})"


def ramp_deck(top, vdd):
    """A slow ramp over the specified input range, sampled SAMPLES times onto 4 pF.

    Each 700 ns slot resets the capacitor to mid-rail, then samples for 600 ns, as
    the function bench does, so every sample settles from mid-rail.
    """
    low, high = 0.15, vdd - 0.15
    stop = SAMPLES * PERIOD
    return (
        "Zaro model record, slow ramp sampled onto the capacitor\n" + top
        + f"vsupply vdd 0 {vdd}\n"
        f"vin source 0 pwl(0 {low} {stop:.6g} {high})\n"
        "rsource source in 1k\n"
        "nbuffer vdd 0 in out out zaro_fit\n"
        f"vphi phi 0 {pulse(vdd, 0, 100e-9, 598e-9)}\n"
        f"vphib phib 0 {pulse(0, vdd, 100e-9, 598e-9)}\n"
        f"vreset reset 0 {pulse(vdd, 0, 5e-9, 85e-9)}\n"
        f"vresetb resetb 0 {pulse(0, vdd, 5e-9, 85e-9)}\n"
        f"vmid mid 0 {vdd / 2}\n"
        + switch("sample", "out", "phi", vdd) + switch("reset", "mid", "reset", vdd)
        + "csample top 0 4p\n"
        ".save v(in) v(top) v(phi)\n"
        + control(
            f"tran 1n {stop:.6g}\n"
            "let vin = v(in)\n"
            "let vcap = v(top)\n"
            "let phi = v(phi)\n"
            "wrdata ramp.dat vin vcap phi",
            osdi=True,
        )
    )


def steps_deck(top, vdd):
    """One model copy for each step size, centred on mid-rail, up at 1 us and down at 2 us."""
    copies, saved = [], []
    for index, size in enumerate(STEP_SIZES):
        low, high = vdd / 2 - size / 2, vdd / 2 + size / 2
        copies.append(
            f"vin{index} source{index} 0 pwl(0 {low:.6g} 1u {low:.6g} 1.001u {high:.6g} "
            f"2u {high:.6g} 2.001u {low:.6g} 3u {low:.6g})\n"
            f"rsource{index} source{index} in{index} 50\n"
            f"nbuffer{index} vdd 0 in{index} out{index} out{index} zaro_fit\n"
            f"xsample{index} vdd 0 out{index} top{index} phi phib adc_sampler\n"
        )
        saved += [f"v(source{index})", f"v(out{index})"]
    return (
        "Zaro model record, settling against step size\n" + top
        + f"vsupply vdd 0 {vdd}\n" + "".join(copies)
        + f"vphi phi 0 {vdd}\n"
        "vphib phib 0 0\n"
        f".save {' '.join(saved)}\n"
        + control(f"tran 0.1n 3u\nwrdata steps.dat {' '.join(saved)}", osdi=True)
    )


# measurements

def sampled_errors(path, vdd):
    """Input and held error (V) at the end of every sampling window."""
    block = wrdata.read_one(path, scale="time", columns=("vin", "vcap", "phi"))
    # The window is taken to end at its last point before phi starts to fall, so the
    # switch's own charge injection stays out of the buffer's error.
    ends = measure.window_ends(block["phi"], 0.999 * vdd)
    if len(ends) < SAMPLES - 1:
        raise MeasureError(f"{path}: {len(ends)} sampling windows, expected {SAMPLES}")
    vin = block["vin"][ends]
    return vin, block["vcap"][ends] - vin


def step_settling(path):
    """0.1 % settling time (s) of the rising and falling step of every size."""
    block = wrdata.read_one(path, scale="time")
    results = []
    for index, size in enumerate(STEP_SIZES):
        steps = measure.steps(block.scale, block[f"v(source{index})"], block[f"v(out{index})"])
        rise = [step.settle for step in steps if step.rising]
        fall = [step.settle for step in steps if not step.rising]
        if len(rise) != 1 or len(fall) != 1:
            raise MeasureError(f"{path}: step of {size} V has no single rising and falling edge")
        results.append((size, rise[0], fall[0]))
    return results


# page

def page(results, command):
    lines = [
        "# Zaro model records",
        "",
        f"Generated by `{command}` (python3 -m zaro.records). Do not edit by hand.",
        "",
        "Every figure on this page is from the Verilog-A model (model/zaro.va), with the",
        "parameters that the model bench fitted to the extracted core at each corner. The",
        "transistors were not run for these records.",
        "",
        "## Sampled error over a slow ramp",
        "",
        "The input ramps from 0.15 V to VDD-0.15 V through 1 kohm while the capacitor is reset",
        f"to mid-rail and sampled {SAMPLES} times, 600 ns each, through the kit's transmission",
        "gate onto 4 pF. The error is the capacitor's voltage less the input at the last point",
        "of each window before the switch starts to open, so the switch's charge injection is",
        "not counted.",
        "",
        "| corner | samples | worst error (mV) | rms error (mV) | at input (V) |",
        "|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        vin, error = result["ramp"]
        worst = int(np.argmax(np.abs(error)))
        lines.append(
            f"| {corner} | {len(error)} | {1000 * error[worst]:.3f} | "
            f"{1000 * np.sqrt(np.mean(error ** 2)):.3f} | {vin[worst]:.3f} |"
        )
    lines += [
        "",
        "## Settling against step size",
        "",
        "Steps centred on mid-rail from a 50 ohm source into the sampling switch and 4 pF,",
        "0.1 % settling in ns, rising / falling.",
        "",
        "| step (V) | " + " | ".join(results) + " |",
        "|---|" + "---|" * len(results),
    ]
    for row, size in enumerate(STEP_SIZES):
        cells = []
        for result in results.values():
            _, rise, fall = result["steps"][row]
            cells.append(f"{rise * 1e9:.0f} / {fall * 1e9:.0f}")
        lines.append(f"| {size:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def run_corner(fit_folder, out):
    vdd = corner_supply(fit_folder / "header.spice")
    top = model_top(fit_folder)
    out.mkdir(parents=True, exist_ok=True)
    simulate(out, "steps", steps_deck(top, vdd))
    simulate(out, "ramp", ramp_deck(top, vdd))
    return {"ramp": sampled_errors(out / "ramp.dat", vdd), "steps": step_settling(out / "steps.dat")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m zaro.records FITS OUT DOC", file=sys.stderr)
        return 2
    fits, out, doc = (Path(value).resolve() for value in argv)
    if not OSDI.is_file():
        print(f"zaro.records: compiled model {OSDI} is missing (make model)", file=sys.stderr)
        return 1
    try:
        results = {corner: run_corner(fits / corner, out / corner) for corner in CORNERS}
    except (FitError, SimulationError, DataError, MeasureError, subprocess.SubprocessError) as error:
        print(f"zaro.records: {error}", file=sys.stderr)
        return 1
    doc.write_text(page(results, "make records"))
    print(f"records: {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
