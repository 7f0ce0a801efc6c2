# =============================================================================
# test_conversion.py   bridge change time and judged conversions of one run
# =============================================================================
import pytest

from hodec import conversion, measure, overload, transfer

T        = transfer.CLOCK_PERIOD
MAX_STEP = 50e-9


def inside(when, pulse):
    """The change and the time point that the stop lands on, both inside the pulse."""
    return pulse[0] < when and when + MAX_STEP < pulse[1]


def stamp(number, conv_len=conversion.CONV_LEN):
    """End of a conversion as printed by the logic, in whole ns."""
    return round((overload.boundary(number, conv_len) + T / 2) * 1e9)


SEQUENCE = conversion.sequence_lengths(conversion.CONV_LEN)


def sequence_stamp(number):
    """End of a conversion of the bench's sequence (4, 1, 4, 1, 4 chop periods), in whole ns."""
    chops = transfer.SETTLE_CHOPS + sum(SEQUENCE[:number])
    return round((overload.FIRST_SLOT + chops * transfer.CHOP_PERIOD * T + T / 2) * 1e9)


def log(polarities, stamps, counts):
    return "".join(f"hodec conversion {number} polarity {polarity:+d} count {count} data 0 drdy 0 at {when} ns\n"
                   for number, (polarity, when, count) in enumerate(zip(polarities, stamps, counts), start=1))


# -----------------------------------------------------------------------------
# Clock arithmetic
# -----------------------------------------------------------------------------
def test_first_slot_is_one_clock_before_the_first_edge_after_reset():
    # rst_n is released at 3.2 clocks, and the first rising edge is at 3.5
    assert conversion.first_slot() == pytest.approx(2.5 * T)
    assert conversion.first_slot() == pytest.approx(overload.FIRST_SLOT)


def test_reset_pulse_of_the_first_settle_half_period():
    # A run at tt showed PRST crossing mid-supply at 11.003 and 12.503 clocks.
    start, end = conversion.reset_pulse(1)
    assert start == pytest.approx(11.0 * T)
    assert end == pytest.approx(12.5 * T)


def test_change_time_known_answer():
    # Conversion 2 of 4 chop periods ends at half period 31, whose PRST runs
    # from 251 to 252.5 clocks.
    assert conversion.last_half(2, 4) == 31
    pulse = conversion.reset_pulse(31)
    assert pulse == pytest.approx((251.0 * T, 252.5 * T))
    assert conversion.change_time(2, 4) == pytest.approx(251.3 * T)
    assert conversion.change_time(2, 4) == pytest.approx(157.0625e-6)
    assert inside(conversion.change_time(2, 4), pulse)


def test_wrong_conversion_or_time_misses_the_pulse():
    pulse = conversion.reset_pulse(conversion.last_half(2, 4))
    assert not inside(conversion.change_time(1, 4), pulse)
    assert not inside(conversion.change_time(3, 4), pulse)
    assert not inside(conversion.change_time(2, 5), pulse)
    # just before the reset closes, and too late for the stop to land inside
    assert not inside(pulse[0] - 0.1 * T, pulse)
    assert not inside(pulse[1] - 0.05 * T, pulse)
    # the excitation step of the same half period
    assert not inside(conversion.half_start(31) + 2.5 * T, pulse)


def test_change_opens_the_last_half_period_of_its_conversion():
    for conv_len in (1, 4, 10):
        for number in (1, 2, 4):
            end = overload.boundary(number, conv_len)
            assert conversion.half_start(conversion.last_half(number, conv_len)) == pytest.approx(end - 8 * T)
            when = conversion.change_time(number, conv_len)
            assert end - 8 * T < when < end - 6 * T


def test_settle_has_no_conversion_to_change_in():
    with pytest.raises(ValueError):
        conversion.change_time(0, 4)
    with pytest.raises(ValueError):
        conversion.reset_pulse(0)


