"""Sequence of the offset bench logic, lock, held search and local step, on a behavioural slicer in Icarus."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tests/sv/offset_lock_tb.sv", "benches/offset_cosim.sv", "benches/threshold_search.sv",
           "rtl/newtap_sync.sv", "rtl/newtap_reset_sync.sv", "rtl/newtap_counter.sv",
           "rtl/newtap_thermometer.sv", "rtl/newtap_logic.sv"]


def test_lock_ends_toggling_in_the_target_pair_and_bumps_towards_the_input(tmp_path):
    vvp = tmp_path / "offset_lock_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "offset_lock_tb", "-o", str(vvp)]
                   + SOURCES, cwd=ROOT, check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, check=True,
                         capture_output=True, text=True).stdout
    assert "cases = 1713, failures = 0" in out, out
    # a level beyond code 63 is the one listed miss, flagged as untoggled
    assert "beyond the range: untoggled 1" in out and out.count("miss:") == 1, out
