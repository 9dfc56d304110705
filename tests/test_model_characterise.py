import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise as ch  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_static_thresholds_every_code():
    text = "\n".join(f"static {code} {(code - 31.5) * 1.4e-3:.6e}" for code in range(64))
    values = ch.static_thresholds(text)
    assert values[0] == pytest.approx(-31.5 * 1.4e-3)
    assert values[63] == pytest.approx(31.5 * 1.4e-3)


def test_static_thresholds_missing_code_fails():
    text = "\n".join(f"static {code} 0.0" for code in range(63))
    with pytest.raises(ch.CharacterisationError):
        ch.static_thresholds(text)


def test_static_threshold_without_balance_fails():
    text = "\n".join(f"static {code} {1.0 if code == 7 else 0.0}" for code in range(64))
    with pytest.raises(ch.CharacterisationError):
        ch.static_thresholds(text)


def clocked_log(values, xflag=0, railed=0):
    lines = [f"clocked {code} {value:.6e}" for code, value in values.items()]
    return "\n".join(lines + [f"xflag = {xflag}", f"railed = {railed}"])


def test_clocked_table_passes_through_the_searches():
    static = (np.arange(64) - 31.5) * 1.4e-3
    # a clocked step 10% above the static one at the centre and 20% above it at the ends
    clocked = {32: 0.8e-3, 31: 0.8e-3 - 1.1 * 1.4e-3, 33: 0.8e-3 + 1.1 * 1.4e-3,
               0: 0.8e-3 - 1.2 * 32 * 1.4e-3, 63: 0.8e-3 + 1.2 * 31 * 1.4e-3}
    table = ch.clocked_table(static, ch.clocked_thresholds(clocked_log(clocked)))
    for code, value in clocked.items():
        assert table[code] == pytest.approx(value, abs=1e-9)
    assert np.all(np.diff(table) > 0)
    # steps grow from the centre to the ends
    assert table[1] - table[0] > table[32] - table[31]


def test_clocked_table_is_the_static_one_when_they_agree():
    static = (np.arange(64) - 31.5) * 1.5e-3
    clocked = {code: static[code] for code in (0, 31, 32, 33, 63)}
    table = ch.clocked_table(static, ch.clocked_thresholds(clocked_log(clocked)))
    assert np.allclose(table, static, atol=1e-12)


def test_clocked_search_that_railed_fails():
    clocked = {code: 0.0 for code in (0, 31, 32, 33, 63)}
    with pytest.raises(ch.CharacterisationError):
        ch.clocked_thresholds(clocked_log(clocked, railed=1))
    with pytest.raises(ch.CharacterisationError):
        ch.clocked_thresholds(clocked_log(clocked, xflag=1))


def test_clocked_search_at_a_missing_code_fails():
    clocked = {code: 0.0 for code in (0, 31, 32, 63)}
    with pytest.raises(ch.CharacterisationError):
        ch.clocked_thresholds(clocked_log(clocked))


def edges_record(path, delays, supply=1.2, period=50e-9, edge=100e-12):
    """clk and sgn: the clock falls at k*period + 25 ns, the sign toggles delays[k] later."""
    times, clock, sign = [0.0], [supply], [0.0]
    level = 0.0
    for k, delay in enumerate(delays):
        fall = k * period + 25e-9
        change = fall + delay
        times += [fall - edge / 2, fall + edge / 2, change - edge / 2, change + edge / 2, k * period + 50e-9 - edge / 2,
                  k * period + 50e-9 + edge / 2]
        new = supply - level
        clock += [supply, 0.0, 0.0, 0.0, 0.0, supply]
        sign += [level, level, level, new, new, new]
        level = new
    np.savetxt(path, np.column_stack([times, clock, sign]))
    return path


def test_decision_delay_known_answer(tmp_path):
    path = edges_record(tmp_path / "edges.txt", [2e-9, 2e-9, 3e-9, 2e-9, 1e-9, 2e-9])
    assert ch.decision_delay(path, 1.2) == pytest.approx(2e-9, rel=1e-3)


def test_decision_delay_counts_both_polarities(tmp_path):
    # rising changes at even k and falling ones at odd k: the rising changes alone give 1 ns in the
    # first record and the falling ones alone in the second, both together 3 ns
    path = edges_record(tmp_path / "edges.txt", [1e-9, 3e-9, 1e-9, 3e-9, 5e-9, 3e-9])
    assert ch.decision_delay(path, 1.2) == pytest.approx(3e-9, rel=1e-3)
    path = edges_record(tmp_path / "edges2.txt", [3e-9, 1e-9, 3e-9, 1e-9, 3e-9, 5e-9])
    assert ch.decision_delay(path, 1.2) == pytest.approx(3e-9, rel=1e-3)


