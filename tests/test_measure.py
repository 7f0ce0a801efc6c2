# =============================================================================
# test_measure.py      conversion and step figures on known signals
# =============================================================================
import numpy as np
import pytest

from hodec import measure, transfer

LOG = """\
ngspice noise before
hodec conversion 1 polarity +1 count 31 at 125000 ns
other line
hodec conversion 2 polarity -1 count 30 at 165000 ns
"""


def test_counts_are_read_in_order():
    counts = measure.conversion_counts(LOG)
    assert counts == [(1, 1, 31, 125000), (2, -1, 30, 165000)]
    assert measure.count_of(counts, 2) == 30


def test_missing_conversion_fails():
    with pytest.raises(measure.MeasureError, match="ended after 2"):
        measure.count_of(measure.conversion_counts(LOG), 3)
    with pytest.raises(measure.MeasureError, match="ended after 0"):
        measure.count_of(measure.conversion_counts("no lines at all\n"), 1)


def test_garbled_line_fails():
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.conversion_counts("hodec conversion 1 polarity +1 count x31 at 5 ns\n")


def test_data_words_are_read_beside_the_counts():
    text = ("hodec conversion 1 polarity +1 count 31 data 1102 drdy 0 at 125000 ns\n"
            "hodec conversion 2 polarity -1 count -30 data -2210 drdy 1 at 165000 ns\n")
    assert measure.conversion_data(text) == [1102, -2210]
    assert [entry[2] for entry in measure.conversion_counts(text)] == [31, -30]
    with pytest.raises(measure.MeasureError, match="data word"):
        measure.conversion_data(LOG)


def test_overload_flags_are_read_beside_the_data():
    text = ("hodec conversion 1 polarity +1 count 48 data 288 drdy 0 ovr 1 at 125000 ns\n"
            "hodec conversion 2 polarity -1 count 0 data -8 drdy 1 ovr 0 at 165000 ns\n")
    assert measure.conversion_flags(text) == [True, False]
    assert measure.conversion_data(text) == [288, -8]
    assert [entry[3] for entry in measure.conversion_counts(text)] == [125000, 165000]
    with pytest.raises(measure.MeasureError, match="overload flag"):
        measure.conversion_flags("hodec conversion 1 polarity +1 count 48 data 288 drdy 0 at 5 ns\n")
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.conversion_counts("hodec conversion 1 polarity +1 count 48 data 288 drdy 0 ovr 2 at 5 ns\n")


def test_longest_runs_are_read_beside_the_flags():
    text = ("hodec conversion 1 polarity +1 count 40 data 228 drdy 0 ovr 0 run 17 at 121876 ns\n"
            "hodec conversion 2 polarity -1 count 42 data 461 drdy 0 ovr 1 run 28 at 161876 ns\n")
    assert measure.conversion_runs(text) == [17, 28]
    assert measure.conversion_flags(text) == [False, True]
    assert [entry[3] for entry in measure.conversion_counts(text)] == [121876, 161876]
    with pytest.raises(measure.MeasureError, match="run"):
        measure.conversion_runs("hodec conversion 1 polarity +1 count 48 data 288 drdy 0 ovr 1 at 5 ns\n")
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.conversion_counts("hodec conversion 1 polarity +1 count 40 data 228 drdy 0 ovr 0 run x at 5 ns\n")


def test_out_of_sequence_fails():
    with pytest.raises(measure.MeasureError, match="sequence"):
        measure.conversion_counts("hodec conversion 2 polarity +1 count 3 at 5 ns\n")


def test_count_error_against_ideal_transfer():
    # 400 fF over four chop periods: 8 samples of 9.615 = 30.77
    ideal = transfer.ideal_count(400e-15, 4)
    assert ideal == pytest.approx(30.77, abs=0.01)
    counts = {-400e-15: -31, 0.0: 1, 400e-15: 27}
    assert measure.count_error(counts, 4) == pytest.approx(ideal - 27)
    # the same errors the other way round
    counts = {-400e-15: -27, 0.0: 1, 400e-15: 31}
    assert measure.count_error(counts, 4) == pytest.approx(ideal - 27)
    # a count of the wrong sign is an error of twice the ideal
    assert measure.count_error({400e-15: -31}, 4) == pytest.approx(ideal + 31)


def test_order_margin_picks_the_least_step_in_both_orders():
    assert measure.order_margin({-400e-15: -31, 0.0: 0, 400e-15: 5}) == 5
    assert measure.order_margin({-400e-15: -5, 0.0: 0, 400e-15: 31}) == 5
    assert measure.order_margin({0.0: 0, 400e-15: 31, -400e-15: -31}) == 31


def test_order_margin_is_negative_when_swapped():
    assert measure.order_margin({-400e-15: 31, 0.0: 0, 400e-15: -31}) == -31


def test_order_margin_needs_two():
    with pytest.raises(measure.MeasureError):
        measure.order_margin({0.0: 1})


def test_step_of_a_ramp():
    times = np.linspace(0, 10e-6, 101)
    values = 0.9 - 0.05e6 * times
    assert measure.step(times, values, 1e-6, 3e-6) == pytest.approx(-0.1)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.step(times, values, 1e-6, 11e-6)
    with pytest.raises(measure.MeasureError, match="after"):
        measure.step(times, values, 3e-6, 1e-6)
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.step([], [], 0, 1)


def test_dac_step_is_the_mean_and_checks_signs():
    assert measure.dac_step(-0.060, 0.064) == pytest.approx(0.062)
    with pytest.raises(measure.MeasureError, match="wrong signs"):
        measure.dac_step(0.060, -0.064)


def test_chop_step_in_dac_steps_and_inverting():
    # two dumps that each drop VINT by 3 DAC steps carry +6 steps of charge
    assert measure.chop_step([-0.186, -0.186], 0.062) == pytest.approx(6.0)
    with pytest.raises(measure.MeasureError):
        measure.chop_step([-0.186], 0.062)
    with pytest.raises(measure.MeasureError):
        measure.chop_step([-0.1, -0.1], float("nan"))


def test_demodulated_step_cancels_a_late_offset():
    # an offset after the demodulator of 0.5 steps adds in both polarities
    assert measure.demodulated_step(3.0 + 0.5, -3.0 + 0.5) == pytest.approx(3.0)


def test_offset_and_gain_figures():
    assert measure.offset_pct(transfer.SPAN_STEPS / 100) == pytest.approx(1.0)
    assert measure.offset_pct(-transfer.SPAN_STEPS / 50) == pytest.approx(-2.0)
    exact = transfer.SPAN_STEPS / 2
    assert measure.gain_error_pct(-exact, exact) == pytest.approx(0.0)
    assert measure.gain_error_pct(-exact, exact * 1.02) == pytest.approx(1.0)
    assert measure.gain_error_pct(exact, -exact) == pytest.approx(-200.0)


def test_cpu_minutes_grow_with_work():
    from hodec.ngspice import cpu_minutes
    before = cpu_minutes()
    total = sum(index * index for index in range(2_000_000))
    assert total > 0 and cpu_minutes() > before
