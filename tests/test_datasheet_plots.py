import numpy as np
import pytest

import datasheet_plots as plots


def table_text(trim_codes=64, wdac_codes=128):
    lines = ["corner typ_27C_1v20", "fclk 20e6", "delay 1e-9", "noise 3e-4"]
    lines += [f"trim {code} {(code - 31.5) * 1.5e-3:.6e}" for code in range(trim_codes)]
    lines += [f"wdac {code} {(code - 63.5) * 0.315e-6:.6e}" for code in range(wdac_codes)]
    return "\n".join(lines) + "\n"


def test_read_table(tmp_path):
    path = tmp_path / "model.tab"
    path.write_text(table_text())
    trim, wdac = plots.read_table(path)
    assert trim[63] - trim[0] == pytest.approx(63 * 1.5e-3)
    assert wdac[127] > wdac[0]


def test_read_table_missing_code_fails(tmp_path):
    path = tmp_path / "model.tab"
    path.write_text(table_text(wdac_codes=127))
    with pytest.raises(plots.PlotError):
        plots.read_table(path)


def test_linearity_known_answer():
    # one step of two LSB at code 40 and one of none at code 80: DNL +1 and -1 there, the
    # end-point line unchanged, INL +1 between them
    steps = np.ones(127)
    steps[40] = 2.0
    steps[80] = 0.0
    levels = np.concatenate([[0.0], np.cumsum(steps)])
    dnl, inl = plots.linearity(levels)
    assert dnl[40] == pytest.approx(1.0)
    assert dnl[80] == pytest.approx(-1.0)
    assert inl[60] == pytest.approx(1.0)
    assert inl[100] == pytest.approx(0.0, abs=1e-12)


def test_linearity_of_a_falling_dac_fails():
    with pytest.raises(plots.PlotError):
        plots.linearity(np.linspace(1.0, 0.0, 128))


def test_missing_figure_fails():
    with pytest.raises(plots.PlotError):
        plots.figure_of({"fc_10mv_khz": 2.0}, "fc_20mv_khz", "typ")
