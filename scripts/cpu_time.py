#!/usr/bin/env python3
"""Runs a command bench and writes the CPU seconds of it and its children to $SIGNOFF_DIR/cpu_seconds.txt."""

import os
import resource
import subprocess
import sys
from pathlib import Path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("cpu_time: error: no command", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cpu_time: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    status = subprocess.run(argv).returncode
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    Path(folder, "cpu_seconds.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
