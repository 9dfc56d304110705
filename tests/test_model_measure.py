import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import model_measure as mm  # noqa: E402

LINEAR = "model_table_linear.tab"


def first_order(tau, length, before, after, delay=0):
    """Code of a first-order step response from before to after, with a dead time."""
    n = np.arange(length) - delay
    return np.where(n < 0, before, after + (before - after) * np.exp(-np.maximum(n, 0) / tau))


def steps(tau, length, levels, delay=0):
    """Steps between the levels, each length samples, after a settled first level."""
    code = [np.full(length, float(levels[0]))]
    for before, after in zip(levels, levels[1:]):
        code.append(first_order(tau, length, before, after, delay))
    return np.concatenate(code), [length * k for k in range(1, len(levels))]


# table

def test_linear_table(cases):
    table = mm.read_table(cases / LINEAR)
    assert table.corner == "synthetic_linear"
    assert table.fclk == 20e6 and table.delay == 1e-9 and table.noise == 0.3e-3
    assert table.vlsb == pytest.approx(1.5e-3)
    assert table.trim[32] == pytest.approx(0.75e-3)
    assert table.full_scale == pytest.approx(20e-6)


def test_double_table_has_twice_the_step(cases):
    assert mm.read_table(cases / "model_table_double.tab").vlsb == pytest.approx(3.0e-3)


@pytest.mark.parametrize("name, message", [("model_table_garbled.tab", "not a number"),
                                           ("model_table_missing_code.tab", "no trim line for code 40")])
def test_broken_tables_fail(cases, name, message):
    with pytest.raises(mm.MeasurementError, match=message):
        mm.read_table(cases / name)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("trim 5 ", "trim 4 "), "trim code 4 twice"),
    (lambda text: text.replace("delay", "delai"), "not a table line"),
    (lambda text: text.replace("wdac 3 ", "wdac 3.0 "), "not a code"),
    (lambda text: text.replace("noise 0.0003", "noise 0.0003 0.1"), "not a table line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("fclk")), "no fclk"),
    (lambda text: text.replace("delay 1e-09", "delay 30e-9"), "out of range"),
])
def test_garbled_lines_fail(cases, tmp_path, change, message):
    path = tmp_path / "table.tab"
    path.write_text(change((cases / LINEAR).read_text()))
    with pytest.raises(mm.MeasurementError, match=message):
        mm.read_table(path)


def test_comments_and_blank_lines_are_skipped(cases, tmp_path):
    path = tmp_path / "table.tab"
    path.write_text("# header\n\n" + (cases / LINEAR).read_text().replace("trim 7 ", "  trim   7 "))
    assert mm.read_table(path).trim[7] == pytest.approx((7 - 31.5) * 1.5e-3)


# logs

