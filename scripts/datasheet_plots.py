#!/usr/bin/env python3
"""The datasheet's plots, from the run folders of one `signoff run` of signoff/newtap.toml."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wdac_linearity import TableError, read_table as wdac_table  # noqa: E402

CORNERS = ["typ_27C_1v20", "ss_m40C_1v08", "ff_85C_1v32"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def read_table(path):
    """Trim thresholds (V) and weight DAC levels (A) of a model table."""
    trim, wdac = {}, {}
    try:
        for line in Path(path).read_text().splitlines():
            words = line.split("#")[0].split()
            if len(words) == 3 and words[0] in ("trim", "wdac"):
                (trim if words[0] == "trim" else wdac)[int(words[1])] = float(words[2])
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if sorted(trim) != list(range(64)) or sorted(wdac) != list(range(128)):
        raise PlotError(f"{path}: {len(trim)} trim and {len(wdac)} weight codes")
    return np.array([trim[k] for k in range(64)]), np.array([wdac[k] for k in range(128)])


def read_figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(str(error)) from None
    return {name: float(value) for name, value in re.findall(rf"^(\w+)\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)}


def figure_of(figures, name, where):
    if name not in figures:
        raise PlotError(f"no figure {name} in {where}")
    return figures[name]


def linearity(levels):
    """DNL and INL (end-point line) of every code, in LSB."""
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not lsb > 0:
        raise PlotError("weight DAC full scale is not positive")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    return dnl, inl


def plot_thresholds(tables, png):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner, (trim, _) in tables.items():
        axis.plot(np.arange(64), trim * 1e3, marker=".", markersize=3, linewidth=1, label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("clocked threshold (mV)")
    axis.axhline(40, color="grey", linewidth=0.5, linestyle="--")
    axis.axhline(-40, color="grey", linewidth=0.5, linestyle="--")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def read_seeds(folder, corner):
    """Weight DAC levels of every mismatch sample of the wdac bench at a corner."""
    seeds = sorted(Path(folder).glob(f"{corner}_sample_*/wdac_codes.txt"))
    if not seeds:
        raise PlotError(f"no wdac_codes.txt of a sample under {folder}")
    levels = []
    for path in seeds:
        try:
            idiff, _ = wdac_table(path.read_text())
        except (OSError, TableError) as error:
            raise PlotError(f"{path}: {error}") from None
        levels.append(np.array(idiff))
    return levels


def plot_linearity(seeds, corner, png):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.5), dpi=100)
    for levels in seeds:
        dnl, inl = linearity(levels)
        top.step(np.arange(1, 128), dnl, where="mid", linewidth=0.5)
        bottom.plot(np.arange(128), inl, linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel(f"weight code ({corner}, {len(seeds)} mismatch samples)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_cutoff(figures, png):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    amplitude = np.linspace(8, 22, 50)
    for index, (corner, values) in enumerate(figures.items()):
        colour = f"C{index}"
        for level in (10, 20):
            measured = figure_of(values, f"fc_{level}mv_khz", corner)
            equation = figure_of(values, f"fc_equation_{level}mv_khz", corner)
            axis.plot([level], [measured], marker="o", color=colour, linestyle="none",
                      label=f"{corner}, model" if level == 10 else None)
            axis.plot([level], [equation], marker="x", color=colour, linestyle="none")
        # the equation through both points, fc proportional to 1/A at the mean of the two VLSB
        vlsb = (figure_of(values, "vlsb_10mv_mv", corner) + figure_of(values, "vlsb_20mv_mv", corner)) / 2
        axis.plot(amplitude, 20e6 * vlsb * 1e-3 / (np.pi ** 2 * amplitude * 1e-3 * 64) / 1e3, color=colour,
                  linewidth=0.8)
    axis.set_xlabel("input amplitude A (mV peak)")
    axis.set_ylabel("slow-mode cutoff (kHz)")
    axis.set_title("model (o) against fCLK·VLSB/(π²·A·64) (x, line)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's folder, build/signoff/newtap")
    parser.add_argument("out", help="folder of the plots, doc/plots")
    args = parser.parse_args(argv)
    model = Path(args.run) / "spec" / "model"
    out = Path(args.out)
    try:
        tables = {corner: read_table(model / corner / "model.tab") for corner in CORNERS}
        figures = {corner: read_figures(model / corner / "command.log") for corner in CORNERS}
        out.mkdir(parents=True, exist_ok=True)
        plot_thresholds(tables, out / "trim_thresholds.png")
        seeds = read_seeds(Path(args.run) / "spec" / "wdac", "typ_27C_1v20")
        plot_linearity(seeds, "typ_27C_1v20", out / "wdac_linearity.png")
        plot_cutoff(figures, out / "model_cutoff.png")
    except PlotError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
