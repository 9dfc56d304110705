#!/usr/bin/env python3
"""Model bench of one corner: characterise the blocks, run the model, compare its settling with the transistors'.

Runs as the sign-off's command bench `model`, which sets SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_DVDD. Every figure it prints is from the model
unless its name ends in _transistors or it is a characterisation figure of the table.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import characterise as ch

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from wdac_linearity import TableError, read_table  # noqa: E402

FCLK = 20e6


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DVDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ch.CharacterisationError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def run(deck, folder, env):
    text = ch.ngspice(ch.write_deck(ch.BENCHES / deck, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    return text


UNSETTLED = "does not settle within the record"


def settle_cycles(record, name):
    """Settling cycles of a record, or None where the loop has not settled by its end."""
    result = subprocess.run([sys.executable, str(ROOT / "scripts/settle.py"), str(record), "--vstep", "10m",
                             "--t0", "9u", "--column", "1", "--name", name],
                            capture_output=True, text=True)
    if result.returncode != 0:
        if UNSETTLED in result.stderr:
            return None
        raise ch.CharacterisationError(f"settle.py on {record}: {result.stderr.strip()}")
    return int(ch.figure(result.stdout, name))


def main():
    env = environment()
    work = Path(env["SIGNOFF_DIR"])
    supply = float(env["SIGNOFF_DVDD"])
    figures = []

    # static thresholds and noise, clocked searches, weight DAC levels
    static_text = run("model_static.sp", work / "static", env)
    static = ch.static_thresholds(static_text)
    clocked_text = run("model_clocked.sp", work / "clocked", env)
    clocked = ch.clocked_thresholds(clocked_text)
    run("wdac.sp", work / "wdac", env)
    try:
        idiff, _ = read_table((work / "wdac" / "wdac_codes.txt").read_text())
    except (OSError, TableError) as error:
        raise ch.CharacterisationError(f"weight DAC table: {error}") from None

    trim = ch.clocked_table(static, clocked)
    delay = ch.decision_delay(work / "clocked" / "model_edges.txt", supply)
    excluded = ch.reset_devices(env["SIGNOFF_NETLIST"])
    noise = ch.evaluation_noise(work / "static" / "model_noise.raw", excluded, delay)
    table = work / "model.tab"
    ch.write_table(table, env["SIGNOFF_CORNER"], FCLK, delay, noise, trim, idiff)

    static_centre = (static[33] - static[31]) / 2
    clocked_centre = (clocked[33] - clocked[31]) / 2
    figures += [("offset_mv", clocked[32] * 1e3),
                ("table_low_mv", trim[0] * 1e3), ("table_high_mv", trim[63] * 1e3),
                ("table_mean_step_mv", (trim[63] - trim[0]) / 63 * 1e3),
                ("static_centre_step_mv", static_centre * 1e3),
                ("clocked_centre_step_mv", clocked_centre * 1e3),
                ("clocked_over_static", clocked_centre / static_centre),
                ("delay_ns", delay * 1e9), ("noise_estimate_uv", noise * 1e6),
                ("wdac_full_scale_ua", (idiff[127] - idiff[0]) / 2 * 1e6)]

    # the model's runs on the table
    result = subprocess.run([sys.executable, str(ROOT / "model/run_model.py"), "--table", str(table),
                             "--out", str(work / "model")], capture_output=True, text=True)
    (work / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ch.CharacterisationError(f"run_model.py exit {result.returncode}: see {work / 'model.log'}")
    model = re.findall(rf"^(\w+)\s*=\s*({ch.NUMBER})\s*$", result.stdout, re.MULTILINE)
    if not model:
        raise ch.CharacterisationError("run_model.py printed no figure")
    figures += [(name, float(value)) for name, value in model]

    # the same settling sequence on the transistors, error loop alone
    # A loop that has not settled by the end of the record leaves settle_error_pct unprinted,
    # so its row fails as not measured.
    settle_text = run("model_settle.sp", work / "settle", env)
    if ch.figure(settle_text, "push_e_code") > 0.5:
        raise ch.CharacterisationError("the push did not bring the error loop to code 0")
    transistor_cycles = settle_cycles(work / "settle" / "model_codes.txt", "e_cycles_transistors")
    model_cycles = dict(figures).get("model_e_cycles")
    if transistor_cycles is None:
        print(f"model bench: the transistors' error loop {UNSETTLED}", file=sys.stderr)
    else:
        figures.append(("e_cycles_transistors", transistor_cycles))
    if model_cycles is None:
        print(f"model bench: the model's error loop {UNSETTLED}", file=sys.stderr)
    if transistor_cycles is not None and model_cycles is not None:
        figures.append(("settle_error_pct", abs(model_cycles - transistor_cycles) / transistor_cycles * 100))

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ch.CharacterisationError as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)
