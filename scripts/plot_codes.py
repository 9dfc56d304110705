#!/usr/bin/env python3
"""Plot of the trim codes and the weight code against time, from the tap bench's record."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from wrdata import MeasurementError, load

CODE_VOLTS = 0.01


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of wcode, ecode, gcode")
    parser.add_argument("png", help="output picture")
    args = parser.parse_args(argv)
    try:
        traces = [load(args.record, column) for column in (1, 2, 3)]
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    time, weight = traces[0]
    bottom.plot(time * 1e6, weight / CODE_VOLTS, color="black", linewidth=1)
    bottom.set_ylabel("weight code")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-4, 131)
    for (time, code), label in zip(traces[1:], ("trim_e", "trim_g")):
        top.plot(time * 1e6, code / CODE_VOLTS, linewidth=1, label=label)
    top.set_ylabel("trim code")
    top.set_ylim(-2, 65)
    top.legend(loc="upper right", fontsize=8)
    for axis in (top, bottom):
        for edge in (7.0, 10.0, 14.0):
            axis.axvline(edge, color="grey", linewidth=0.5, linestyle=":")
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
