import numpy as np
import pytest

import settle
from conftest import record
from wrdata import MeasurementError

VSTEP = 1.2 / 64
T0 = 1.025e-6
PERIOD = 50e-9

# a zero-sum ripple of one 21-cycle window, about +-2 codes
RIPPLE = np.rint(2.2 * np.sin(2 * np.pi * np.arange(21) / 21)).astype(int)


def ramp_then_hold(start, final, cycles=300, ripple_from=60):
    """Slews one code a cycle from start to final, then holds with a ripple."""
    step = 1 if final > start else -1
    codes = [start + step * min(n, abs(final - start)) for n in range(cycles)]
    codes = np.array(codes)
    tail = np.arange(ripple_from, cycles)
    codes[tail] += RIPPLE[tail % 21]
    return codes


def test_ripple_is_zero_sum():
    assert RIPPLE.sum() == 0 and RIPPLE.max() == 2


def test_settles_up_after_ramp():
    # the ramp ends at cycle 40; the 21-cycle average is within 2 codes from cycle 42
    assert settle.settle_cycles(ramp_then_hold(0, 40)) == 42


def test_settles_down_after_ramp():
    assert settle.settle_cycles(ramp_then_hold(63, 20)) == 45


@pytest.mark.parametrize("sign", [1, -1])
def test_later_excursion_moves_the_answer(sign):
    codes = ramp_then_hold(0, 40, ripple_from=300)
    codes[150:160] += sign * 6
    # the average is out of the band while the spike fills 8 or more of its 21 cycles
    assert settle.settle_cycles(codes) == 163


def test_record_file(tmp_path):
    path = record(tmp_path / "e.txt", ramp_then_hold(0, 40), VSTEP, T0)
    assert settle.measure(path, VSTEP, T0, PERIOD) == 42


def test_second_vector_of_record(tmp_path):
    path = record(tmp_path / "g.txt", ramp_then_hold(63, 20), VSTEP, T0, extra=0.3)
    assert settle.measure(path, VSTEP, T0, PERIOD, column=2) == 45
    assert settle.measure(path, VSTEP, T0, PERIOD, column=1) == 10


def test_sampling_edge_and_period(tmp_path):
    path = record(tmp_path / "e.txt", ramp_then_hold(0, 40), VSTEP, T0)
    # sampled at the rising edge, before the code moves, every code is a cycle late
    assert settle.measure(path, VSTEP, T0, PERIOD, phase=0.0) == 43
    assert settle.measure(path, VSTEP, T0, PERIOD, phase=0.99) == 42
    # at twice the period the ramp seems twice as steep
    assert settle.measure(path, VSTEP, T0, 2 * PERIOD) < 30


def test_vstep_scales_the_band(tmp_path):
    codes = ramp_then_hold(0, 40)
    path = record(tmp_path / "e.txt", codes, VSTEP, T0)
    # with a coarser step the band holds more of the original codes
    assert settle.measure(path, 2 * VSTEP, T0, PERIOD) < 42
    coarse = settle.measure(path, 3 * VSTEP, T0, PERIOD)
    assert coarse == settle.settle_cycles(np.rint(codes / 3)) and coarse < 42


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        settle.settle_cycles(np.full(120, 31))
    assert settle.settle_cycles(np.full(121, 31)) == 10


def test_no_settling_fails():
    with pytest.raises(MeasurementError):
        settle.settle_cycles(np.arange(300) // 4)
    # settling only inside the last 100 cycles leaves no settled final code
    with pytest.raises(MeasurementError):
        settle.settle_cycles(ramp_then_hold(0, 170, cycles=260, ripple_from=260))


def test_cli_prints_figure(tmp_path, capsys):
    path = record(tmp_path / "g.txt", ramp_then_hold(63, 20), VSTEP, T0)
    assert settle.main([str(path), "--vstep", "18.75m", "--t0", "1.025u", "--name", "g_cycles"]) == 0
    assert capsys.readouterr().out == "g_cycles = 45\n"


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_odd_columns.txt", "wrdata_time_reversed.txt",
                                  "wrdata_empty.txt", "missing.txt"])
def test_cli_fails_on_bad_record(cases, capsys, name):
    assert settle.main([str(cases / name), "--vstep", "18.75m", "--t0", "0"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "error" in captured.err


def test_cli_fails_on_short_record(tmp_path, capsys):
    path = record(tmp_path / "short.txt", np.full(110, 31), VSTEP, T0)
    assert settle.main([str(path), "--vstep", "18.75m", "--t0", "1.025u"]) != 0
    assert capsys.readouterr().out == ""