# -----------------------------------------------------------------------------
# One run through the imbalances
# -----------------------------------------------------------------------------
def test_changeovers_are_one_chop_period():
    assert SEQUENCE == [4, 1, 4, 1, 4]
    assert conversion.sequence_lengths(10) == [10, 1, 10, 1, 10]
    # settle 8, then 14 chop periods, 2 us before and after
    assert conversion.stop_time(SEQUENCE, 5) == pytest.approx(2e-6 + 22 * 16 * T + 2e-6)
    assert conversion.last_half(3, SEQUENCE) == 2 * (8 + 9) - 1
    with pytest.raises(ValueError):
        conversion.last_half(6, SEQUENCE)


def test_control_shortens_each_changeover_and_changes_the_bridge_in_it():
    lines = conversion.sequence_control(conversion.IMBALANCES, 4, 1.8)
    stops = [float(line.split(">")[1]) for line in lines if line.startswith("stop when time >")]
    assert stops == pytest.approx([conversion.change_time(number, SEQUENCE) for number in (1, 2, 3, 4)])
    assert lines[-1] == "resume"
    assert "alter csense_p 2.2e-12" in lines and "alter cref_n 1.8e-12" in lines
    assert lines.index("alter csense_p 2e-12") < lines.index("alter csense_p 2.2e-12")
    # conv_len 1 (bit 0 alone) in each judged conversion, 4 (bit 2 alone) back in each changeover
    first, second = lines.index("alter vlen0 dc=1.8"), lines.index("alter vlen2 dc=1.8")
    assert first < lines.index("alter csense_p 2e-12") < second
    assert lines.count("alter vlen0 dc=1.8") == 2 and lines.count("alter vlen2 dc=1.8") == 2
    assert lines.count("alter vlen11 dc=0") == 4
    # each length change comes after its stop and before the run resumes
    for index, line in enumerate(lines):
        if line == "alter vlen0 dc=1.8":
            assert lines[index - 2] in ("run", "resume") and lines[index - 1] == "delete all"


def test_each_stop_lands_in_the_reset_of_a_last_half_period():
    for number in (1, 2, 3, 4):
        pulse = conversion.reset_pulse(conversion.last_half(number, SEQUENCE))
        assert inside(conversion.change_time(number, SEQUENCE), pulse)
        end = overload.FIRST_SLOT + (transfer.SETTLE_CHOPS + sum(SEQUENCE[:number])) * transfer.CHOP_PERIOD * T
        assert end - 8 * T < conversion.change_time(number, SEQUENCE) < end - 6 * T


def test_sequence_judges_the_odd_conversions():
    text = log([1, -1, 1, -1, 1], [sequence_stamp(number) for number in range(1, 6)], [-28, -3, 2, 4, 30])
    counts, changeovers = conversion.sequence_counts(text)
    assert counts == {-400e-15: -28, 0.0: 2, 400e-15: 30}
    assert changeovers == [-3, 4]


def test_sequence_refuses_changeovers_of_the_judged_length():
    # a run whose changeovers kept conv_len: conversion 2 ends three chop periods after its bridge change
    text = log([1, -1, 1, -1, 1], [stamp(number) for number in range(1, 6)], [-28, -13, 2, 16, 30])
    with pytest.raises(measure.MeasureError, match="bridge change"):
        conversion.sequence_counts(text)


def test_sequence_refuses_a_wrong_polarity():
    text = log([-1, 1, -1, 1, -1], [sequence_stamp(number) for number in range(1, 6)], [-28, -3, 2, 4, 30])
    with pytest.raises(measure.MeasureError, match="polarity"):
        conversion.sequence_counts(text)


def test_sequence_refuses_a_changeover_that_misses_its_change():
    # a settle one chop period longer than the bench assumes
    late = round(transfer.CHOP_PERIOD * T * 1e9)
    text = log([1, -1, 1, -1, 1], [sequence_stamp(number) + late for number in range(1, 6)], [-28, -3, 2, 4, 30])
    with pytest.raises(measure.MeasureError, match="bridge change"):
        conversion.sequence_counts(text)


def test_sequence_needs_five_conversions():
    text = log([1, -1, 1], [sequence_stamp(number) for number in range(1, 4)], [-28, -3, 2])
    with pytest.raises(measure.MeasureError):
        conversion.sequence_counts(text)


