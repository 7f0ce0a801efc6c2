# =============================================================================
# test_flow.py         report parsers of the flow script
# =============================================================================
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow/run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

POWER = """finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             9.45e-06   0.00e+00   2.82e-10   9.45e-06  50.3%
----------------------------------------------------------------
Total                  1.46e-05   4.21e-06   1.66e-09   1.88e-05 100.0%
                          77.6%      22.4%       0.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  2.20e-05   6.25e-06   1.76e-08   2.82e-05 100.0%
                          77.8%      22.1%       0.1%
"""


ROUTED = "[INFO DRT-0199]   Number of violations = 647.\n[INFO DRT-0199]   Number of violations = {}.\n"


def test_drc_count():
    text = "violation type: Metal Spacing\n\tsrcs: net:a\nviolation type: Short\n\tsrcs: net:b\n"
    assert run.drc_violations(text, ROUTED.format(2)) == 2
    assert run.drc_violations("", ROUTED.format(0)) == 0


def test_drc_report_that_disagrees_with_the_router_fails():
    with pytest.raises(run.FlowError):
        run.drc_violations("", ROUTED.format(3))
    with pytest.raises(run.FlowError):
        run.drc_violations("", "")


def test_antenna_count_takes_the_last_check():
    text = ("[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 6 pin violations.\n"
            "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n")
    assert run.antenna_violations(text) == 3


def test_antenna_check_missing_fails():
    with pytest.raises(run.FlowError):
        run.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


def test_worst_slack_in_both_orders():
    first = "slack slow setup 183.5\nslack slow hold 0.86\nslack fast setup 186.0\nslack fast hold 0.10\n"
    second = "slack slow setup 186.0\nslack slow hold 0.10\nslack fast setup 183.5\nslack fast hold 0.86\n"
    for text in (first, second):
        slacks = run.corner_slacks(text)
        assert run.worst(slacks, "setup") == pytest.approx(183.5)
        assert run.worst(slacks, "hold") == pytest.approx(0.10)


def test_negative_slack_is_kept():
    text = "slack slow setup -1.25\nslack slow hold 0.5\nslack fast setup 3.0\nslack fast hold -0.02\n"
    slacks = run.corner_slacks(text)
    assert run.worst(slacks, "setup") == pytest.approx(-1.25)
    assert run.worst(slacks, "hold") == pytest.approx(-0.02)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(run.FlowError):
        run.corner_slacks("slack slow setup 1.0\nslack slow hold 0.5\nslack fast setup 3.0\n")
    with pytest.raises(run.FlowError):
        run.corner_slacks("slack slow setup 1.0\nslack slow hold x\nslack fast setup 3.0\nslack fast hold 1\n")


def test_power_of_each_corner():
    power = run.corner_power("Corner: fast\nStartpoint: cmp (input port clocked by stb)\n" + POWER)
    assert power["slow"] == pytest.approx(18.8e-6)
    assert power["fast"] == pytest.approx(28.2e-6)


def test_power_missing_corner_or_total_fails():
    with pytest.raises(run.FlowError):
        run.corner_power(POWER.split("Corner: fast")[0])
    with pytest.raises(run.FlowError):
        run.corner_power(POWER.replace("Total                  2.20e-05", "Sum"))
