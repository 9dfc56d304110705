import subprocess
import sys
from pathlib import Path

import pytest

import wdac_linearity

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "wdac_linearity.py"
UNIT = 315e-9


def levels_from_steps(steps_lsb, start=-20e-6):
    levels = [start]
    for step in steps_lsb:
        levels.append(levels[-1] + step * UNIT)
    return levels


def steps(changes=None):
    """127 steps of 1 LSB, some changed: {step index: width in LSB}."""
    widths = [1.0] * 127
    for index, width in (changes or {}).items():
        widths[index] = width
    return widths


def ngspice_table(idiff, iwp=None, columns=("idiff", "iwp")):
    """The layout of ngspice's `print idiff iwp > file`."""
    iwp = iwp if iwp is not None else [(value + 20e-6) / 2 for value in idiff]
    rule = "-" * 120
    lines = [" " * 40 + "Constant values", " " * 40 + "constants", rule,
             "Index   " + "".join(f"{name:<16}" for name in columns), rule]
    for code, (a, b) in enumerate(zip(idiff, iwp)):
        lines.append(f"{code}\t{a:.10e}\t{b:.10e}\t")
    return "\n".join(lines) + "\n"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# known answers

def test_ideal_ramp():
    result = wdac_linearity.linearity(levels_from_steps(steps()))
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["min_step_lsb"] == pytest.approx(1, abs=1e-9)


def test_wide_and_narrow_step():
    # step 10 is 1.5 LSB and step 100 is 0.5 LSB, so the end points and the LSB stay put
    # and codes 11 to 100 sit half an LSB above the line
    result = wdac_linearity.linearity(levels_from_steps(steps({10: 1.5, 100: 0.5})))
    assert result["dnl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert result["min_step_lsb"] == pytest.approx(0.5, abs=1e-9)


def test_single_wide_step_moves_the_lsb():
    # one step of 1.5 units: LSB = 127.5/127 units, the wide step is 0.49 LSB too wide,
    # and the largest INL is at code 11, just after the step
    result = wdac_linearity.linearity(levels_from_steps(steps({10: 1.5})))
    lsb = 127.5 / 127
    assert result["dnl_lsb"] == pytest.approx(1.5 / lsb - 1, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(11.5 / lsb - 11, abs=1e-9)
    assert result["min_step_lsb"] == pytest.approx(1 / lsb, abs=1e-9)


def test_double_width_step_is_one_lsb_of_dnl():
    result = wdac_linearity.linearity(levels_from_steps(steps({30: 2.0, 90: 0.0})))
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert result["min_step_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_scale_and_offset_do_not_matter():
    base = wdac_linearity.linearity(levels_from_steps(steps({10: 1.5, 100: 0.5})))
    scaled = wdac_linearity.linearity([2 * value + 3e-6 for value in levels_from_steps(steps({10: 1.5, 100: 0.5}))])
    for name in base:
        assert scaled[name] == pytest.approx(base[name], abs=1e-9)


def test_non_monotonic_step():
    result = wdac_linearity.linearity(levels_from_steps(steps({40: -0.2, 41: 2.2})))
    assert result["min_step_lsb"] == pytest.approx(-0.2, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(1.2, abs=1e-9)


# the worst value is picked, whichever comes first

@pytest.mark.parametrize("first, second", [(20, 80), (80, 20)])
def test_worst_dnl_either_order(first, second):
    # +0.3 and -0.4 LSB, balanced by two smaller steps of the opposite sign
    result = wdac_linearity.linearity(levels_from_steps(steps({first: 1.3, second: 0.6, 5: 0.8, 120: 1.3})))
    assert result["dnl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert result["min_step_lsb"] == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("up_first", [True, False])
def test_worst_inl_either_order(up_first):
    # a bump of +0.2 LSB over one range of codes and a dip of -0.35 LSB over another
    bump = {10: 1.2, 30: 0.8}
    dip = {60: 0.65, 90: 1.35}
    if not up_first:
        bump = {60: 1.2, 90: 0.8}
        dip = {10: 0.65, 30: 1.35}
    result = wdac_linearity.linearity(levels_from_steps(steps({**bump, **dip})))
    assert result["inl_lsb"] == pytest.approx(0.35, abs=1e-9)


@pytest.mark.parametrize("order", [(0.7, 0.6), (0.6, 0.7)])
def test_smallest_step_either_order(order):
    result = wdac_linearity.linearity(levels_from_steps(steps({15: order[0], 16: order[1], 70: 1.7})))
    assert result["min_step_lsb"] == pytest.approx(0.6, abs=1e-9)


def test_falling_full_scale_is_an_error():
    with pytest.raises(wdac_linearity.TableError):
        wdac_linearity.linearity(list(reversed(levels_from_steps(steps()))))


# the table and the command line

def test_reads_ngspice_table(tmp_path):
    levels = levels_from_steps(steps({10: 1.5, 100: 0.5}))
    path = tmp_path / "wdac_codes.txt"
    path.write_text(ngspice_table(levels))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"dnl_lsb": 0.5, "inl_lsb": 0.5, "min_step_lsb": 0.5}, abs=1e-4)


def test_reads_bench_output(cases):
    # a table written by the wdac bench at typical without mismatch
    idiff, iwp = wdac_linearity.read_table((cases / "wdac_codes_typ.txt").read_text())
    assert len(idiff) == 128 and idiff[0] < -19e-6 and idiff[-1] > 19e-6
    assert iwp[127] == pytest.approx(idiff[127] / 2 - idiff[0] / 2, rel=0.01)
    result = wdac_linearity.linearity(idiff)
    assert result["dnl_lsb"] < 0.01 and result["min_step_lsb"] > 0.99


def table_lines():
    return ngspice_table(levels_from_steps(steps())).splitlines()


def garbled_tables():
    lines = table_lines()
    yield "missing row", "\n".join(lines[:60] + lines[61:])
    yield "truncated", "\n".join(lines[:100])
    yield "letter in a number", "\n".join(lines[:50] + [lines[50].replace("e-0", "x-0", 1)] + lines[51:])
    yield "nan", "\n".join(lines[:50] + ["45\tnan\t1.0e-06\t"] + lines[51:])
    yield "short row", "\n".join(lines[:50] + ["45\t1.0e-06"] + lines[51:])
    yield "repeated code", "\n".join(lines + [lines[-1]])
    yield "no header", "\n".join(lines[5:])
    yield "wrong column", ngspice_table(levels_from_steps(steps()), columns=("iwn", "iwp"))
    yield "empty", ""


@pytest.mark.parametrize("name, text", list(garbled_tables()))
def test_garbled_table_fails(tmp_path, name, text):
    path = tmp_path / "wdac_codes.txt"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0, name
    assert "=" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_no_table_and_no_run_folder_fails():
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_reads_run_folder(tmp_path):
    (tmp_path / "wdac_codes.txt").write_text(ngspice_table(levels_from_steps(steps({10: 1.5, 100: 0.5}))))
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["dnl_lsb"] == pytest.approx(0.5, abs=1e-4)