def test_log_reads_rows(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text("5 2080 32 7.5e-4 0.01\n6 2081 32 7.5e-4 0.02\n")
    assert mm.read_log(path, 5)[:, 1].tolist() == [2080, 2081]


@pytest.mark.parametrize("text", ["5 2080 32 7.5e-4 0.01\n7 2081 32 7.5e-4 0.02\n",
                                  "5 2080 32 7.5e-4 0.01\n6 2081 x 7.5e-4 0.02\n",
                                  "5 2080 32 7.5e-4 0.01\n6 2081 32 7.5e-4\n",
                                  "5 2080 32 7.5e-4 0.01\n", ""])
def test_broken_logs_fail(tmp_path, text):
    path = tmp_path / "log.txt"
    path.write_text(text)
    with pytest.raises(mm.MeasurementError):
        mm.read_log(path, 5)


# cutoff

def test_equation_of_the_loop():
    # 1.45 mV at 20 mV: 2.3 kHz slow and 147 kHz fast
    assert mm.fc_equation(20e6, 1.45e-3, 0.020) == pytest.approx(2296, rel=1e-3)
    assert mm.fc_equation(20e6, 1.45e-3, 0.020, k=1) == pytest.approx(146.9e3, rel=1e-3)


def test_mean_step_over_visited_codes():
    trim = [0.0, 1.0, 3.0, 6.0]
    assert mm.mean_step(trim, 1, 3) == pytest.approx(2.5)
    with pytest.raises(mm.MeasurementError):
        mm.mean_step(trim, 3, 1)
    with pytest.raises(mm.MeasurementError):
        mm.mean_step(trim, 2, 2)


@pytest.mark.parametrize("tau", [250.0, 500.0])
def test_time_constant_of_up_and_down_steps(tau):
    code, starts = steps(tau, 4000, [30, 34, 30, 34])
    assert mm.step_time_constant(code, starts, 4000) == pytest.approx(tau, rel=0.003)
    assert mm.cutoff(tau, 20e6) == pytest.approx(20e6 / (2 * math.pi * tau))


def test_dead_time_adds_to_the_time_constant():
    code, starts = steps(500.0, 6000, [30, 32], delay=2)
    assert mm.step_time_constant(code, starts, 6000) == pytest.approx(502.0, rel=0.001)


def test_noise_averages_out_over_steps():
    code, starts = steps(400.0, 4000, [30, 34] * 5)
    code = code + np.random.default_rng(7).normal(0, 0.05, len(code))
    assert mm.step_time_constant(code, starts, 4000) == pytest.approx(400.0, rel=0.03)


@pytest.mark.parametrize("tau", [600.0, 2000.0])
def test_step_too_short_fails(tau):
    code, starts = steps(tau, 4000, [30, 34])
    with pytest.raises(mm.MeasurementError, match="under 8 time constants"):
        mm.step_time_constant(code, starts, 4000)


def test_unsettled_step_fails():
    # settled, then a jump of half the step in the last tenth
    code, starts = steps(250.0, 4000, [30, 34])
    code[-300:] += 2
    with pytest.raises(mm.MeasurementError, match="does not settle"):
        mm.step_time_constant(code, starts, 4000)


def test_step_under_one_code_fails():
    code, starts = steps(300.0, 4000, [30, 30.5])
    with pytest.raises(mm.MeasurementError, match="under one code"):
        mm.step_time_constant(code, starts, 4000)


def test_step_outside_record_fails():
    code, _ = steps(300.0, 4000, [30, 34])
    with pytest.raises(mm.MeasurementError, match="outside"):
        mm.step_time_constant(code, [6000], 4000)


# MSE

def test_excess_mse_and_improvement():
    assert mm.excess_mse([1e-3, -1e-3, 2e-3, 0.0]) == pytest.approx(1.5e-6)
    assert mm.improvement_db(1e-4, 1e-6) == pytest.approx(20.0)
    assert mm.improvement_db(1e-6, 1e-4) == pytest.approx(-20.0)
    with pytest.raises(mm.MeasurementError):
        mm.improvement_db(1e-4, 0.0)
    with pytest.raises(mm.MeasurementError):
        mm.excess_mse([])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_improvement_takes_the_sign_that_adds(order):
    # a +10 mV input offset: the slicer offset -8 mV adds to it (10 dB), +8 mV cancels it
    # (30 dB), whatever their held MSE
    points = {(0.0, 1): (1e-5, 1e-8), (0.008, 1): (1e-5, 1e-8), (0.008, -1): (1e-5, 1e-6)}
    points = dict(list(points.items())[::order])
    assert mm.worst_improvement(points, 0.010) == (pytest.approx(10.0), 0.008, -1)
    # with the input offset of the other sign, +8 mV adds
    assert mm.worst_improvement(points, -0.010) == (pytest.approx(30.0), 0.0, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_improvement_is_the_smallest_over_the_sweep(order):
    points = {(0.0, 1): (1e-5, 1e-8), (0.016, 1): (1e-4, 1e-8), (0.016, -1): (1e-4, 1e-6),
              (0.024, 1): (1e-4, 1e-9), (0.024, -1): (2e-4, 2e-8)}
    points = dict(list(points.items())[::order])
    improvement, magnitude, sign = mm.worst_improvement(points, 0.010)
    assert (improvement, magnitude, sign) == (pytest.approx(20.0), 0.016, -1)


def test_worst_improvement_needs_the_adding_point():
    with pytest.raises(mm.MeasurementError):
        mm.worst_improvement({(0.0, 1): (1e-5, 1e-8), (0.008, 1): (1e-5, 1e-8)}, 0.010)
    with pytest.raises(mm.MeasurementError):
        mm.worst_improvement({(0.0, 1): (1e-5, 1e-8)}, 0.0)


# held thresholds

def test_held_threshold():
    assert mm.held_threshold([1.0, 2.0] + [3.0] * 10) == 3.0
    with pytest.raises(mm.MeasurementError, match="moves"):
        mm.held_threshold([3.0] * 9 + [3.1])
    with pytest.raises(mm.MeasurementError):
        mm.held_threshold([3.0] * 5)


@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], -3.0), ([-1.0, 3.0, -2.0], 3.0),
                                           ([2.0, -3.0, 1.0], -3.0), ([-2.0, 3.0, -1.0], 3.0)])
def test_worst_signed(values, worst):
    assert mm.worst_signed(values) == worst
