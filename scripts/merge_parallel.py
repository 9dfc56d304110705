"""Merge the parallel MOS devices of an extracted netlist, and drop the shorted ones.

Reads one flat subcircuit as Magic writes it (X lines for kit devices, C lines for wiring) and
writes the same circuit with fewer devices, for simulation:
- a MOS whose drain, gate, source and bulk are all one net (a dummy) carries no current and no
  charge, and is dropped;
- MOS devices of one model and one length, with the same gate, bulk and pair of drain and source
  nets, are one device: widths, finger counts and junction areas and perimeters add up, with the
  drain and source of each device taken in the orientation of the first.
Every other line (capacitors, the MIM, the subcircuit lines) is kept as it is. The order of the
devices is the order in which each merged device first appears.

    python3 scripts/merge_parallel.py IN.spice OUT.spice
"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    tokens = line.split()
    if len(tokens) < 6:
        raise NetlistError(f"MOS line with too few fields: {line!r}")
    name, d, g, s, b, model = tokens[:6]
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"MOS parameter without '=': {line!r}")
        key, text = token.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"MOS line without {key}: {line!r}")
    if value(params.get("m", "1")) != 1:
        raise NetlistError(f"MOS line with m other than 1: {line!r}")
    return {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "params": params}


def merge(text):
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")
    out = []
    groups = {}
    dropped = merged = 0
    for line in lines:
        tokens = line.split()
        is_mos = line[:1] in ("X", "x") and any(t in MOS_MODELS for t in tokens)
        if is_mos and (len(tokens) < 6 or tokens[5] not in MOS_MODELS):
            raise NetlistError(f"MOS line without four nodes before its model: {line!r}")
        if is_mos:
            dev = parse_mos(line)
            if dev["d"] == dev["g"] == dev["s"] == dev["b"]:
                dropped += 1
                continue
            key = (dev["model"], dev["params"]["l"], dev["g"], dev["b"],
                   frozenset((dev["d"], dev["s"])))
            if key in groups:
                first = groups[key]
                swap = dev["d"] != first["d"]
                add = dict(dev["params"])
                if swap:
                    for a, b in (("ad", "as"), ("pd", "ps")):
                        add[a], add[b] = dev["params"].get(b), dev["params"].get(a)
                first["w"] += value(dev["params"]["w"])
                first["ng"] += int(value(dev["params"].get("ng", "1")))
                for key2 in ("ad", "as", "pd", "ps"):
                    if key2 in first["sums"]:
                        if add.get(key2) is None:
                            raise NetlistError(f"{dev['name']} has no {key2} where {first['name']} has")
                        first["sums"][key2] += value(add[key2])
                merged += 1
                continue
            dev["w"] = value(dev["params"]["w"])
            dev["ng"] = int(value(dev["params"].get("ng", "1")))
            dev["sums"] = {k: value(dev["params"][k]) for k in ("ad", "as", "pd", "ps")
                           if k in dev["params"]}
            groups[key] = dev
            out.append(dev)
        else:
            out.append(line)
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        params = dict(item["params"])
        params["w"] = f"{item['w']:.6g}"
        params["ng"] = str(item["ng"])
        for key, total in item["sums"].items():
            params[key] = f"{total:.6g}"
        fields = " ".join(f"{k}={v}" for k, v in params.items())
        text_out.append(f"{item['name']} {item['d']} {item['g']} {item['s']} {item['b']} "
                        f"{item['model']} {fields}")
    return "\n".join(text_out) + "\n", dropped, merged


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        with open(argv[1]) as f:
            text = f.read()
        result, dropped, merged = merge(text)
    except (OSError, NetlistError) as err:
        sys.exit(f"merge_parallel: {err}")
    header = (f"* {argv[1]} with {merged} parallel MOS merged and {dropped} shorted MOS dropped, "
              f"written by scripts/merge_parallel.py\n")
    with open(argv[2], "w") as f:
        f.write(header + result)
    print(f"merge_parallel: {merged} merged, {dropped} dropped")


if __name__ == "__main__":
    main(sys.argv)
