# =============================================================================
# test_logic.py        control logic testbench in Icarus
# =============================================================================
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "build/rtl/hodec_ctrl_tb.vvp"


def test_control_testbench_passes():
    assert TESTBENCH.exists(), "run make rtl first"
    done = subprocess.run(["vvp", "-n", str(TESTBENCH)], capture_output=True, text=True, timeout=600)
    failures = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    unknown = re.findall(r"(?m)^unknown_outputs = (\d+)$", done.stdout)
    assert failures and unknown, f"the testbench printed no verdict:\n{done.stdout[-2000:]}"
    assert (failures[-1], unknown[-1], done.returncode) == ("0", "0", 0), done.stdout[-4000:]
