# =============================================================================
# test_trim_timeline.py  trim phase timeline against the clock rule
# =============================================================================
import pytest

from hodec import trim

T = trim.T
SWITCHES = ("PRST", "DMP", "TRP", "TRN", "IRST")
SCHEDULES = {"search": trim.Schedule(trim.SEARCH_FRAME, 4), "measure": trim.Schedule(trim.MEASURE_FRAME, 3)}


def edges(timeline, name):
    level, found = timeline.initial[name], []
    for when, new in sorted(timeline.events[name]):
        if new != level:
            found.append((when - trim.LOGIC_DELAY, new))
            level = new
    return found


def clock_phase(when):
    """0.5 for a rising edge, 0.0 for a falling edge, in clock periods."""
    halves = when / (T / 2)
    assert abs(halves - round(halves)) < 1e-6, f"{when} is on no clock edge"
    return 0.5 * (round(halves) % 2)


def level(timeline, name, when):
    value = timeline.initial[name]
    for at, new in sorted(timeline.events[name]):
        if at <= when:
            value = new
    return value


@pytest.mark.parametrize("kind", SCHEDULES)
@pytest.mark.parametrize("name", SWITCHES)
def test_switches_close_on_falling_and_open_on_rising_edges(kind, name):
    for when, new in edges(SCHEDULES[kind].timeline(), name):
        assert clock_phase(when) == (0.0 if new else 0.5), (name, when, new)


@pytest.mark.parametrize("kind", SCHEDULES)
def test_dump_never_overlaps_track_and_the_integrator_is_open_for_each_dump(kind):
    schedule = SCHEDULES[kind]
    timeline = schedule.timeline()
    for step in range(int(schedule.stop_time() / (T / 8))):
        when = step * T / 8
        assert not (level(timeline, "DMP", when) and (level(timeline, "TRP", when) or level(timeline, "TRN", when)))
    for index in range(schedule.frames):
        for half, _ in schedule.dumps(index):
            start, end = trim.dump_window(half)
            assert start < trim.falling(8 * half) < trim.rising(8 * half + 2) < end
            assert not level(timeline, "IRST", start) and not level(timeline, "IRST", end)


def test_measure_frames_take_one_chop_period_in_each_polarity():
    schedule = SCHEDULES["measure"]
    for index in range(schedule.frames):
        samples = [sample for _, sample in schedule.dumps(index)]
        polarity = [schedule.switch[sample] * trim.chop_sign(sample) for sample in samples]
        assert polarity == [1, 1, -1, -1]


def test_search_frames_hold_the_switch_across_both_chop_signs():
    schedule = SCHEDULES["search"]
    for index in range(schedule.frames):
        samples = [sample for _, sample in schedule.dumps(index)]
        assert [schedule.switch[sample] for sample in samples] == [1, 1]
        assert sorted(trim.chop_sign(sample) for sample in samples) == [-1, 1]


@pytest.mark.parametrize("kind", SCHEDULES)
def test_codes_change_while_the_preamplifier_is_in_reset(kind):
    schedule = SCHEDULES[kind]
    timeline = schedule.timeline()
    for index in range(schedule.frames):
        assert level(timeline, "PRST", schedule.change_time(index))
        if index:
            _, _, last = trim.dac_window(schedule.dac_half(index - 1))
            assert last < schedule.change_time(index)
