import numpy as np
import pytest

import tap_rate
from conftest import record
from wrdata import MeasurementError

VSTEP = 1.2 / 128
T0 = 25e-9
PERIOD = 50e-9


def sequence(in_rate, anti_rate, start=64, lock=120, in_phase=85, anti_phase=150):
    """Weight codes: hold during the lock, ramp up at in_rate, then down at anti_rate."""
    codes = [start] * lock
    codes += [min(127, start + int(np.floor(in_rate * n))) for n in range(in_phase)]
    top = codes[-1]
    codes += [max(0, top - int(np.floor(anti_rate * n))) for n in range(anti_phase)]
    return np.array(codes + [codes[-1]] * 10)


def windows(lock=120, in_phase=85, anti_phase=150):
    t1 = T0 + lock * PERIOD
    t2 = t1 + in_phase * PERIOD
    return t1, t2, t2 + anti_phase * PERIOD


def test_anti_phase_is_the_lesser():
    codes = sequence(0.9, 0.8)
    # up: 63 codes in 70 cycles; down from 127: 119 codes in 149 cycles, 0 not reached
    rate, top, bottom = tap_rate.rates(codes[120:205], codes[205:355])
    assert rate == pytest.approx(119 / 149)
    assert (top, bottom) == (127, 8)


def test_in_phase_is_the_lesser():
    codes = sequence(0.7, 0.95)
    # up: 58 codes in 84 cycles, 127 not reached; down from 122 reaches 0 in 129 cycles
    rate, top, bottom = tap_rate.rates(codes[120:205], codes[205:355])
    assert rate == pytest.approx(58 / 84)
    assert (top, bottom) == (122, 0)
    assert tap_rate.ramp(codes[205:355], 0) == pytest.approx(122 / 129)


def test_wrong_way_is_negative():
    assert tap_rate.ramp(np.arange(80, 40, -1), 127) == pytest.approx(-1.0)
    assert tap_rate.ramp(np.arange(40, 80), 0) == pytest.approx(-1.0)


def test_record_file(tmp_path):
    path = record(tmp_path / "w.txt", sequence(0.9, 0.8), VSTEP, T0)
    rate, top, bottom = tap_rate.measure(path, VSTEP, T0, *windows(), PERIOD)
    assert rate == pytest.approx(119 / 149)
    assert (top, bottom) == (127, 8)


def test_sampling_edge(tmp_path):
    path = record(tmp_path / "w.txt", sequence(1.0, 1.0), VSTEP, T0, extra=0.0)
    rate, top, bottom = tap_rate.measure(path, VSTEP, T0, *windows(), PERIOD, column=2)
    assert (rate, top, bottom) == (pytest.approx(1.0), 127, 0)
    # sampled just before the edges, each window starts and ends a cycle late
    rate, top, bottom = tap_rate.measure(path, VSTEP, T0, *windows(), PERIOD, phase=0.99, column=2)
    assert (top, bottom) == (127, 0)
    rate, top, bottom = tap_rate.measure(path, VSTEP, T0, *windows(in_phase=40), PERIOD, column=2)
    assert top == 103


def test_vstep_and_period(tmp_path):
    path = record(tmp_path / "w.txt", sequence(0.9, 0.8), VSTEP, T0)
    with pytest.raises(MeasurementError):
        tap_rate.measure(path, VSTEP / 2, T0, *windows(), PERIOD)
    rate, top, _ = tap_rate.measure(path, 2 * VSTEP, T0, *windows(), PERIOD)
    assert rate < 0.5 and top == 64
    rate, _, _ = tap_rate.measure(path, VSTEP, T0, *windows(), 2 * PERIOD)
    assert rate != pytest.approx(119 / 149)


def test_window_outside_record(tmp_path):
    path = record(tmp_path / "w.txt", sequence(0.9, 0.8), VSTEP, T0)
    t1, t2, t3 = windows()
    with pytest.raises(MeasurementError):
        tap_rate.measure(path, VSTEP, T0, t1, t2, t3 + 20 * PERIOD, PERIOD)
    with pytest.raises(MeasurementError):
        tap_rate.measure(path, VSTEP, T0, t2, t1, t3, PERIOD)


def test_window_starting_at_the_target_fails():
    with pytest.raises(MeasurementError):
        tap_rate.ramp(np.full(20, 127), 127)


def test_cli_prints_figures(tmp_path, capsys):
    path = record(tmp_path / "w.txt", sequence(0.9, 0.8), VSTEP, T0)
    t1, t2, t3 = windows()
    assert tap_rate.main([str(path), "--vstep", str(VSTEP), "--t0", "25n",
                          "--t1", repr(t1), "--t2", repr(t2), "--t3", repr(t3)]) == 0
    assert capsys.readouterr().out == "rate = 0.7987\ntop_code = 127\nbottom_code = 8\n"


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_odd_columns.txt", "wrdata_time_reversed.txt",
                                  "wrdata_empty.txt", "missing.txt"])
def test_cli_fails_on_bad_record(cases, capsys, name):
    assert tap_rate.main([str(cases / name), "--vstep", "9.375m", "--t0", "0",
                          "--t1", "10n", "--t2", "20n", "--t3", "30n"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "error" in captured.err