# -----------------------------------------------------------------------------
# Ends of the span, trimmed
# -----------------------------------------------------------------------------
def span_stamp(number):
    """End of a conversion of the span run (4, 4, 1, 4 chop periods), in whole ns."""
    chops = transfer.SETTLE_CHOPS + sum(conversion.SPAN_LENGTHS[:number])
    return round((overload.FIRST_SLOT + chops * transfer.CHOP_PERIOD * T + T / 2) * 1e9)


def span_log(flags, runs, stamps=None, polarities=(1, -1, 1, -1)):
    stamps = stamps or [span_stamp(number) for number in range(1, 5)]
    return "".join(f"hodec conversion {number} polarity {polarity:+d} count 40 data 0 drdy 0 ovr {flag} run {run} "
                   f"at {when} ns\n"
                   for number, (polarity, flag, run, when) in enumerate(zip(polarities, flags, runs, stamps), start=1))


def test_span_run_codes_of_each_corner():
    assert conversion.span_codes("tt") == (0, 53, 28)
    assert conversion.span_codes("ss_cold") == (0, 46, 9)
    assert conversion.span_codes("ff_hot") == (0, 62, 52)
    with pytest.raises(conversion.SimulationError, match="nokit_corner"):
        conversion.span_codes("nokit_corner")
    assert conversion.codes_lines((0, 46, 8)) == [".param s=0 n=46 g=8 imbalance=5e-13"]


def test_span_run_starts_at_the_upper_end_and_steps_to_the_lower():
    # the bridge starts at 500 fF built in plus 500 fF and steps to 500 fF less 500 fF
    assert conversion.SPAN_ENDS == (500e-15, -500e-15)
    assert conversion.span_bridge(-500e-15) == conversion.bridge(0.0)
    assert conversion.span_bridge(500e-15) == conversion.bridge(1e-12)
    lines = conversion.span_control(1.8)
    stops = [float(line.split(">")[1]) for line in lines if line.startswith("stop when time >")]
    assert stops == pytest.approx([conversion.change_time(number, conversion.SPAN_LENGTHS) for number in (2, 3)])
    # the bridge and conv_len 1 at the first stop, conv_len 4 at the second
    first, second = lines.index("alter vlen0 dc=1.8"), lines.index("alter vlen2 dc=1.8")
    assert lines.index("alter csense_p 2e-12") < first < lines.index("resume") < second
    assert lines[0].startswith("stop when") and lines[1] == "run" and lines[-1] == "resume"
    for number in (2, 3):
        pulse = conversion.reset_pulse(conversion.last_half(number, conversion.SPAN_LENGTHS))
        assert inside(conversion.change_time(number, conversion.SPAN_LENGTHS), pulse)
    # settle 8 and 13 chop periods, 2 us before and after
    assert conversion.stop_time(conversion.SPAN_LENGTHS, 4) == pytest.approx(2e-6 + 21 * 16 * T + 2e-6)


def test_span_figures_count_flagged_words_and_the_longest_run():
    counts, flags, runs = conversion.span_figures(span_log([0, 1, 1, 0], [12, 28, 28, 17]))
    assert counts == [40, 40, 40, 40]
    assert flags == [False, True, True, False] and runs == [12, 28, 28, 17]


def test_span_figures_refuse_a_step_out_of_place():
    # conv_len not taken: conversion 3 runs four chop periods
    stamps = [span_stamp(1), span_stamp(2), span_stamp(2) + round(4 * 16 * T * 1e9), span_stamp(2) + round(8 * 16 * T * 1e9)]
    with pytest.raises(measure.MeasureError, match="conversion 3 ended"):
        conversion.span_figures(span_log([0, 0, 0, 0], [12, 17, 17, 17], stamps))
    with pytest.raises(measure.MeasureError, match="polarity"):
        conversion.span_figures(span_log([0, 0, 0, 0], [12, 17, 17, 17], polarities=(-1, 1, -1, 1)))
    with pytest.raises(measure.MeasureError, match="ended after 3"):
        conversion.span_figures(span_log([0, 0, 0], [12, 17, 17]))


def test_span_figures_need_the_run_of_every_word():
    text = span_log([0, 0, 0, 0], [12, 17, 17, 17]).replace(" run 17", "", 1)
    with pytest.raises(measure.MeasureError, match="run"):
        conversion.span_figures(text)
