#!/usr/bin/env python3
"""Model table of one corner, from block runs of the transistors through the sign-off's netlists."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELL_INCLUDE = re.compile(r"^\s*\.include\s+\S*spice/\S+\.sp\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharacterisationError(Exception):
    pass


def kit_cells():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise CharacterisationError(f"kit cells not found: {path}")
    return path


def write_deck(deck, folder, header, netlist):
    """run.sp in folder: the deck's title, the corner header, the cells, then the deck's body.

    The deck's own includes of spice/ cells are dropped, since the netlist holds them (the drawn
    core as its extraction), and its other includes are made absolute.
    """
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if CELL_INCLUDE.match(line):
            continue
        include = INCLUDE.match(line)
        if include:
            target = (Path(deck).parent / include.group(2)).resolve()
            line = f"{include.group(1)}{target}"
        body.append(line.replace("$ROOT", str(ROOT)))
    text = [lines[0], f".include {header}", f".include {netlist}", f".include {kit_cells()}"] + body
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / "run.sp"
    run.write_text("\n".join(text) + "\n")
    return run


def ngspice(run):
    """Runs a deck in its folder; any ngspice error fails the characterisation."""
    log = run.parent / "run.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=run.parent, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise CharacterisationError(f"ngspice exit {result.returncode}: {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE) or "timestep too small" in line:
            raise CharacterisationError(f"{line.strip()} ({log})")
    return text


def figure(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise CharacterisationError(f"{len(found)} lines '{name} = number' in the log")
    return float(found[0])


def static_thresholds(text):
    """The 64 static thresholds in V from the lines 'static CODE VOLTS'."""
    table = {}
    for code, value in re.findall(rf"^static\s+(\d+)\s+({NUMBER})\s*$", text, re.MULTILINE):
        table[int(code)] = float(value)
    if sorted(table) != list(range(64)):
        raise CharacterisationError(f"static thresholds for {len(table)} of 64 codes")
    values = np.array([table[code] for code in range(64)])
    if np.any(np.abs(values) > 0.2):
        raise CharacterisationError("a code found no balance in the static sweep")
    return values


def clocked_thresholds(text):
    """Thresholds of the clocked searches in V, by code, from the lines 'clocked CODE VOLTS'."""
    if figure(text, "xflag") > 0.5:
        raise CharacterisationError("unknown sign or code in the clocked searches")
    if figure(text, "railed") > 0.5:
        raise CharacterisationError("a clocked search railed")
    table = {}
    for code, value in re.findall(rf"^clocked\s+({NUMBER})\s+({NUMBER})\s*$", text, re.MULTILINE):
        table[int(round(float(code)))] = float(value)
    if sorted(table) != [0, 31, 32, 33, 63]:
        raise CharacterisationError(f"clocked searches at codes {sorted(table)}, not 0, 31, 32, 33, 63")
    return table


def clocked_table(static, clocked):
    """Clocked threshold of every code from the static sweep and the five clocked searches.

    Each side of code 32 takes th(c) = th_clk(32) + r(c) * (th_st(c) - th_st(32)), where the
    ratio r moves linearly with the static threshold from its value at code 31 (or 33) to its
    value at code 0 (or 63), so the table passes through all five clocked thresholds.
    """
    static = np.asarray(static, dtype=float)
    centre = clocked[32]
    table = np.empty(64)
    table[32] = centre
    for near, far, codes in ((31, 0, range(0, 32)), (33, 63, range(33, 64))):
        span_near = static[near] - static[32]
        span_far = static[far] - static[32]
        if span_near == 0 or span_far == 0 or np.sign(span_near) != np.sign(span_far):
            raise CharacterisationError("static thresholds not monotonic about code 32")
        ratio_near = (clocked[near] - centre) / span_near
        ratio_far = (clocked[far] - centre) / span_far
        for code in codes:
            span = static[code] - static[32]
            position = (span - span_near) / (span_far - span_near)
            ratio = ratio_near + (ratio_far - ratio_near) * position
            table[code] = centre + ratio * span
    return table


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), linearly interpolated."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decision_delay(path, supply):
    """Median time from a falling clock edge to a change of the sign, at half the supply.

    Both polarities of the sign count; every change of the sign falls in the low phase of the
    clock, so its clock edge is the last falling edge before it.
    """
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise CharacterisationError(f"{path}: expected columns time clk sgn")
    time, clock, sign = data.T
    falls = crossings(time, clock, supply / 2, -1)
    changes = np.concatenate([crossings(time, sign, supply / 2, +1), crossings(time, sign, supply / 2, -1)])
    delays = []
    for change in changes:
        before = falls[falls < change]
        if len(before):
            delays.append(change - before[-1])
    if len(delays) < 4:
        raise CharacterisationError(f"{len(delays)} sign changes after a clock edge, at least 4 needed")
    delays = np.array(delays)
    if np.any(delays > 25e-9):
        raise CharacterisationError("a sign changed later than the low phase of the clock")
    return float(np.median(delays))


def input_noise(path, window):
    """Input-referred rms noise of a slicer that integrates its input for window seconds.

    The density comes from .noise at the static balance point (an estimate: ngspice has no
    periodic noise analysis), weighted by the integrator's |sinc(pi f T)|^2 and integrated over
    the analysis band.
    """
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 20:
        raise CharacterisationError(f"{path}: expected columns frequency inoise")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise CharacterisationError(f"{path}: garbled noise spectrum")
    weight = np.sinc(frequency * window) ** 2
    power = density ** 2 * weight
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def write_table(path, corner, fclk, delay, noise, trim, wdac):
    lines = [f"# model table, from block runs of the transistors at {corner}",
             f"corner {corner}", f"fclk {fclk:.6g}", f"delay {delay:.6g}", f"noise {noise:.6g}"]
    lines += [f"trim {code} {value:.7e}" for code, value in enumerate(trim)]
    lines += [f"wdac {code} {value:.7e}" for code, value in enumerate(wdac)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_raw(path):
    """Vectors of an ngspice ASCII rawfile of one real plot, by name."""
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        values = lines.index("Values:") + 1
        numbers = []
        for line in lines[values:]:
            words = line.split()
            if words:
                numbers.append(float(words[-1]))
    except (StopIteration, ValueError, IndexError) as error:
        raise CharacterisationError(f"{path}: garbled rawfile ({error})") from None
    if len(numbers) != count * points:
        raise CharacterisationError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def reset_devices(netlist, instance="xdut"):
    """Noise vector names of the slicer's reset and equaliser devices, gated by gpq, on P or Q.

    The drawn core's extraction is flat, with the net named xslicer_gpq; a schematic core keeps
    gpq inside its slicer instance.
    """
    names = []
    cell = None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words[0].lower() == ".ends":
            cell = None
        elif cell in ("slicer_trim", "slicer") and words[0][0] in "xXmM" and len(words) > 5:
            model = words[5].lower()
            gate = words[2].lower()
            ends = {words[1].lower(), words[3].lower()}
            on_pq = any(node in ("p", "q") or node.endswith(("_p", "_q")) for node in ends)
            if model.startswith("sg13_lv_") and (gate == "gpq" or gate.endswith("_gpq")) and on_pq:
                path = f"{instance}.{words[0].lower()}" if cell == "slicer_trim" else f"{instance}.xslicer.{words[0].lower()}"
                names.append(f"onoise_n.{path}.n{model}")
    if not names:
        raise CharacterisationError(f"no device gated by the reset net in {netlist}")
    return names


def evaluation_noise(raw, excluded, window):
    """Input-referred rms noise during evaluation, an estimate from .noise in reset.

    The reset devices' shares are taken out of the output density, the rest is referred to
    the input through the analysis' own gain, and the density is weighted by the integrator's
    |sinc(pi f T)|^2 over the band.
    """
    vectors = read_raw(raw)
    for name in ["frequency", "inoise_spectrum", "onoise_spectrum"] + excluded:
        if name not in vectors:
            raise CharacterisationError(f"{raw}: no vector {name}")
    frequency = vectors["frequency"]
    output = vectors["onoise_spectrum"] ** 2
    gain = output / vectors["inoise_spectrum"] ** 2
    evaluation = output - sum(vectors[name] ** 2 for name in excluded)
    if np.any(evaluation <= 0) or np.any(np.diff(frequency) <= 0):
        raise CharacterisationError(f"{raw}: garbled noise spectrum")
    power = evaluation / gain * np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))
