#!/usr/bin/env python3
"""CPU minutes of every bench, summed from the ngspice logs of a sign-off run.

A command bench's run folder holds cpu_seconds.txt (scripts/cpu_time.py), the CPU of the command
and all its children, which then stands for the ngspice logs below it.
"""

import argparse
import collections
import pathlib
import re
import sys

TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def bench_of(log):
    """Bench name of a run log: the folder after 'spec' in build/signoff/NAME/spec/BENCH/RUN/run.log."""
    parts = log.parts
    if "spec" not in parts:
        return None
    index = len(parts) - 1 - parts[::-1].index("spec")
    return parts[index + 1] if index + 2 < len(parts) else None


def command_seconds(path):
    """CPU seconds of a command bench's run, or None where the file holds no number."""
    try:
        return float(path.read_text().strip())
    except ValueError:
        return None


def collect(root):
    """{bench: [seconds of each run, or None where the log has no time line]}"""
    runs = collections.defaultdict(list)
    commands = [path.parent for path in pathlib.Path(root).rglob("cpu_seconds.txt")]
    for path in sorted(pathlib.Path(root).rglob("cpu_seconds.txt")):
        bench = bench_of(path)
        if bench is not None:
            runs[bench].append(command_seconds(path))
    for log in sorted(pathlib.Path(root).rglob("run.log")):
        bench = bench_of(log)
        if bench is None or any(folder in log.parents for folder in commands):
            continue
        found = TIME_LINE.findall(log.read_text(errors="replace"))
        runs[bench].append(sum(float(value) for value in found) if found else None)
    return runs


def table(runs):
    lines = ["| bench | runs | CPU minutes | runs without a time |", "|---|---|---|---|"]
    total = 0.0
    for bench in sorted(runs):
        seconds = [value for value in runs[bench] if value is not None]
        minutes = sum(seconds) / 60
        total += minutes
        lines.append(f"| {bench} | {len(runs[bench])} | {minutes:.1f} | {len(runs[bench]) - len(seconds)} |")
    lines.append(f"| all | {sum(len(value) for value in runs.values())} | {total:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="folder of the sign-off runs, e.g. build/signoff")
    args = parser.parse_args(argv)
    if not pathlib.Path(args.root).is_dir():
        print(f"error: no folder {args.root}", file=sys.stderr)
        return 1
    runs = collect(args.root)
    if not runs:
        print(f"error: no bench run logs under {args.root}", file=sys.stderr)
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
