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


def test_inl_of_a_bowed_line():
    inputs = np.linspace(-0.5e-12, 0.5e-12, 41)
    # a parabola whose peak departs 0.04% of the span from the best line
    bow = 0.0004 * PER_PF * (1 - (2 * inputs / 1e-12) ** 2)
    words = PER_PF * 1e12 * inputs + bow
    deviation = sweeps.inl_pct(inputs, words)
    assert float(np.max(np.abs(deviation))) == pytest.approx(0.0267, abs=0.001)
    assert np.argmax(deviation) == 20
    # a falling transfer or too few points must fail
    with pytest.raises(sweeps.SweepError):
        sweeps.inl_pct(inputs, -words)
    with pytest.raises(sweeps.SweepError):
        sweeps.inl_pct(inputs[:2], words[:2])
    with pytest.raises(sweeps.SweepError):
        sweeps.inl_pct(inputs, np.where(inputs > 0, np.nan, words))


def test_resolution_of_known_noise():
    # words of +-x alternate, so the rms is x; 61 aF is 14 bits
    step = 61.04e-18 * sweeps.data_per_farad(1000)
    bits, rms = sweeps.resolution_bits([step, -step] * 16, 1000)
    assert rms == pytest.approx(61.04e-18, rel=1e-3)
    assert bits == pytest.approx(14.0, abs=0.01)
    bits, _ = sweeps.resolution_bits([2 * step, -2 * step] * 16, 1000)
    assert bits == pytest.approx(13.0, abs=0.01)
    with pytest.raises(sweeps.SweepError):
        sweeps.resolution_bits([5.0] * 8, 1000)
    with pytest.raises(sweeps.SweepError):
        sweeps.resolution_bits([5.0], 1000)

