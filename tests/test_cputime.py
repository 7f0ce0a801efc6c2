# =============================================================================
# test_cputime.py      processor time of a deck run
# =============================================================================
import pytest

from hodec import cputime

LOG = """No. of Data Rows : 3875
Total elapsed time (seconds) = 87.799
Total analysis time (seconds) = 12.5
Transient analysis time = 11.0
Total analysis time (seconds) = 90.0
"""


def test_the_last_cumulative_analysis_time_in_minutes():
    assert cputime.cpu_minutes(LOG) == pytest.approx(1.5)


def test_elapsed_time_is_not_taken():
    with pytest.raises(cputime.CpuTimeError):
        cputime.cpu_minutes("Total elapsed time (seconds) = 87.799\n")


@pytest.mark.parametrize("text", ["", "Total analysis time (seconds) = nan\n",
                                  "Total analysis time (seconds) = -3\n",
                                  "Total analysis time (seconds) = 1.2.3\n"])
def test_a_missing_or_garbled_time_fails(text):
    with pytest.raises(cputime.CpuTimeError):
        cputime.cpu_minutes(text)


def test_the_command_fails_without_a_log(tmp_path, capsys):
    assert cputime.main([str(tmp_path / "run.log")]) == 1
    (tmp_path / "run.log").write_text(LOG)
    assert cputime.main([str(tmp_path / "run.log")]) == 0
    assert capsys.readouterr().out == "cpu_min = 1.5\n"
