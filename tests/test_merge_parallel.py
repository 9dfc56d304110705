"""scripts/merge_parallel.py on a small netlist with a known answer, in both device orders, and on garbled input."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_parallel  # noqa: E402

CASE = (ROOT / "tests/cases/merge_parallel_small.spice").read_text()


def devices(text):
    out = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and len(tokens) > 5 and tokens[5].startswith("sg13"):
            params = dict(t.split("=", 1) for t in tokens[6:])
            out[tokens[0]] = (tokens[1:5], {k: merge_parallel.value(v) if k != "pre_layout" else v
                                           for k, v in params.items()})
    return out


def test_parallel_devices_add_up_in_the_first_orientation():
    text, dropped, merged = merge_parallel.merge(CASE)
    devs = devices(text)
    assert (dropped, merged) == (2, 2)
    assert sorted(devs) == ["X0", "X4", "X5"]
    nodes, p = devs["X0"]
    assert nodes == ["a", "g", "m", "vss"]
    assert p["w"] == pytest.approx(6e-6) and p["ng"] == 4
    # X1 is turned round: its as (5p) joins the drain side a, its ad (3p) the source side m
    assert p["ad"] == pytest.approx(1e-12 + 5e-12 + 1e-12)
    assert p["as"] == pytest.approx(2e-12 + 3e-12 + 1e-12)
    assert p["pd"] == pytest.approx(4e-6 + 12e-6 + 4e-6)
    assert p["ps"] == pytest.approx(6e-6 + 8e-6 + 4e-6)
    # another length or another gate is another device
    assert devs["X4"][1]["w"] == pytest.approx(1.5e-6) and devs["X4"][1]["l"] == pytest.approx(5e-6)
    assert devs["X5"][0] == ["m", "b", "vss", "vss"]
    # the MIM, the capacitors and the subcircuit lines stay
    for line in ("X7 a b cap_cmim l=14u w=14u", "Cw0 a vss 2.5e-15", "Cw1 m b 1e-16",
                 ".subckt pair a b g vss", ".ends pair"):
        assert line in text.splitlines()


def test_other_order_takes_the_orientation_of_its_first_device():
    lines = CASE.splitlines()
    x0, x1 = lines[2], lines[3]
    swapped = "\n".join(lines[:2] + [x1, x0] + lines[4:])
    text, dropped, merged = merge_parallel.merge(swapped)
    devs = devices(text)
    nodes, p = devs["X1"]
    assert nodes == ["m", "g", "a", "vss"]
    assert p["w"] == pytest.approx(6e-6) and p["ng"] == 4
    # now m is the drain side: X1's ad 3p, X0's as 2p, X3's as 1p
    assert p["ad"] == pytest.approx(3e-12 + 2e-12 + 1e-12)
    assert p["as"] == pytest.approx(5e-12 + 1e-12 + 1e-12)


@pytest.mark.parametrize("bad", [
    CASE.replace("w=3u", ""),
    CASE.replace("w=3u", "w=3x"),
    CASE.replace(".subckt pair a b g vss", ""),
    CASE.replace(".ends pair", ""),
    CASE.replace("X5 m b vss vss", "X5 m b"),
    CASE.replace("ps=4u w=1.5u l=5u", "ps=4u w=1.5u l=5u m=2"),
    "",
])
def test_garbled_input_fails(bad, tmp_path):
    src = tmp_path / "in.spice"
    src.write_text(bad)
    run = subprocess.run([sys.executable, str(ROOT / "scripts/merge_parallel.py"), str(src),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts/merge_parallel.py"),
                          str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
