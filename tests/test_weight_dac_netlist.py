import re
from pathlib import Path

import weight_dac

ROOT = Path(__file__).resolve().parent.parent


def test_committed_netlists_are_the_script_output():
    assert (ROOT / "spice" / "weight_dac.sp").read_text() == weight_dac.netlist()
    assert (ROOT / "benches" / "wdac_bits.sp").read_text() == weight_dac.bench_bits()


def test_every_unit_is_its_own_instance_on_its_own_bits():
    units = re.findall(r"^Xu(\d+) iwp iwn t(\d+) tb(\d+) iref avss wdac_unit$", weight_dac.netlist(), re.M)
    assert [tuple(map(int, unit)) for unit in units] == [(k, k, k) for k in range(127)]
    assert " m=" not in weight_dac.netlist()


def test_bench_starts_at_code_zero():
    bits = weight_dac.bench_bits()
    assert len(re.findall(r"^Vt\d+ st\d+ 0 0$", bits, re.M)) == 127
    assert len(re.findall(r"^Vtb\d+ stb\d+ 0 \{dvdd\}$", bits, re.M)) == 127
