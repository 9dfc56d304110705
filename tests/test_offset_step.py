"""Local step selection of the offset bench logic, on an ideal slicer in Icarus."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tests/sv/offset_step_tb.sv", "benches/offset_cosim.sv", "benches/threshold_search.sv",
           "rtl/newtap_sync.sv", "rtl/newtap_reset_sync.sv", "rtl/newtap_counter.sv",
           "rtl/newtap_thermometer.sv", "rtl/newtap_logic.sv"]


def test_bump_takes_the_step_on_the_side_of_the_input(tmp_path):
    vvp = tmp_path / "offset_step_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "offset_step_tb", "-o", str(vvp)]
                   + SOURCES, cwd=ROOT, check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, check=True,
                         capture_output=True, text=True).stdout
    assert out.count("pass level") == 4, out
    assert "failures = 0" in out, out
