# =============================================================================
# test_cpu_table.py    processor time of a sign-off run's benches
# =============================================================================
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts/cpu_table.py"
spec = importlib.util.spec_from_file_location("cpu_table", SCRIPT)
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_runs_are_summed_by_bench_and_fault(tmp_path):
    write(tmp_path / "hodec/spec/trim/tt", "command.log", "* search\ncpu_min = 7.50\n")
    write(tmp_path / "hodec/spec/trim/ss_cold", "command.log", "cpu_min = 1.00\ncpu_min = 8.25\n")
    write(tmp_path / "hodec/spec/supply/tt", "post.log", "cpu_min = 2.5\n")
    write(tmp_path / "hodec/faults/demod/run/spec/model/tt", "command.log", "cpu_min = 6\n")
    table = cpu_table.tally(tmp_path)
    assert table[("hodec", "", "trim")] == [2, pytest.approx(15.75)]
    assert table[("hodec", "", "supply")] == [1, pytest.approx(2.5)]
    assert table[("hodec", "demod", "model")] == [1, pytest.approx(6.0)]


def test_a_run_without_its_time_fails(tmp_path):
    write(tmp_path / "hodec/spec/trim/tt", "command.log", "trim failed\n")
    with pytest.raises(ValueError, match="no cpu_min"):
        cpu_table.tally(tmp_path)
    (tmp_path / "hodec/spec/trim/tt/command.log").unlink()
    with pytest.raises(ValueError, match="no command.log"):
        cpu_table.tally(tmp_path)


def test_an_empty_tree_fails(tmp_path, capsys):
    assert cpu_table.main([str(tmp_path)]) == 1
