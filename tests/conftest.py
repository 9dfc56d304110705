import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

CASES = Path(__file__).resolve().parent / "cases"


def record(path, codes, vstep, t0, period=50e-9, extra=None, delay=20e-12, edge=100e-12):
    """wrdata file of a code that changes delay after each rising edge t0 + n * period."""
    codes = np.asarray(codes, dtype=float)
    times = [0.0]
    values = [codes[0] * vstep]
    for n in range(1, len(codes)):
        start = t0 + n * period + delay
        times += [start, start + edge]
        values += [codes[n - 1] * vstep, codes[n] * vstep]
    times.append(t0 + len(codes) * period)
    values.append(codes[-1] * vstep)
    columns = [np.array(times), np.array(values)]
    if extra is not None:
        columns = [np.array(times), np.full(len(times), extra)] + columns
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


@pytest.fixture
def cases():
    return CASES
