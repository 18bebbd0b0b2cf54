"""Datasheet plots: python3 -m zaro.plot KIND DIR OUT.png [--vdd V]."""

import argparse
import os
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from zaro import measure, post, wrdata  # noqa: E402
from zaro.model import check_finished  # noqa: E402


def plot_function(folder, vdd, figure):
    points = post.samples(folder, vdd)
    vin = [level for _, level, _ in points]
    vcap = [held for _, _, held in points]
    error = [1000 * abs(held - level) for _, level, held in points]

    top, bottom = figure.subplots(2, 1, sharex=True)
    top.plot(vin, vcap, "o", label="sampled")
    top.plot([0, vdd()], [0, vdd()], ":", color="grey", label="ideal")
    top.set_ylabel("vcap (V)")
    top.legend()
    bottom.stem(vin, error, basefmt="C7-")
    bottom.set_xlabel("vin (V)")
    bottom.set_ylabel("error (mV)")
    top.set_title("Sampled value at the end of each window")


def plot_offset(folder, vdd, figure):
    block = wrdata.read_one(folder / "offset.dat", columns=("vin", "vout"))
    axes = figure.subplots()
    axes.plot(block["vin"], measure.offset_mv(block["vin"], block["vout"]), ".-")
    axes.set_xlabel("vin (V)")
    axes.set_ylabel("offset (mV)")
    axes.set_title("Input offset across the input range")


def plot_loop(folder, vdd, figure):
    results = post.crossovers(folder / "loop.dat", "vcm")
    vcm = [point for point, _, _ in results]
    unity = [value / 1e6 for _, value, _ in results]
    margin = [value for _, _, value in results]

    left = figure.subplots()
    left.plot(vcm, margin, "o-", color="tab:blue")
    left.set_xlabel("vcm (V)")
    left.set_ylabel("phase margin (deg)", color="tab:blue")
    right = left.twinx()
    right.plot(vcm, unity, "s--", color="tab:red")
    right.set_ylabel("unity-gain frequency (MHz)", color="tab:red")
    left.set_title("Loop gain across the common-mode range")


def plot_settle(folder, vdd, figure):
    block = wrdata.read_one(folder / "settle.dat", scale="time", columns=("vin", "vout"))
    axes = figure.subplots()
    axes.plot(block.scale * 1e9, block["vin"], label="vin")
    axes.plot(block.scale * 1e9, block["vout"], label="vout")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.legend()
    axes.set_title("Step response")


def plot_model(folder, vdd, figure):
    check_finished(folder)
    transistors = wrdata.read_one(
        folder / "step_transistors.dat", scale="time", columns=("source0", "out0"))
    model = wrdata.read_one(folder / "step_model.dat", scale="time", columns=("source0", "out0"))
    vin = transistors["source0"]
    above = vin > (vin.min() + vin.max()) / 2
    edges = transistors.scale[np.flatnonzero(above[1:] != above[:-1])]
    if len(edges) != 2:
        raise measure.MeasureError(f"{folder}: expected one rising and one falling step")

    # each edge from 50 ns before it to 400 ns after, both on one scale
    panels = figure.subplots(1, 2, sharey=True)
    for axes, edge, title in zip(panels, edges, ("rising step", "falling step")):
        for block, style, label in (
            (transistors, "-", "transistors (extracted core)"),
            (model, "--", "Verilog-A model"),
        ):
            keep = (block.scale >= edge - 50e-9) & (block.scale <= edge + 400e-9)
            axes.plot((block.scale[keep] - edge) * 1e9, block["out0"][keep], style, label=label)
        keep = (transistors.scale >= edge - 50e-9) & (transistors.scale <= edge + 400e-9)
        axes.plot((transistors.scale[keep] - edge) * 1e9, vin[keep], color="grey",
                  linewidth=0.8, label="vin")
        axes.set_xlabel("time from the input edge (ns)")
        axes.set_title(title)
    panels[0].set_ylabel("voltage (V)")
    panels[1].legend(loc="upper right")
    figure.suptitle("Step response into the sampling capacitor, model against transistors")


KINDS = {
    "function": plot_function,
    "offset": plot_offset,
    "loop": plot_loop,
    "settle": plot_settle,
    "model": plot_model,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zaro.plot")
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    environ = dict(os.environ)
    if arguments.vdd is not None:
        environ["SIGNOFF_VDD"] = arguments.vdd

    figure = plt.figure(figsize=(8, 5), dpi=100, layout="constrained")
    try:
        KINDS[arguments.kind](arguments.folder, post.supply(environ), figure)
    except (post.SetupError, wrdata.DataError, measure.MeasureError) as error:
        print(f"zaro.plot {arguments.kind}: {error}", file=sys.stderr)
        plt.close(figure)
        return 1
    figure.savefig(arguments.output)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
