#!/usr/bin/env python3
"""Runs the NEWTAP model benches on one corner table and prints their figures, all from the model."""

import argparse
import math
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_measure as mm

ROOT = Path(__file__).resolve().parent.parent
MODEL_FILES = ROOT / "model" / "newtap_model.f"
SETTLE = ROOT / "scripts" / "settle.py"

IF_FREQ = 1.9e6
AMPLITUDES = (0.010, 0.020)
MV = 1e3

# Cutoff, slow mode from reset. The input median steps back and forth between two
# levels, each midway between two table thresholds so that the loop locks at a code
# boundary and not in the dead band of one code. The levels straddle the midpoint of
# codes 31 and 32 by about 0.15 A each way (codes 30/31 and 32/33 at 10 mV, 29/30 and
# 33/34 at 20 mV for a 1.5 mV step). Each level lasts 9 expected time constants, the
# first one to lock, then four steps on each of three seeds and sine phases.
CUTOFF_SEEDS = (1, 2, 3)
CUTOFF_STEPS = 4
CUTOFF_TAUS = 9

# Two-tap matching, x a 15 mV peak sine, reference weights 0.5 and -0.3 of full scale,
# 10 mV on every slicer input, fast mode for 600 cycles and slow after it. The slow
# weights reach their codes within about 3000 cycles and then wander by a code now and
# then, so the excess MSE is read over cycles 4000 to 16000 (60 periods of the 200-cycle
# sampling pattern of 1.9 MHz at 20 MHz) and averaged over two seeds and sine phases.
# The own slicer offset runs from 0 to 24 mV with both signs on every slicer. At each
# size the sign that adds to the input offset hurts most and gives the figure. The other
# sign, which cancels part of the input offset, is only written to mse_sweep.txt.
MSE_AMPLITUDE = 0.015
MSE_WEIGHTS = (0.5, -0.3)
MSE_INPUT_OFFSET = 0.010
MSE_OFFSETS = (0.0, 0.008, 0.016, 0.024)
MSE_SEEDS = (1, 2)
MSE_FAST_CYCLES = 600
MSE_FROM = 4000
MSE_CYCLES = 16000

# Lock limits: 20 mV square and 25% pulse trains at 1.9 MHz between mid code +-A, entered
# from below after 100 cycles of DC at mid code - 2A, fast to cycle 400, slow to 4400,
# then hold.
LOCK_AMPLITUDE = 0.020
LOCK_PUSH = 100
LOCK_SLOW = 400
LOCK_HOLD = 4400

# Hold after slow mode: 20 mV sine on 10 mV DC, fast lock from reset, the switch to slow
# mode at 7 instants over two IF periods, hold 2000 or 200 slow cycles later.
HOLD_DC = 0.010
HOLD_SWITCHES = tuple(300 + 3 * k for k in range(7))
HOLD_SLOW_CYCLES = (2000, 200)

# Settling as the settle bench: reset released at 6.75 us, e pushed with -100 mV to 9 us,
# then a 20 mV peak sine on +10 mV to 24.5 us, fast mode.
SETTLE_RESET = 6.75e-6
SETTLE_PUSH = 9.0e-6
SETTLE_END = 24.5e-6


UNSETTLED = "does not settle within the record"


class RunError(RuntimeError):
    pass


def model_sources():
    return [str(ROOT / line.strip()) for line in MODEL_FILES.read_text().splitlines() if line.strip()]


def compile_bench(out, table_path, bench, seed, tag=""):
    binary = out / "bin" / f"{bench}{tag}_s{seed}.vvp"
    binary.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench, "-o", str(binary),
               f'-DNEWTAP_TABLE="{table_path}"', f"-DNEWTAP_SEED={seed}",
               *model_sources(), str(ROOT / "model" / f"{bench}.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog {bench}: {result.stderr.strip()}")
    return binary


def simulate(out, binaries, name, bench, seed, args):
    """One vvp run in its own folder, with its log there."""
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "log.txt"
    command = ["vvp", "-n", str(binaries[bench, seed]), f"+log={log}"]
    command += [f"+{key}={value}" for key, value in args.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "vvp.txt").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "ERROR" in text or "FATAL" in text:
        raise RunError(f"{name}: vvp exit {result.returncode}: {text.strip()[-400:]}")
    return log


def run_all(jobs, workers):
    """Runs (name, function) jobs; returns results by name and the errors."""
    results, errors = {}, []
    with ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(function) for name, function in jobs}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (RunError, mm.MeasurementError, OSError) as error:
                errors.append(f"{name}: {error}")
    return results, errors


# cutoff