def test_decision_delay_beyond_the_low_phase_fails(tmp_path):
    path = edges_record(tmp_path / "edges.txt", [2e-9, 2e-9, 30e-9, 2e-9, 2e-9])
    with pytest.raises(ch.CharacterisationError):
        ch.decision_delay(path, 1.2)


def test_decision_delay_garbled_record_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("1 2\n3 4\n")
    with pytest.raises(ch.CharacterisationError):
        ch.decision_delay(path, 1.2)


def noise_raw(path, densities, frequency):
    names = ["frequency"] + list(densities)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, f in enumerate(frequency):
        lines.append(f" {point}\t{f:.9e}")
        lines += [f"\t{densities[name][point]:.9e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_evaluation_noise_white_density(tmp_path):
    frequency = np.logspace(3, 12, 4001)
    window = 2e-9
    output = np.full_like(frequency, 30e-9)
    reset = np.full_like(frequency, 40e-9)
    total = np.sqrt(output ** 2 + reset ** 2)
    gain = 3.0
    raw = noise_raw(tmp_path / "n.raw", {"inoise_spectrum": total / gain, "onoise_spectrum": total,
                                         "onoise_n.xdut.x1.nsg13_lv_pmos": reset}, frequency)
    # a white density S through an integrate-and-dump of T gives S^2 / (2 T)
    expected = 30e-9 / gain * np.sqrt(1 / (2 * window))
    excluded = ["onoise_n.xdut.x1.nsg13_lv_pmos"]
    assert ch.evaluation_noise(raw, excluded, window) == pytest.approx(expected, rel=0.02)
    assert ch.evaluation_noise(raw, [], window) == pytest.approx(expected * 50 / 30, rel=0.02)
    # twice the window, the rms over the square root of two
    assert ch.evaluation_noise(raw, excluded, 2 * window) == pytest.approx(expected / np.sqrt(2), rel=0.02)


def test_evaluation_noise_missing_vector_fails(tmp_path):
    frequency = np.logspace(3, 9, 50)
    raw = noise_raw(tmp_path / "n.raw", {"inoise_spectrum": np.ones(50), "onoise_spectrum": np.ones(50)}, frequency)
    with pytest.raises(ch.CharacterisationError):
        ch.evaluation_noise(raw, ["onoise_n.xdut.x9.nsg13_lv_pmos"], 1e-9)


def test_evaluation_noise_garbled_rawfile_fails(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text("No. Variables: 3\nNo. Points: 2\nVariables:\n\t0\tfrequency\tf\nValues:\n 0\t1\n")
    with pytest.raises(ch.CharacterisationError):
        ch.evaluation_noise(path, [], 1e-9)


def test_reset_devices_of_the_extraction_and_of_the_schematic(tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text(
        ".subckt slicer_trim inp inn clk avdd avss\n"
        "X1 p xslicer_gpq q avdd sg13_lv_pmos w=2u l=0.13u\n"
        "X2 avdd xslicer_gpq p avdd sg13_lv_pmos w=1u l=0.13u\n"
        "X3 xslicer_gtl xslicer_gpq avss avss sg13_lv_nmos w=2u l=0.13u\n"
        "X4 p inp xslicer_cs avss sg13_lv_nmos w=5u l=2u\n"
        ".ends\n")
    assert ch.reset_devices(extracted) == ["onoise_n.xdut.x1.nsg13_lv_pmos", "onoise_n.xdut.x2.nsg13_lv_pmos"]
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt slicer inp inn clk p q itail sgn avdd avss\n"
                         "XMrp p gpq avdd avdd sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    assert ch.reset_devices(schematic) == ["onoise_n.xdut.xslicer.xmrp.nsg13_lv_pmos"]
    empty = tmp_path / "none.spice"
    empty.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ch.CharacterisationError):
        ch.reset_devices(empty)


def test_write_deck_drops_cell_includes(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include ../spice/slicer.sp\n.include ibias.sp\nV1 a 0 1\n"
                    ".model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    run = ch.write_deck(deck, tmp_path / "run", "/h.spice", "/n.spice")
    lines = run.read_text().splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert not any("spice/slicer.sp" in line for line in lines)
    assert f".include {(tmp_path / 'ibias.sp').resolve()}" in lines
    assert any(str(ch.ROOT) + "/build/x.vvp" in line for line in lines)
