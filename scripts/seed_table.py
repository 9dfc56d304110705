"""Table of a seed sweep: one line a seed, from the run logs of a signoff sim run.

usage: seed_table.py FOLDER RUN KEY [KEY ...]

FOLDER holds one folder a run, named RUN_sample_N, each with the run.log of its deck. Each KEY is
a figure that the deck prints as 'KEY = value'. A run that prints none of the keys gets its
first ngspice error or bench error as its reason. The last line gives the largest of each key
over the runs that printed it, with its seed. Exit status 1 when no run folder is found, or a
value is not a number.
"""
import pathlib
import re
import sys

STOP = re.compile(r"(Timestep too small[^\n]*|^error: [^\n]*|^Error: [^\n]*)", re.M)


def read_run(log, keys):
    """figures of one run, and the reason when it printed none"""
    text = log.read_text(errors="replace")
    values = {}
    for key in keys:
        found = re.findall(rf"^{re.escape(key)}\s*=\s*(\S+)\s*$", text, re.M)
        if found:
            values[key] = float(found[-1])  # ValueError on a garbled value
    reason = ""
    if not values:
        stop = STOP.search(text)
        reason = stop.group(1).strip() if stop else "no figure printed"
    return values, reason


def collect(folder, run, keys):
    runs = {}
    for log in pathlib.Path(folder).glob(f"{run}_sample_*/run.log"):
        seed = int(log.parent.name.rsplit("_sample_", 1)[1])
        runs[seed] = read_run(log, keys)
    return runs


def table(runs, keys):
    lines = ["| seed | " + " | ".join(keys) + " | note |", "|---" * (len(keys) + 2) + "|"]
    for seed in sorted(runs):
        values, reason = runs[seed]
        cells = [f"{values[k]:g}" if k in values else "" for k in keys]
        lines.append(f"| {seed} | " + " | ".join(cells) + f" | {reason} |")
    largest = []
    for key in keys:
        have = [(runs[s][0][key], s) for s in sorted(runs) if key in runs[s][0]]
        if have:
            value, seed = max(have)
            largest.append(f"{value:g} (seed {seed})")
        else:
            largest.append("no value")
    missing = sum(1 for s in runs if not runs[s][0])
    lines.append("| largest | " + " | ".join(largest) + f" | {missing} of {len(runs)} runs without a figure |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print(__doc__)
        return 1
    folder, run, keys = argv[0], argv[1], argv[2:]
    try:
        runs = collect(folder, run, keys)
    except ValueError as error:
        print(f"seed_table: {error}")
        return 1
    if not runs:
        print(f"seed_table: no run folder {run}_sample_N in {folder}")
        return 1
    print(table(runs, keys))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
