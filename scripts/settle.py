#!/usr/bin/env python3
"""Fast-mode settling of an offset loop, in clock cycles, from a wrdata record of its code."""

import argparse
import sys

import numpy as np

from wrdata import MeasurementError, codes_at, load, number, sample_times

WINDOW = 21
FINAL_CYCLES = 100
BAND = 2.0


def settle_cycles(codes, window=WINDOW, final_cycles=FINAL_CYCLES, band=BAND):
    """First cycle from which the centred moving average stays within band of the final code.

    The final code is the mean of the last final_cycles codes. The settled part must
    start before those cycles, or the final code would include the transient.
    """
    codes = np.asarray(codes, dtype=float)
    if len(codes) < final_cycles + window:
        raise MeasurementError(f"{len(codes)} cycles, at least {final_cycles + window} needed")

    final = codes[-final_cycles:].mean()
    half = window // 2
    average = np.convolve(codes, np.ones(window) / window, mode="valid")
    outside = np.flatnonzero(np.abs(average - final) > band)

    # average[k] is centred on cycle k + half
    first = half if len(outside) == 0 else outside[-1] + 1 + half
    if first + half >= len(codes) or first > len(codes) - final_cycles:
        raise MeasurementError("the code does not settle within the record")
    return int(first)


def measure(path, vstep, t0, period=50e-9, phase=0.5, column=1):
    time, value = load(path, column)
    times = sample_times(t0, period, phase, t0, time[-1])
    return settle_cycles(codes_at(time, value, vstep, times))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file: time value [time value ...]")
    parser.add_argument("--vstep", required=True, type=number, help="volts a code")
    parser.add_argument("--t0", required=True, type=number, help="start of the sine, a rising clock edge")
    parser.add_argument("--period", default=50e-9, type=number, help="clock period (50n)")
    parser.add_argument("--phase", default=0.5, type=number, help="sample point in the cycle, as a fraction (0.5)")
    parser.add_argument("--column", default=1, type=int, help="vector of the record, from 1 (1)")
    parser.add_argument("--name", default="e_cycles", help="figure name (e_cycles)")
    args = parser.parse_args(argv)

    try:
        cycles = measure(args.record, args.vstep, args.t0, args.period, args.phase, args.column)
    except (MeasurementError, OSError) as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
