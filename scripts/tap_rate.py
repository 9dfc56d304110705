#!/usr/bin/env python3
"""Adaptation rate of the weight counter, from a wrdata record of the weight code."""

import argparse
import sys

import numpy as np

from wrdata import MeasurementError, codes_at, load, number, sample_times

FULL_CODE = 127


def ramp(codes, target):
    """Codes a cycle from the first code toward target, up to where it is first reached."""
    codes = np.asarray(codes)
    if len(codes) < 2:
        raise MeasurementError("a window holds fewer than two cycles")
    direction = 1 if target > codes[0] else -1
    if codes[0] == target:
        raise MeasurementError(f"the window starts at code {target}")

    reached = np.flatnonzero(direction * (codes - target) >= 0)
    end = reached[0] if len(reached) else len(codes) - 1
    return direction * (codes[end] - codes[0]) / end


def rates(in_phase, anti_phase, full_code=FULL_CODE):
    """Lesser ramp of the two windows, and the codes at the ends of the windows."""
    for codes in (in_phase, anti_phase):
        if np.min(codes) < 0 or np.max(codes) > full_code:
            raise MeasurementError(f"code outside 0 to {full_code}, check vstep")
    rate = min(ramp(in_phase, full_code), ramp(anti_phase, 0))
    return rate, int(in_phase[-1]), int(anti_phase[-1])


def measure(path, vstep, t0, t1, t2, t3, period=50e-9, phase=0.5, column=1, full_code=FULL_CODE):
    time, value = load(path, column)
    if not t1 < t2 < t3:
        raise MeasurementError("the windows need t1 < t2 < t3")
    if t1 < max(t0, time[0]) or t3 > time[-1]:
        raise MeasurementError(f"window [{t1:g}, {t3:g}) outside the record [{time[0]:g}, {time[-1]:g}]")

    in_phase = codes_at(time, value, vstep, sample_times(t0, period, phase, t1, t2))
    anti_phase = codes_at(time, value, vstep, sample_times(t0, period, phase, t2, t3))
    return rates(in_phase, anti_phase, full_code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file: time value [time value ...]")
    parser.add_argument("--vstep", required=True, type=number, help="volts a code")
    parser.add_argument("--t0", required=True, type=number, help="a rising clock edge")
    parser.add_argument("--t1", required=True, type=number, help="start of the in-phase window")
    parser.add_argument("--t2", required=True, type=number, help="end of the in-phase, start of the anti-phase window")
    parser.add_argument("--t3", required=True, type=number, help="end of the anti-phase window")
    parser.add_argument("--period", default=50e-9, type=number, help="clock period (50n)")
    parser.add_argument("--phase", default=0.5, type=number, help="sample point in the cycle, as a fraction (0.5)")
    parser.add_argument("--column", default=1, type=int, help="vector of the record, from 1 (1)")
    parser.add_argument("--full-code", default=FULL_CODE, type=int, help="top code (127)")
    args = parser.parse_args(argv)

    try:
        rate, top, bottom = measure(args.record, args.vstep, args.t0, args.t1, args.t2, args.t3,
                                    args.period, args.phase, args.column, args.full_code)
    except (MeasurementError, OSError) as error:
        print(f"tap_rate: error: {error}", file=sys.stderr)
        return 1
    print(f"rate = {rate:.4f}")
    print(f"top_code = {top}")
    print(f"bottom_code = {bottom}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
