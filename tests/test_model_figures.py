# =============================================================================
# test_model_figures.py  resolution, INL and step error of the model bench
# =============================================================================
import math

import numpy as np
import pytest

from hodec import measure, transfer

SLOPE = 5.5e16            # data per farad, about 6 L^2 x at L = 1000
SPAN  = transfer.SPAN


def inl_points(bump, at=0.0):
    dc = np.linspace(-SPAN / 2, SPAN / 2, 21)
    return [(value, SLOPE * value + 1234 + (bump if value == at else 0.0)) for value in dc]


# -----------------------------------------------------------------------------
# INL
# -----------------------------------------------------------------------------
def test_inl_of_a_straight_line_is_zero():
    assert measure.inl_pct(inl_points(0.0)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bump", [27.5, -27.5])
def test_inl_of_one_bump(bump):
    # A bump at the middle input lifts the fitted line by bump / 21.
    expected = 100 * abs(bump) * 20 / 21 / SLOPE / SPAN
    assert expected == pytest.approx(0.0476, abs=1e-4)
    assert measure.inl_pct(inl_points(bump)) == pytest.approx(expected, rel=1e-6)


def test_inl_needs_21_inputs_across_the_span():
    with pytest.raises(measure.MeasureError):
        measure.inl_pct(inl_points(0.0)[:20])
    narrow = [(dc / 4, data) for dc, data in inl_points(0.0)]
    with pytest.raises(measure.MeasureError):
        measure.inl_pct(narrow)


def test_inl_refuses_a_garbled_point():
    points = inl_points(0.0)
    points[3] = (points[3][0], float("nan"))
    with pytest.raises(measure.MeasureError):
        measure.inl_pct(points)


# -----------------------------------------------------------------------------
# Resolution
# -----------------------------------------------------------------------------
def alternating(amplitude, count=32):
    return [1000 + (amplitude if index % 2 else -amplitude) for index in range(count)]


def test_resolution_of_a_known_noise():
    # rms of 16 aF of dC is 2^-16 of the span, less the ddof = 1 correction
    amplitude = SLOPE * SPAN / 2 ** 16
    outputs = {-4e-13: alternating(amplitude), 0.0: alternating(amplitude), 4e-13: alternating(amplitude)}
    expected = 16 - math.log2(math.sqrt(32 / 31))
    assert measure.resolution_bits(outputs, SLOPE) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("order", [(1, 2, 4), (4, 2, 1)])
def test_resolution_takes_the_noisiest_input(order):
    amplitude = SLOPE * SPAN / 2 ** 16
    outputs = {dc: alternating(amplitude * scale) for dc, scale in zip((-4e-13, 0.0, 4e-13), order)}
    expected = 14 - math.log2(math.sqrt(32 / 31))
    assert measure.resolution_bits(outputs, -SLOPE) == pytest.approx(expected, abs=1e-9)


def test_resolution_needs_32_outputs_at_three_inputs():
    amplitude = SLOPE * SPAN / 2 ** 16
    with pytest.raises(measure.MeasureError):
        measure.resolution_bits({0.0: alternating(amplitude), 1e-13: alternating(amplitude)}, SLOPE)
    with pytest.raises(measure.MeasureError):
        measure.resolution_bits({dc: alternating(amplitude, 31) for dc in (-1e-13, 0.0, 1e-13)}, SLOPE)
    garbled = {dc: alternating(amplitude) for dc in (-1e-13, 0.0, 1e-13)}
    garbled[0.0][5] = float("inf")
    with pytest.raises(measure.MeasureError):
        measure.resolution_bits(garbled, SLOPE)
    with pytest.raises(measure.MeasureError):
        measure.resolution_bits({dc: alternating(amplitude) for dc in (-1e-13, 0.0, 1e-13)}, 0.0)


# -----------------------------------------------------------------------------
# One conversion's weighted sum
# -----------------------------------------------------------------------------
def polarities(offset, noise, count=32):
    """Sums of alternating polarity: +offset, -offset, with +-noise in pairs inside each polarity."""
    return [2000 + (offset if index % 2 == 0 else -offset) + (noise if index % 4 < 2 else -noise)
            for index in range(count)]


def test_conversion_spread_takes_out_the_polarity_step():
    spread, step = measure.conversion_spread(polarities(300.0, 40.0))
    # each polarity holds 16 sums of +-40, so the pooled spread is 40 sqrt(32 / 30)
    assert spread == pytest.approx(40 * math.sqrt(32 / 30), rel=1e-9)
    assert step == pytest.approx(300.0, rel=1e-9)
    spread, step = measure.conversion_spread(polarities(-300.0, 40.0))
    assert step == pytest.approx(300.0, rel=1e-9)


def test_conversion_spread_refuses_short_or_garbled_runs():
    with pytest.raises(measure.MeasureError):
        measure.conversion_spread([1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.conversion_spread([1.0, 2.0, float("nan"), 4.0])


def test_conversion_bits_are_on_twice_the_data_scale():
    # a spread of 2^-14 of the span on the sums' scale of 2 SLOPE
    noise = 2 * SLOPE * SPAN / 2 ** 14 / math.sqrt(32 / 30)
    assert measure.conversion_bits(polarities(500.0, noise), SLOPE) == pytest.approx(14, abs=1e-9)
    assert measure.conversion_bits(polarities(500.0, noise), -SLOPE) == pytest.approx(14, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.conversion_bits(polarities(0.0, noise, 31), SLOPE)
    with pytest.raises(measure.MeasureError):
        measure.conversion_bits(polarities(0.0, noise), 0.0)


def test_input_bits_is_one_input_of_the_resolution():
    amplitude = SLOPE * SPAN / 2 ** 16
    assert measure.input_bits(alternating(amplitude), SLOPE) == pytest.approx(16 - math.log2(math.sqrt(32 / 31)))
    with pytest.raises(measure.MeasureError):
        measure.input_bits(alternating(amplitude, 31), SLOPE)


# -----------------------------------------------------------------------------
# Step error
# -----------------------------------------------------------------------------
TRANSISTORS = {-4e-13: -7.70, 0.0: 0.02, 4e-13: 7.74}


def test_step_error_of_a_known_difference():
    model = {-4e-13: -7.70, 0.0: 0.02, 4e-13: 7.74 - transfer.SPAN_STEPS / 100}
    assert measure.step_error_pct(model, TRANSISTORS) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("first, last", [(0.2, -0.4), (-0.4, 0.2)])
def test_step_error_takes_the_worst_imbalance(first, last):
    steps = transfer.SPAN_STEPS / 100
    model = {-4e-13: -7.70 + first * steps, 0.0: 0.02, 4e-13: 7.74 + last * steps}
    assert measure.step_error_pct(model, TRANSISTORS) == pytest.approx(0.4, rel=1e-9)


def test_step_error_needs_the_same_three_imbalances():
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct({0.0: 0.0, 4e-13: 7.7}, {0.0: 0.0, 4e-13: 7.7})
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct({-4e-13: -7.7, 0.0: 0.0, 5e-13: 9.6}, TRANSISTORS)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct({-4e-13: -7.7, 0.0: float("nan"), 4e-13: 7.7}, TRANSISTORS)
