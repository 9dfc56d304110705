import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model_measure as mm  # noqa: E402
import run_model  # noqa: E402

BLOCKS = [ROOT / "model" / name for name in ("newtap_table.sv", "newtap_slicer_model.sv", "newtap_wdac_model.sv")]


def test_slicer_and_weight_dac_known_answers(cases, tmp_path):
    binary = tmp_path / "blocks.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *map(str, BLOCKS),
                    str(ROOT / "tests" / "sv" / "model_blocks_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=cases, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failures = 0" in result.stdout, result.stdout


@pytest.mark.parametrize("name, message", [("model_table_garbled.tab", "not a number: '-2.17S000e-02'"),
                                           ("model_table_missing_code.tab", "no trim line for code 40"),
                                           ("no_such_table.tab", "cannot open")])
def test_model_stops_on_a_broken_table(cases, tmp_path, name, message):
    binary = run_model.compile_bench(tmp_path, cases / name, "model_offset_tb", 1)
    result = subprocess.run(["vvp", "-n", str(binary), "+cycles=10"], capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


@pytest.mark.parametrize("name", ["model_table_garbled.tab", "no_such_table.tab"])
def test_runner_fails_on_a_broken_table(cases, tmp_path, name):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), "--table", str(cases / name),
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def cutoff(table_path, out, amplitude=0.020, seed=1):
    table = mm.read_table(table_path)
    binaries = {("offset", seed): run_model.compile_bench(out, table_path, "model_offset_tb", seed)}
    log = run_model.simulate(out, binaries, "cutoff", "offset", seed, run_model.cutoff_args(table, amplitude, seed))
    return run_model.cutoff_figures(table, amplitude, [log])


def test_doubled_step_doubles_the_cutoff(cases, tmp_path):
    # one seed at 20 mV on each table: the fc measurement must follow the table's step
    fc, equation, vlsb = cutoff(cases / "model_table_linear.tab", tmp_path)
    fc2, equation2, vlsb2 = cutoff(cases / "model_table_double.tab", tmp_path / "double")
    assert vlsb == pytest.approx(1.5e-3) and vlsb2 == pytest.approx(3.0e-3)
    assert equation2 == pytest.approx(2 * equation)
    assert fc2 / fc == pytest.approx(2.0, rel=0.1)
    assert fc / equation == pytest.approx(1.0, rel=0.1)
    assert fc2 / equation2 == pytest.approx(1.0, rel=0.1)


def test_quiet_table_zeroes_the_noise_alone(cases, tmp_path):
    source = cases / "model_table_linear.tab"
    quiet = run_model.quiet_table(source, tmp_path)
    before, after = mm.read_table(source), mm.read_table(quiet)
    assert before.noise > 0
    assert after.noise == 0
    assert list(after.trim) == list(before.trim)
    assert list(after.wdac) == list(before.wdac)
    assert after.delay == before.delay
