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


def test_code_k_steers_units_below_k_to_iwp():
    bits = weight_dac.bench_bits()
    on = re.findall(r"^Bt(\d+) st(\d+) 0 V = v\(code\) > (\d+)\.5 \? \{dvdd\} : 0$", bits, re.M)
    off = re.findall(r"^Btb(\d+) stb(\d+) 0 V = v\(code\) > (\d+)\.5 \? 0 : \{dvdd\}$", bits, re.M)
    assert [tuple(map(int, unit)) for unit in on] == [(k, k, k) for k in range(127)]
    assert [tuple(map(int, unit)) for unit in off] == [(k, k, k) for k in range(127)]
    assert re.search(r"^Vcode code 0 0$", bits, re.M)
