# =============================================================================
# test_model_runs.py   real-number model in Icarus and its parameter file
# =============================================================================
from pathlib import Path

import pytest

from hodec import model, transfer

ROOT    = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests/cases/model_typical.params"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    model.compile_model(path)
    return path


def test_model_compiles(folder):
    assert (folder / "hodec_model.vvp").stat().st_size > 0


def test_typical_parameters_are_complete():
    values = model.read_parameters(TYPICAL)
    assert set(model.PARAMETERS) <= set(values)
    assert "--params-only" in TYPICAL.read_text().splitlines()[0]


def test_count_follows_the_ideal_transfer(folder):
    # Gain code 32 is 2.064 pF against the 2 pF of the ideal transfer.
    conv_len = 20
    results = model.run(TYPICAL, [-3e-13, 3e-13], conv_len, 2, folder=folder, noise=False)
    for dc, outputs in zip((-3e-13, 3e-13), results):
        ideal = transfer.ideal_count(dc, conv_len) * 2.0 / 2.064
        assert all(abs(output.count - ideal) <= 4 for output in outputs)
        ideal_data = transfer.ideal_data(dc, conv_len) * 2.0 / 2.064
        assert all(abs(output.data - ideal_data) <= 0.02 * abs(ideal_data) for output in outputs)


def test_missing_parameter_is_fatal(folder, tmp_path):
    lines = [line for line in TYPICAL.read_text().splitlines() if not line.startswith("integrator_offset")]
    broken = tmp_path / "broken.params"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(broken)
    with pytest.raises(model.ModelError, match="integrator_offset"):
        model.run(broken, [0.0], 4, 1, folder=folder)


def test_garbled_parameter_line_is_fatal(folder, tmp_path):
    broken = tmp_path / "garbled.params"
    broken.write_text(TYPICAL.read_text().replace("vref ", "vref 0.9 junk\nvoltage ", 1))
    with pytest.raises(model.ModelError):
        model.read_parameters(broken)
    with pytest.raises(model.ModelError):
        model.run(broken, [0.0], 4, 1, folder=folder)


def test_missing_parameter_file_is_fatal(folder, tmp_path):
    with pytest.raises(model.ModelError):
        model.run(tmp_path / "none.params", [0.0], 4, 1, folder=folder)


def test_garbled_output_line_fails():
    with pytest.raises(model.ModelError):
        model.parse_outputs("model output 0 0.0 12\nmodel done 1\n", [(0.0, 1)])
    with pytest.raises(model.ModelError):
        model.parse_outputs("model output 0 0.000000e+00 12 345\n", [(0.0, 1)])
    assert model.parse_outputs("model output 0 0.000000e+00 12 345\nmodel done 1\n", [(0.0, 1)]) == \
        [[model.Output(0.0, 12, 345)]]


def test_overload_clips_and_recovers(folder):
    # 0.8 pF asks for more than the six decisions of a sample, so the
    # integrator clips; the outputs at zero after it must be back near zero.
    conv_len = 20
    results = model.run(TYPICAL, [8e-13, 0.0], conv_len, [2, 2], folder=folder, noise=False, jobs=1)
    overload, recovered = results
    assert all(output.count > transfer.ideal_count(5e-13, conv_len) for output in overload)
    assert all(abs(output.count) <= 4 for output in recovered)


def test_offset_code_cancels_the_imbalance(folder):
    step = model.read_parameters(TYPICAL)["offset_step"]
    code = round(5e-13 / step)
    residue = 5e-13 - code * step
    conv_len = 20
    cancelled, doubled = model.run(TYPICAL, [5e-13, -5e-13], conv_len, 1, codes=(0, code, 32), folder=folder,
                                   noise=False)
    assert abs(cancelled[0].count - transfer.ideal_count(residue, conv_len)) <= 4
    assert doubled[0].count < transfer.ideal_count(-5e-13, conv_len)
