"""Figures of the NEWTAP model runs: table, cutoff, excess MSE and held thresholds."""

import math
from dataclasses import dataclass, field

import numpy as np


class MeasurementError(ValueError):
    pass


TRIM_CODES = 64
WDAC_CODES = 128
K_SLOW = 64


@dataclass
class Table:
    corner: str = ""
    fclk: float = 0.0
    delay: float = 0.0
    noise: float = 0.0
    trim: list = field(default_factory=lambda: [None] * TRIM_CODES)
    wdac: list = field(default_factory=lambda: [None] * WDAC_CODES)

    @property
    def vlsb(self):
        """Mean threshold step over every code."""
        return mean_step(self.trim, 0, TRIM_CODES - 1)

    @property
    def full_scale(self):
        """Weight current of a weight of 1, half the span of the DAC."""
        return (self.wdac[-1] - self.wdac[0]) / 2


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: not a finite number: {text!r}")
    return value


def _code(text, codes, where):
    try:
        value = int(text)
    except ValueError:
        value = -1
    if not 0 <= value < codes:
        raise MeasurementError(f"{where}: not a code from 0 to {codes - 1}: {text!r}")
    return value


def read_table(path):
    """The model's per-code table, with the same rules as the SV reader."""
    table = Table()
    seen = set()
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            where = f"{path}:{line_number}"
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            key, values = fields[0], fields[1:]
            if key == "corner" and len(values) == 1:
                table.corner = values[0]
            elif key in ("fclk", "delay", "noise") and len(values) == 1:
                setattr(table, key, _number(values[0], where))
            elif key in ("trim", "wdac") and len(values) == 2:
                codes = TRIM_CODES if key == "trim" else WDAC_CODES
                code = _code(values[0], codes, where)
                if (key, code) in seen:
                    raise MeasurementError(f"{where}: {key} code {code} twice")
                getattr(table, key)[code] = _number(values[1], where)
                seen.add((key, code))
                continue
            else:
                raise MeasurementError(f"{where}: not a table line: {line.strip()!r}")
            seen.add(key)

    for key in ("corner", "fclk", "delay", "noise"):
        if key not in seen:
            raise MeasurementError(f"{path}: no {key} line")
    for key, codes in (("trim", TRIM_CODES), ("wdac", WDAC_CODES)):
        missing = [code for code in range(codes) if (key, code) not in seen]
        if missing:
            raise MeasurementError(f"{path}: no {key} line for code {missing[0]}")
    if table.fclk <= 0 or table.noise < 0 or not 0 <= table.delay < 0.5 / table.fclk:
        raise MeasurementError(f"{path}: fclk, noise or delay out of range")
    return table


def read_log(path, columns):
    """Rows of a bench log, numbers only, with the first column counting cycles one by one."""
    rows = []
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != columns:
                raise MeasurementError(f"{path}:{line_number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{line_number}: not a number row") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) != 1):
        raise MeasurementError(f"{path}: cycles are not consecutive")
    return data


def mean_step(trim, low, high):
    """Mean threshold step from code low to code high."""
    if not 0 <= low < high < len(trim):
        raise MeasurementError(f"no step between codes {low} and {high}")
    return (trim[high] - trim[low]) / (high - low)


def fc_equation(fclk, vlsb, amplitude, k=K_SLOW):
    """Offset-loop cutoff of the linearised loop, fCLK VLSB / (pi^2 A K)."""
    return fclk * vlsb / (math.pi ** 2 * amplitude * k)


def step_time_constant(code, starts, length, final=200):
    """Time constant in cycles of the mean normalised step response of a code.

    Each step starts at an index in starts and lasts length samples. Its response is
    normalised between the mean of the final samples before the step and of its own
    last final samples, the responses are averaged, and the time constant is the area
    between the average and 1. For a first-order response over 8 time constants that
    is within 0.3%, and a dead time adds to it.
    """
    code = np.asarray(code, dtype=float)
    if length < 4 * final:
        raise MeasurementError(f"steps of {length} samples, at least {4 * final} needed")
    responses = []
    for start in starts:
        if start < final or start + length > len(code):
            raise MeasurementError(f"step at {start} outside the record")
        before = code[start - final:start].mean()
        segment = code[start:start + length]
        after = segment[-final:].mean()
        if abs(after - before) < 1.0:
            raise MeasurementError(f"step at {start} moves the code by {after - before:.2f}, under one code")
        responses.append((segment - before) / (after - before))
    if not responses:
        raise MeasurementError("no step")
    mean = np.mean(responses, axis=0)
    tail = mean[-length // 10:]
    if np.max(np.abs(tail - 1)) > 0.1:
        raise MeasurementError("the response does not settle within the step")
    tau = float(np.sum(1 - mean))
    if length < 8 * tau:
        raise MeasurementError(f"steps of {length} samples, under 8 time constants of {tau:.0f}")
    return tau


def cutoff(tau_cycles, fclk):
    """-3 dB frequency of a first-order loop with the given time constant in cycles."""
    if tau_cycles <= 0:
        raise MeasurementError(f"time constant {tau_cycles:g} cycles")
    return fclk / (2 * math.pi * tau_cycles)


def excess_mse(error):
    """Mean square of d - y."""
    error = np.asarray(error, dtype=float)
    if len(error) == 0:
        raise MeasurementError("no error samples")
    return float(np.mean(error ** 2))


def improvement_db(held, running):
    """How far running offset loops lower the excess MSE against held ones."""
    if held <= 0 or running <= 0:
        raise MeasurementError(f"excess MSE {held:g} held, {running:g} running")
    return 10 * math.log10(held / running)


def worst_improvement(points, input_offset):
    """Worst improvement over a sweep of offsets, each at the sign that hurts most.

    points maps (magnitude, sign) to (held, running) excess MSE for a slicer offset of
    sign * magnitude, added to the threshold. The sign that hurts most is the one whose
    offset adds to the input offset, the sign opposite to it: with the held loops then
    saturating the weights, both signs can give the same held MSE, so the held MSE cannot
    pick it. Returns (improvement, magnitude, sign).
    """
    if not points:
        raise MeasurementError("no sweep points")
    if input_offset == 0:
        raise MeasurementError("no input offset to add to")
    adding = -1 if input_offset > 0 else 1
    chosen = []
    for magnitude in sorted({magnitude for magnitude, _ in points}):
        sign = adding if magnitude > 0 else next(s for m, s in points if m == magnitude)
        if (magnitude, sign) not in points:
            raise MeasurementError(f"no sweep point at {sign * magnitude:+g} V")
        held, running = points[(magnitude, sign)]
        chosen.append((improvement_db(held, running), magnitude, sign))
    return min(chosen)


def held_threshold(threshold, settle=10):
    """The threshold at the end of a record that ends in hold, constant over its last cycles."""
    threshold = np.asarray(threshold, dtype=float)
    if len(threshold) < settle:
        raise MeasurementError(f"{len(threshold)} held cycles, at least {settle} needed")
    tail = threshold[-settle:]
    if np.ptp(tail) > 1e-12:
        raise MeasurementError("the threshold moves during hold")
    return float(tail[-1])


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise MeasurementError("no values")
    return max(values, key=abs)
