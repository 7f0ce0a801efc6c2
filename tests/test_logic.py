# =============================================================================
# test_logic.py        logic bench judgement and its command
# =============================================================================
import subprocess
import sys

import pytest

from hodec import logic, transfer

PF = 1e-12


def line(number, conv_len, imbalance, previous, count, data, drdy, ovr=1, pulse=None):
    text = (f"conversion {number} conv_len {conv_len} imbalance {imbalance:.6e} previous {previous:.6e} "
            f"count {count} data {data} drdy {drdy} ovr {ovr}")
    if pulse:
        level, first, last = pulse
        text += f" pulse {level:.6e} from {first} to {last}"
    return text


def bench_output(*lines, failures=0):
    return "\n".join(["restart after reset", *lines, f"failures = {failures}"])


# one conversion of each kind that the judgement must cover: a run with an
# overload pulse inside a conversion, then one across the span and beyond it.
# The lines added by a test follow the second run, inside the flag's reach
# of its overload.
COVERING = [
    line(1, 8, 0.0, 0.0, 62, 0, 0, ovr=1, pulse=(0.8 * PF, 4, 12)),
    "restart after reset",
    line(1, 4, 0.4 * PF, 0.4 * PF, 31, 369, 1, ovr=0),
    line(2, 4, 0.8 * PF, 0.4 * PF, 48, 500, 1),
    line(3, 4, 0.8 * PF, 0.8 * PF, 48, 570, 1),
    line(4, 4, 0.3 * PF, 0.8 * PF, 12, 400, 1),
]


def judged(*lines):
    runs, _ = logic.parse(bench_output(*COVERING, *lines))
    return logic.judge(runs)[0]


# -----------------------------------------------------------------------------
# Tolerances
# -----------------------------------------------------------------------------
def test_tolerances_at_four_chop_periods():
    # 2 decisions plus 1% of 400 fF and 6 fF, at 76.8 counts a picofarad
    assert logic.count_tolerance(0.4 * PF, 4) == pytest.approx(2 + 76.8 * 0.010, rel=0.01)
    # 2 decisions at the middle weight of 24, plus 6 fF at 921.6 a picofarad
    assert logic.data_tolerance(0.0, 4) == pytest.approx(48 + 921.6 * 0.006, rel=0.01)


def test_ideal_words():
    assert transfer.ideal_count(0.4 * PF, 4) == pytest.approx(30.72, rel=0.01)
    assert transfer.ideal_data(0.5 * PF, 4095) == pytest.approx(6 * 4095**2 * 4.8, rel=0.01)


# -----------------------------------------------------------------------------
# Judgement
# -----------------------------------------------------------------------------
def test_covering_lines_pass():
    assert judged() == []


def test_count_off_by_a_factor_of_two_fails():
    assert len(judged(line(5, 4, 0.2 * PF, 0.3 * PF, 31, 200, 0))) == 1


def test_count_of_the_wrong_sign_fails():
    assert len(judged(line(5, 4, -0.4 * PF, 0.3 * PF, 31, 0, 0))) == 1


def test_data_is_judged_against_the_mean_of_both_windows():
    # windows at 0.3 pF and 0.4 pF at conv_len 4: (276.5 + 368.6) / 2
    assert judged(line(5, 4, 0.4 * PF, 0.3 * PF, 31, 323, 1)) == []
    assert len(judged(line(5, 4, 0.4 * PF, 0.3 * PF, 31, 369 + 80, 1))) == 1


def test_unflagged_data_is_not_judged():
    assert judged(line(5, 4, 0.4 * PF, 0.3 * PF, 31, 0, 0)) == []


def test_overload_short_of_full_scale_fails_in_both_signs():
    assert len(judged(line(5, 4, 0.7 * PF, 0.8 * PF, 30, 560, 1))) == 1
    assert len(judged(line(5, 4, -0.7 * PF, -0.8 * PF, -30, -560, 1))) == 1
    assert judged(line(5, 4, -0.7 * PF, -0.8 * PF, -44, -560, 1)) == []


def test_wrapped_data_fails():
    assert len(judged(line(5, 4095, 0.8 * PF, 0.8 * PF, 49140, 536870911, 1),
                      line(6, 4095, 0.8 * PF, 0.8 * PF, 49140, -536870911, 1))) == 1


def test_second_conversion_after_overload_is_judged():
    assert judged(line(5, 4, 0.3 * PF, 0.3 * PF, 23, 276, 1)) == []
    assert len(judged(line(5, 4, 0.3 * PF, 0.3 * PF, 12, 276, 1))) == 1


def test_uncovered_kind_fails():
    runs, _ = logic.parse(bench_output(COVERING[2]))
    with pytest.raises(logic.BenchError):
        logic.judge(runs)


# -----------------------------------------------------------------------------
# Overload flag
# -----------------------------------------------------------------------------
def test_flag_missing_after_an_overload_fails():
    assert len(judged(line(5, 4, 0.3 * PF, 0.3 * PF, 23, 276, 1, ovr=0))) == 1


def test_flag_clears_two_words_after_the_overload():
    quiet = [line(number, 4, 0.3 * PF, 0.3 * PF, 23, 276, 1, ovr=int(number < 6)) for number in range(5, 12)]
    assert judged(*quiet) == []
    # the word after the loop has recovered must not be flagged
    quiet[-1] = line(11, 4, 0.3 * PF, 0.3 * PF, 23, 276, 1, ovr=1)
    assert len(judged(*quiet)) == 1


def test_pulse_states():
    def state(level, first, last, conv_len=8):
        run = [logic.Conversion(1, conv_len, 0.0, 0.0, 0, 0, False, False, logic.Pulse(level, first, last))]
        return logic.over_states(run)[0]
    assert state(0.8 * PF, 4, 10) is True
    assert state(-0.7 * PF, 2, 8) is True
    assert state(0.8 * PF, 4, 9) is None          # five samples may or may not reach the limit
    assert state(0.45 * PF, 2, 14) is False        # inside the span, from the reset
    assert state(0.55 * PF, 2, 14) is None         # beyond the span, short of railing


def test_pulse_outside_its_conversion_fails():
    with pytest.raises(logic.BenchError):
        logic.parse(bench_output(line(1, 4, 0.0, 0.0, 0, 0, 0, ovr=0, pulse=(0.8 * PF, 2, 8))))


# -----------------------------------------------------------------------------
# Garbled or missing output
# -----------------------------------------------------------------------------
def test_garbled_conversion_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse(bench_output("conversion 1 conv_len 4 imbalance x count 3"))


def test_missing_failures_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse("restart after reset\n" + COVERING[0])


def test_no_conversion_fails():
    with pytest.raises(logic.BenchError):
        logic.parse(bench_output())


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
def test_missing_parameter_file_fails(tmp_path):
    assert logic.main(["--params", str(tmp_path / "none.params"), "--folder", str(tmp_path)]) == 1


def test_bench_command(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hodec.logic", "--folder", str(tmp_path)],
                          capture_output=True, text=True, timeout=900, cwd=logic.ROOT)
    assert done.returncode == 0, done.stderr[-2000:]
    figures = dict(part.split(" = ") for part in done.stdout.splitlines() if " = " in part)
    assert figures.get("failures") == "0", done.stdout[-4000:]
    assert figures.get("unknown_outputs") == "0", done.stdout[-4000:]