def cutoff_plan(table, amplitude):
    centre = mm.mean_step(table.trim, 28, 36)
    if centre <= 0:
        raise mm.MeasurementError(f"threshold step {centre:g} V at mid code")
    half = max(1, round(0.15 * amplitude / centre))
    low, high = 31 - half, 31 + half
    level_low = (table.trim[low] + table.trim[low + 1]) / 2
    level_high = (table.trim[high] + table.trim[high + 1]) / 2
    tau = math.pi * amplitude * mm.K_SLOW / (2 * centre)
    length = math.ceil(CUTOFF_TAUS * tau / 200) * 200
    return level_low, level_high, length


def cutoff_args(table, amplitude, seed):
    level_low, level_high, length = cutoff_plan(table, amplitude)
    return {"period": 1e9 / table.fclk, "cycles": (CUTOFF_STEPS + 1) * length, "slow_cycle": 0,
            "amp": amplitude, "freq": IF_FREQ, "phase": 2.1 * (seed - 1), "dc": level_low,
            "step": level_high - level_low, "step_every": length}


def cutoff_figures(table, amplitude, logs):
    _, _, length = cutoff_plan(table, amplitude)
    codes, visited = [], []
    for log in logs:
        data = mm.read_log(log, 5)
        first = int(data[0, 0])
        fine = data[:, 1] / 64
        starts = [k * length - first for k in range(1, CUTOFF_STEPS + 1)]
        codes.append((fine, starts))
        visited.append(data[length - first:, 2])
    tau = np.mean([mm.step_time_constant(fine, starts, length) for fine, starts in codes])
    visited = np.concatenate(visited).astype(int)
    vlsb = mm.mean_step(table.trim, visited.min(), visited.max())
    fc = mm.cutoff(tau, table.fclk)
    equation = mm.fc_equation(table.fclk, vlsb, amplitude)
    return fc, equation, vlsb


# two-tap MSE

def mse_args(table, offset, sign, held, seed, fast=False):
    return {"period": 1e9 / table.fclk, "cycles": MSE_CYCLES, "log_from": MSE_FROM,
            "slow_cycle": -1 if fast else MSE_FAST_CYCLES, "amp": MSE_AMPLITUDE, "freq": IF_FREQ,
            "phase": 1.0 * (seed - 1), "w1": MSE_WEIGHTS[0], "w2": MSE_WEIGHTS[1],
            "full_scale": table.full_scale, "input_offset": MSE_INPUT_OFFSET,
            "slicer_offset": sign * offset, "hold_offsets": int(held)}


def mse_of(log):
    return mm.excess_mse(mm.read_log(log, 8)[:, 7])


# held thresholds

def lock_args(table, shape):
    middle = (table.trim[31] + table.trim[32]) / 2
    return {"period": 1e9 / table.fclk, "cycles": LOCK_HOLD + 100, "push_until": LOCK_PUSH,
            "push_level": middle - 2 * LOCK_AMPLITUDE, "shape": shape, "amp": LOCK_AMPLITUDE,
            "freq": IF_FREQ, "dc": middle, "slow_cycle": LOCK_SLOW, "hold_cycle": LOCK_HOLD}


def hold_args(table, switch, slow_cycles):
    hold = switch + slow_cycles
    return {"period": 1e9 / table.fclk, "cycles": hold + 100, "amp": 0.020, "freq": IF_FREQ,
            "dc": HOLD_DC, "slow_cycle": switch, "hold_cycle": hold}


def held_errors(log, hold, window):
    """Held threshold minus the mean and minus the median of the input before the hold."""
    data = mm.read_log(log, 5)
    cycle = data[:, 0]
    held = mm.held_threshold(data[cycle >= hold + 4, 3])
    samples = data[(cycle >= hold - window) & (cycle < hold), 4]
    if len(samples) != window:
        raise mm.MeasurementError(f"{log}: {len(samples)} input samples before the hold, {window} expected")
    return held - samples.mean(), held - np.median(samples)


def settle_args(table):
    cycle = lambda t: round(t * table.fclk)
    return {"period": 1e9 / table.fclk, "cycles": cycle(SETTLE_END), "reset_cycle": cycle(SETTLE_RESET),
            "push_until": cycle(SETTLE_PUSH), "push_level": -0.100, "amp": 0.020, "freq": IF_FREQ,
            "dc": 0.010, "record": "codes.txt"}


