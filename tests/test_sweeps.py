# =============================================================================
# test_sweeps.py       model sweep figures on known data words
# =============================================================================
import numpy as np
import pytest

from hodec import sweeps

# 1 pF of dC is 6 x 1000^2 x 2 Cs N / (Cg Cr) data steps at conv_len = 1000
PER_PF = 6e6 * 2 * 10 / (2.0 * 1.04)


def test_data_per_farad_follows_the_ideal_transfer():
    assert sweeps.data_per_farad(1000) * 1e-12 == pytest.approx(PER_PF, rel=1e-4)
    assert sweeps.data_per_farad(500) * 4 == pytest.approx(sweeps.data_per_farad(1000))


def test_offset_is_the_mean_word_over_the_span():
    assert sweeps.offset_pct([0.003 * PER_PF, 0.005 * PER_PF], 1000) == pytest.approx(0.4, rel=1e-3)
    assert sweeps.offset_pct([-0.004 * PER_PF], 1000) == pytest.approx(-0.4, rel=1e-3)
    with pytest.raises(sweeps.SweepError):
        sweeps.offset_pct([], 1000)


def test_gain_error_keeps_its_sign_and_order():
    low, high = [-0.505 * PER_PF], [0.505 * PER_PF]
    assert sweeps.gain_error_pct(low, high, 1000) == pytest.approx(1.0, rel=1e-3)
    assert sweeps.gain_error_pct([-0.49 * PER_PF], [0.49 * PER_PF], 1000) == pytest.approx(-2.0, rel=1e-3)
    # the ends swapped give a step of the wrong sign, far from zero error
    assert sweeps.gain_error_pct(high, low, 1000) == pytest.approx(-201.0, rel=1e-3)
    with pytest.raises(sweeps.SweepError):
        sweeps.gain_error_pct([], high, 1000)


def test_inl_curve_of_a_bowed_line():
    inputs = np.linspace(-0.5e-12, 0.5e-12, 41)
    # a parabola of 0.04% of the span at its peak, which the best line splits
    bow = 0.0004 * PER_PF * (1 - (2 * inputs / 1e-12) ** 2)
    words = PER_PF * 1e12 * inputs + bow
    deviation = sweeps.inl_curve(list(zip(inputs, words)))
    assert deviation[20] == pytest.approx(0.0140, abs=0.0005)
    assert deviation[0] == deviation[-1] == pytest.approx(-0.0260, abs=0.0005)
    assert float(np.max(np.abs(deviation))) == pytest.approx(sweeps.measure.inl_pct(list(zip(inputs, words))))
    with pytest.raises(sweeps.SweepError):
        sweeps.inl_curve(list(zip(inputs, -words)))
    with pytest.raises(sweeps.measure.MeasureError):
        sweeps.inl_curve([(0.0, 1.0)])


def test_noise_is_the_spread_in_attofarads():
    # words of +-x alternate around a mean of 1000, x being 61 aF
    step = 61e-18 * sweeps.data_per_farad(1000)
    noise = sweeps.noise_af([1000 + step, 1000 - step] * 4, 1000)
    assert noise[0] == pytest.approx(61.0, rel=1e-6)
    assert noise[1] == pytest.approx(-61.0, rel=1e-6)
    # half the length has a quarter of the data per farad
    assert sweeps.noise_af([step, -step], 500)[0] == pytest.approx(4 * 61.0, rel=1e-6)
    with pytest.raises(sweeps.SweepError):
        sweeps.noise_af([5.0], 1000)


# -----------------------------------------------------------------------------
# Noise budget
# -----------------------------------------------------------------------------
MODEL_NOISE_ENTRIES = {"preamp_noise", "preamp_reset_noise", "demod_noise", "dac_up_noise_density",
                       "dac_down_noise_density", "dac_up_flicker", "dac_down_flicker", "dac_loop_noise_density",
                       "dac_loop_flicker", "integrator_noise", "integrator_flicker"}


def test_budget_blocks_hold_every_noise_entry_once():
    entries = [entry for block in sweeps.BUDGET_BLOCKS.values() for entry in block]
    assert len(entries) == len(set(entries))
    assert set(entries) == MODEL_NOISE_ENTRIES
    assert set(entries) <= set(sweeps.model.PARAMETERS)


def test_budget_case_zeroes_only_its_block(tmp_path, monkeypatch):
    seen = {}

    def run(path, imbalances, conv_len, outputs, codes, seed, folder, jobs):
        seen.update(values=sweeps.model.read_parameters(path), imbalances=imbalances, outputs=outputs, seed=seed)
        return [[] for _ in imbalances]

    monkeypatch.setattr(sweeps.model, "run", run)
    typical = sweeps.model.read_parameters(sweeps.BUDGET_PARAMS)
    sweeps.budget_case(sweeps.BUDGET_PARAMS, tmp_path, "no slope sources", sweeps.BUDGET_BLOCKS["slope sources"])
    for name, value in seen["values"].items():
        expected = 0.0 if name in sweeps.BUDGET_BLOCKS["slope sources"] else typical[name]
        assert value == pytest.approx(expected, rel=1e-6, abs=0.0)
    assert list(seen["imbalances"]) == list(sweeps.model.STEP_POINTS)
    assert seen["outputs"] == sweeps.BUDGET_OUTPUTS == 64
    assert seen["seed"] == sweeps.BUDGET_SEED


# -----------------------------------------------------------------------------
# Zero sweep
# -----------------------------------------------------------------------------
def test_decisions_per_farad_from_counts():
    # 9.6 decisions a sample per pF: 400 fF gives 3.84 a sample, 7680 in 1000 chop periods
    rate = sweeps.decisions_per_farad([-7680, -7680], [7680, 7680], -400e-15, 400e-15, 1000)
    assert rate == pytest.approx(9.6e12)


def test_zero_inputs_at_simple_fractions():
    named = dict(sweeps.zero_inputs(9.6e12))
    assert list(named) == ["zero", "zero + 0.05 fF", "x = 1/2", "x = 1/3", "x = 1/4"]
    assert named["zero"] == 0.0
    assert named["x = 1/2"] == pytest.approx(52.083e-15, rel=1e-4)
    assert named["x = 1/4"] == pytest.approx(26.042e-15, rel=1e-4)
