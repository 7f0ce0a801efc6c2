# =============================================================================
# test_overload.py     overload and recovery figures on known counts
# =============================================================================
import pytest

from hodec import measure, overload, transfer


def test_margin_is_the_least_count_over_full_scale():
    assert overload.overload_margin([48, 46, 47], 38.4) == pytest.approx(7.6)
    assert overload.overload_margin([46, 48, 47], 38.4) == pytest.approx(7.6)
    # a count folded back inside the span shows as a negative margin
    assert overload.overload_margin([48, 20], 38.4) == pytest.approx(-18.4)


def test_margin_needs_counts():
    with pytest.raises(measure.MeasureError):
        overload.overload_margin([], 38.4)


def test_wrong_sign_counts_each_folded_count():
    assert overload.wrong_sign([48, -48, 47, 0], 1) == 2
    assert overload.wrong_sign([48, -48, 47, 0], -1) == 3


def test_recovery_counts_conversions_until_within_tolerance():
    assert overload.recovery([30, 6, 2, -1], 0, 4) == 2
    assert overload.recovery([2, -1, 3, 0], 0, 4) == 0
    # back outside later: recovery runs to that conversion
    assert overload.recovery([30, 1, 9, 0], 0, 4) == 3


def test_recovery_never_reads_as_recovered_when_the_run_ends_outside():
    assert overload.recovery([30, 20, 10, 5], 0, 4) == 5
    with pytest.raises(measure.MeasureError):
        overload.recovery([], 0, 4)


def test_bridge_step_sits_inside_the_preamplifier_reset():
    end = overload.boundary(4, 4)
    # 8 settle and 16 counted chop periods of 10 us, from slot 0 at 1.5625 us
    assert end == pytest.approx(1.5625e-6 + 240e-6)
    lines = overload.bridge_step(4, 4)
    source = next(line for line in lines if line.startswith("vover"))
    values = [float(word) for word in source.split("(")[1].rstrip(")").split()]
    assert values[1] == pytest.approx(0.4) and values[-1] == 0
    reset_start, reset_end = end + transfer.CLOCK_PERIOD / 2, end + 2 * transfer.CLOCK_PERIOD
    assert reset_start < values[2] < values[4] < reset_end


def test_data_error_is_a_share_of_the_data_span():
    # the data span of four chop periods is 6 x 16 x 9.615 = 923 per pF
    span = transfer.ideal_data(0.5e-12, 4) - transfer.ideal_data(-0.5e-12, 4)
    assert span == pytest.approx(923.1, abs=0.1)
    assert overload.data_error_pct([9, -30, 4], 0, 4) == pytest.approx(100 * 30 / span)
    assert overload.data_error_pct([-4, 30, -9], 0, 4) == pytest.approx(100 * 30 / span)
    with pytest.raises(measure.MeasureError):
        overload.data_error_pct([], 0, 4)


def test_flag_covers_the_overloaded_words_and_the_two_after():
    assert overload.flagged_words(7, 3) == [True] * 6 + [False]
    assert overload.flagged_words(5, 1) == [True, True, True, True, False]


def test_flag_mismatches_count_both_ways():
    expected = overload.flagged_words(7, 3)
    assert overload.flag_mismatches(expected, expected) == 0
    # the last transitional word left unflagged, and a clean word flagged
    assert overload.flag_mismatches([True] * 5 + [False] * 2, expected) == 1
    assert overload.flag_mismatches([True] * 7, expected) == 1
    assert overload.flag_mismatches([False] * 7, expected) == 6
    with pytest.raises(measure.MeasureError, match="flags"):
        overload.flag_mismatches([True] * 6, expected)
