"""Read ngspice wrdata records and sample a code once a clock cycle."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    """A float, with an optional SPICE scale suffix (50n, 1.2u)."""
    text = text.strip()
    scale = 1.0
    if text and text[-1].lower() in SUFFIXES:
        scale = SUFFIXES[text[-1].lower()]
        text = text[:-1]
    try:
        value = float(text) * scale
    except ValueError:
        raise MeasurementError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"not a finite number: {text!r}")
    return value


def load(path, column=1):
    """Time and value of vector number `column` (from 1) of a wrdata file."""
    rows = []
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{line_number}: not a number row") from None
            if len(rows[-1]) != len(rows[0]):
                raise MeasurementError(f"{path}:{line_number}: {len(fields)} columns, expected {len(rows[0])}")

    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if data.shape[1] % 2:
        raise MeasurementError(f"{path}: odd column count {data.shape[1]}, expected time value pairs")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    if not 1 <= column <= data.shape[1] // 2:
        raise MeasurementError(f"{path}: no vector {column}, the file has {data.shape[1] // 2}")

    time = data[:, 2 * (column - 1)]
    value = data[:, 2 * column - 1]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError(f"{path}: time does not increase")
    return time, value


def sample_times(t0, period, phase, start, stop):
    """Sample times t0 + (n + phase) * period with start <= t < stop, n >= 0."""
    if period <= 0:
        raise MeasurementError("period must be positive")
    if not 0 <= phase < 1:
        raise MeasurementError("phase must lie in [0, 1)")
    first = max(0, math.ceil((start - t0) / period - phase - 1e-9))
    last = math.ceil((stop - t0) / period - phase - 1e-9)
    return t0 + (np.arange(first, max(first, last)) + phase) * period


def codes_at(time, value, vstep, times):
    """Codes round(v / vstep) at the given times, which must lie in the record."""
    if vstep <= 0:
        raise MeasurementError("vstep must be positive")
    if len(times) and (times[0] < time[0] or times[-1] > time[-1]):
        raise MeasurementError("sample time outside the record")
    return np.rint(np.interp(times, time, value) / vstep).astype(int)
