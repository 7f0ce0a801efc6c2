# =============================================================================
# test_merge.py        folding the parallel fingers of an extraction
# =============================================================================
import pytest

from hodec import merge

CELL = """* ota, extracted by Magic
.subckt ota VDD VSS INP OUT
X0 OUT g mid VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X1 g top sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3
X2 mid g OUT VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X3 OUT g mid VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.725 ps=5.29 w=5 l=1
X4 OUT g mid VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=4 l=1
X5 OUT INP VSS VSS sky130_fd_pr__nfet_01v8
+ ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2
C0 OUT VSS 1.5f
.ends ota
"""


def lines(text):
    return [line for line in text.splitlines() if line.strip()]


def values(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_parallel_fingers_become_one_instance_with_their_junctions_summed():
    merged, fingers, instances = merge.merge(CELL)
    assert (fingers, instances) == (5, 3)
    first = next(line for line in lines(merged) if line.startswith("X0 "))
    got = values(first)
    assert first.split()[1:5] == ["OUT", "g", "mid", "VDD"]
    assert (got["m"], got["mult"], got["w"], got["l"]) == ("3", "3", "5", "1")
    # drain-side areas of the three fingers, X2 taken the other way round
    assert 3 * float(got["ad"]) == pytest.approx(0.725 + 0.725 + 0.29)
    assert 3 * float(got["as"]) == pytest.approx(1.45 + 1.45 + 0.725)
    assert 3 * float(got["pd"]) == pytest.approx(5.29 + 5.29 + 2.29)
    assert 3 * float(got["ps"]) == pytest.approx(10.58 + 10.58 + 5.29)


def test_other_sizes_and_lines_are_kept_in_order():
    merged, _, _ = merge.merge(CELL)
    names = [line.split()[0] for line in lines(merged)]
    assert names == ["*", ".subckt", "X0", "X1", "X4", "X5", "C0", ".ends"]
    single = next(line for line in lines(merged) if line.startswith("X5 "))
    assert "m=" not in single and values(single)["w"] == "2"
    assert "X1 g top sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3" in merged


@pytest.mark.parametrize("line", [
    "X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 w=2 l=2",
    "X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2 m=2",
    "X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l",
])
def test_a_garbled_or_multiplied_transistor_fails(line):
    with pytest.raises(merge.MergeError):
        merge.merge(CELL.replace(".ends ota", f"{line}\n.ends ota"))


def test_a_file_without_a_cell_fails(tmp_path):
    source = tmp_path / "none.spice"
    source.write_text("* nothing here\n")
    assert merge.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert merge.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