def settle_cycles(out, table, name="settle"):
    record = out / name / "codes.txt"
    command = [sys.executable, str(SETTLE), str(record), "--vstep", "10m", "--t0", "9u",
               "--period", repr(1 / table.fclk), "--column", "1", "--name", "model_e_cycles"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        # a loop that has not settled by the end of the record is a result, not a failed run
        if UNSETTLED in result.stderr:
            return None
        raise RunError(f"settle.py: {result.stderr.strip()}")
    return int(float(result.stdout.split("=")[1]))


def quiet_table(table_path, out):
    """The table with its noise line at zero, for the run that the noiseless transistors repeat."""
    lines = []
    for line in Path(table_path).read_text().splitlines():
        words = line.split("#")[0].split()
        lines.append("noise 0" if words[:1] == ["noise"] else line)
    path = out / "quiet.tab"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", required=True, help="per-code table of one corner")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="parallel simulations (4)")
    args = parser.parse_args(argv)

    out = Path(args.out).resolve()
    (out / "bin").mkdir(parents=True, exist_ok=True)
    try:
        table = mm.read_table(args.table)
    except (mm.MeasurementError, OSError) as error:
        print(f"run_model: error: {error}", file=sys.stderr)
        return 1
    table_path = Path(args.table).resolve()
    print(f"run_model: table {args.table}, corner {table.corner}", file=sys.stderr)

    # compile
    builds = [("offset", seed) for seed in sorted(set(CUTOFF_SEEDS) | {1})] + [("mse", seed) for seed in MSE_SEEDS]
    compiled, errors = run_all(
        [(f"{bench}_s{seed}", lambda b=bench, s=seed: compile_bench(out, table_path, f"model_{b}_tb", s))
         for bench, seed in builds], args.jobs)
    try:
        compiled["offset_quiet"] = compile_bench(out, quiet_table(table_path, out), "model_offset_tb", 1, "_quiet")
    except (RunError, OSError) as error:
        errors.append(f"offset_quiet: {error}")
    if errors:
        print("\n".join(f"run_model: error: {error}" for error in errors), file=sys.stderr)
        return 1
    binaries = {(bench, seed): compiled[f"{bench}_s{seed}"] for bench, seed in builds}
    binaries["offset", "quiet"] = compiled["offset_quiet"]
    run = lambda name, bench, seed, bench_args: (name, lambda: simulate(out, binaries, name, bench, seed, bench_args))

    # every run that does not depend on another
    jobs = []
    try:
        for amplitude in AMPLITUDES:
            for seed in CUTOFF_SEEDS:
                jobs.append(run(f"cutoff_{amplitude * MV:.0f}mv_s{seed}", "offset", seed,
                                cutoff_args(table, amplitude, seed)))
    except mm.MeasurementError as error:
        print(f"run_model: error: cutoff: {error}", file=sys.stderr)
        return 1
    points = [(offset, sign) for offset in MSE_OFFSETS for sign in ((1,) if offset == 0 else (1, -1))]
    for offset, sign in points:
        for held in (True, False):
            for seed in MSE_SEEDS:
                name = f"mse_{sign * offset * MV:+.0f}mv_{'held' if held else 'running'}_s{seed}"
                jobs.append(run(name, "mse", seed, mse_args(table, offset, sign, held, seed)))
    for shape in ("square", "pulse"):
        jobs.append(run(f"lock_{shape}", "offset", 1, lock_args(table, shape)))
    for slow_cycles in HOLD_SLOW_CYCLES:
        for switch in HOLD_SWITCHES:
            jobs.append(run(f"hold_{slow_cycles}_at_{switch}", "offset", 1, hold_args(table, switch, slow_cycles)))
    # the agreement run without noise, as the transistors' transient has none; with noise reported
    jobs.append(run("settle", "offset", "quiet", settle_args(table)))
    for seed in CUTOFF_SEEDS:
        jobs.append(run(f"settle_noise_s{seed}", "offset", seed, settle_args(table)))
    logs, errors = run_all(jobs, args.jobs)

    figures = [("table_vlsb_mv", lambda: table.vlsb * MV),
               ("table_delay_ns", lambda: table.delay * 1e9),
               ("table_noise_mv", lambda: table.noise * MV)]
    lines = []

    def figure(name, function, digits=3):
        try:
            lines.append(f"{name} = {function():.{digits}f}")
        except (mm.MeasurementError, KeyError, RunError) as error:
            errors.append(f"{name}: {error}")

    for name, function in figures:
        figure(name, function)

    # cutoff in slow mode against the equation
    for amplitude in AMPLITUDES:
        tag = f"{amplitude * MV:.0f}mv"
        try:
            fc, equation, vlsb = cutoff_figures(
                table, amplitude, [logs[f"cutoff_{tag}_s{seed}"] for seed in CUTOFF_SEEDS])
        except (mm.MeasurementError, KeyError) as error:
            errors.append(f"cutoff {tag}: {error}")
            continue
        lines += [f"fc_{tag}_khz = {fc / 1e3:.3f}", f"fc_equation_{tag}_khz = {equation / 1e3:.3f}",
                  f"vlsb_{tag}_mv = {vlsb * MV:.4f}", f"fc_ratio_{tag} = {fc / equation:.3f}"]

    # MSE sweep, then fast mode at its worst point
    sweep = {}
    try:
        for offset, sign in points:
            name = lambda held: [f"mse_{sign * offset * MV:+.0f}mv_{held}_s{seed}" for seed in MSE_SEEDS]
            sweep[offset, sign] = (np.mean([mse_of(logs[n]) for n in name("held")]),
                                   np.mean([mse_of(logs[n]) for n in name("running")]))
        improvement, worst_offset, worst_sign = mm.worst_improvement(sweep, MSE_INPUT_OFFSET)
        with open(out / "mse_sweep.txt", "w") as handle:
            handle.write("# slicer offset V, excess MSE held V^2, running V^2, improvement dB\n")
            for (offset, sign), (held, running) in sorted(sweep.items(), key=lambda item: item[0][0] * item[0][1]):
                handle.write(f"{sign * offset:+.3f} {held:.4e} {running:.4e} {mm.improvement_db(held, running):.2f}\n")
        lines.append(f"mse_improvement_db = {improvement:.2f}")
        # reported only: the worst over both signs, where a slicer offset that cancels most of
        # the input offset leaves the held loops little to lose
        lines.append(f"mse_any_sign_worst_db = {min(mm.improvement_db(*value) for value in sweep.values()):.2f}")

        fast_jobs = [run(f"mse_fast_{'held' if held else 'running'}_s{seed}", "mse", seed,
                         mse_args(table, worst_offset, worst_sign, held, seed, fast=True))
                     for held in (True, False) for seed in MSE_SEEDS]
        fast_logs, fast_errors = run_all(fast_jobs, args.jobs)
        errors += fast_errors
        fast = [np.mean([mse_of(fast_logs[f"mse_fast_{held}_s{seed}"]) for seed in MSE_SEEDS])
                for held in ("held", "running")]
        lines.append(f"mse_fast_db = {mm.improvement_db(*fast):.2f}")
    except (mm.MeasurementError, KeyError) as error:
        errors.append(f"mse: {error}")

    # Lock limits. The loop settles on the median. A 25% pulse train's median is its low
    # level, A below its mean, and its threshold error against the mean is the documented
    # limit. A square wave gives equal signs anywhere between its levels, so the threshold
    # stays close to the level it comes from, up to A from the mean and from the median
    # (the midpoint of the levels) alike.
    for shape, tag in (("square", "square"), ("pulse", "pulse25")):
        try:
            to_mean, to_median = held_errors(logs[f"lock_{shape}"], LOCK_HOLD, 2000)
            lines += [f"{tag}_error_mv = {to_mean * MV:.3f}", f"{tag}_median_error_mv = {to_median * MV:.3f}"]
        except (mm.MeasurementError, KeyError) as error:
            errors.append(f"lock {shape}: {error}")

    # held threshold minus the median, worst over the switch instants
    for slow_cycles, tag in zip(HOLD_SLOW_CYCLES, ("hold_error_mv", "hold_error_200_mv")):
        try:
            held = [held_errors(logs[f"hold_{slow_cycles}_at_{switch}"], switch + slow_cycles, 200)[1]
                    for switch in HOLD_SWITCHES]
            lines.append(f"{tag} = {mm.worst_signed(held) * MV:.3f}")
        except (mm.MeasurementError, KeyError) as error:
            errors.append(f"{tag}: {error}")

    try:
        if "settle" not in logs:
            raise RunError("no settle run")
        quiet = settle_cycles(out, table)
        if quiet is None:
            print(f"run_model: the error loop {UNSETTLED}, so there is no model_e_cycles", file=sys.stderr)
        else:
            lines.append(f"model_e_cycles = {quiet}")
        noisy = [settle_cycles(out, table, f"settle_noise_s{seed}") for seed in CUTOFF_SEEDS]
        settled = [cycles for cycles in noisy if cycles is not None]
        if settled:
            lines.append(f"model_e_cycles_noise_least = {min(settled)}")
            lines.append(f"model_e_cycles_noise_most = {max(settled)}")
        lines.append(f"model_e_cycles_noise_unsettled = {len(noisy) - len(settled)}")
    except (RunError, IndexError, ValueError) as error:
        errors.append(f"model_e_cycles: {error}")

    print("\n".join(lines))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run_model: {len(jobs) + 4} runs, {usage.ru_utime + usage.ru_stime:.1f} CPU s", file=sys.stderr)
    if errors:
        print("\n".join(f"run_model: error: {error}" for error in errors), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
