# =============================================================================
# test_model_runs.py   real-number model in Icarus and its parameter file
# =============================================================================
import math
from pathlib import Path

import numpy as np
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
    with pytest.raises(model.ModelError):
        model.parse_outputs("model output 0 0.000000e+00 12 345\nmodel done 1\n", [(0.0, 1)])
    with pytest.raises(model.ModelError):
        model.parse_outputs("model output 0 0.000000e+00 12 345 690 2\nmodel done 1\n", [(0.0, 1)])
    assert model.parse_outputs("model output 0 0.000000e+00 12 345 690 0\nmodel done 1\n", [(0.0, 1)]) == \
        [[model.Output(0.0, 12, 345, 690, False)]]
    assert model.parse_outputs("model output 0 0.000000e+00 48 551 1102 1\nmodel done 1\n", [(0.0, 1)]) == \
        [[model.Output(0.0, 48, 551, 1102, True)]]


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


# -----------------------------------------------------------------------------
# Slope-source noise
# -----------------------------------------------------------------------------
NOISE_ENTRIES = ("preamp_noise", "preamp_reset_noise", "demod_noise", "dac_up_noise_density",
                 "dac_down_noise_density", "dac_up_flicker", "dac_down_flicker", "dac_loop_noise_density",
                 "dac_loop_flicker", "integrator_noise", "integrator_flicker")


def quiet_parameters(tmp_path, **entries):
    values = model.read_parameters(TYPICAL)
    values.update({name: 0.0 for name in NOISE_ENTRIES})
    values.update(entries)
    return model.write_parameters(tmp_path / "quiet.params", values)


def weight_squares(conv_len):
    decisions = 2 * transfer.DECISIONS * conv_len
    return sum(min(index, decisions - index) ** 2 for index in range(decisions + 1))


@pytest.mark.parametrize("entry", ["dac_up_noise_density", "dac_down_noise_density"])
def test_white_noise_of_one_source_spreads_the_data_word(folder, tmp_path, entry):
    # A white charge error of 0.2 decision a pulse on one source, which
    # carries half the decisions of the two conversions of a data word: each
    # pulse draws anew, also inside a run of equal decisions.
    conv_len, error = 20, 0.2
    charge = model.read_parameters(TYPICAL)["dac_up_current"] * transfer.CLOCK_PERIOD
    density = 2 * (error * charge) ** 2 / transfer.CLOCK_PERIOD
    params = quiet_parameters(tmp_path, **{entry: density})
    results = model.run(params, [-2.5e-13, 2.5e-13], conv_len, 96, folder=folder, jobs=2)
    variance = np.mean([np.var([output.data for output in outputs], ddof=1) for outputs in results])
    expected = weight_squares(conv_len) * error ** 2 / 4
    assert 0.8 < math.sqrt(variance / expected) < 1.25


@pytest.mark.parametrize("entry", ["dac_up_flicker", "dac_down_flicker", "dac_loop_flicker"])
def test_flicker_of_each_source_reaches_the_data_word(folder, tmp_path, entry):
    conv_len = 100
    inputs = [-2.5e-13, 2.5e-13]
    quiet = model.run(quiet_parameters(tmp_path), inputs, conv_len, 24, folder=folder, jobs=2)
    noisy = model.run(quiet_parameters(tmp_path, **{entry: 1e-19}), inputs, conv_len, 24, folder=folder, jobs=2)
    for still, moved in zip(quiet, noisy):
        assert np.std([output.data for output in moved]) > 5 * max(1.0, np.std([output.data for output in still]))


def test_loop_noise_is_a_gain_noise_nil_at_zero_input(folder, tmp_path):
    # The loop's share moves both currents together, so it scales the count:
    # large at the span's end, nothing at zero input beyond the idle pattern.
    conv_len = 100
    inputs = [0.0, 4.5e-13]
    quiet = model.run(quiet_parameters(tmp_path), inputs, conv_len, 24, folder=folder, jobs=2)
    noisy = model.run(quiet_parameters(tmp_path, dac_loop_flicker=1e-19), inputs, conv_len, 24, folder=folder, jobs=2)
    spread = [np.std([output.data for output in got]) for got in noisy]
    still = [np.std([output.data for output in got]) for got in quiet]
    assert spread[1] > 5 * max(1.0, still[1])
    assert spread[0] < 0.2 * spread[1]


def test_former_single_slope_noise_entry_is_refused(folder, tmp_path):
    text = TYPICAL.read_text().replace("dac_up_noise_density  ", "dac_noise_density     ", 1)
    broken = tmp_path / "single.params"
    broken.write_text(text)
    with pytest.raises(model.ModelError):
        model.run(broken, [0.0], 4, 1, folder=folder)


def test_longest_run_is_printed_for_each_input(folder):
    longest = []
    model.run(TYPICAL, [0.0, 4.8e-13, 8e-13], 20, 2, folder=folder, noise=False, jobs=2, longest=longest)
    assert len(longest) == 3
    assert longest[0] < longest[1] < 24 and longest[2] == 24


def test_garbled_longest_run_line_fails():
    with pytest.raises(model.ModelError):
        model.parse_longest("model longest_run 0\n", [(0.0, 1)])
    with pytest.raises(model.ModelError):
        model.parse_longest("model longest_run 1 12\n", [(0.0, 1)])
    assert model.parse_longest("model longest_run 0 12\n", [(0.0, 1)]) == [12]
