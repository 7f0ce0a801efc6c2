# =============================================================================
# test_trim.py         trim sequence on a linear front end
# =============================================================================
import pytest

from hodec import measure, search, transfer, trim


class LinearFront:
    """S of an ideal front end with a gain factor and an offset step."""

    def __init__(self, gain, step, imbalance=trim.IMBALANCE):
        self.gain, self.step, self.imbalance = gain, step, imbalance
        self.calls = 0

    def evaluate(self, dc, s, n, g):
        self.calls += 1
        cancel = (1 if s == 0 else -1) * n * self.step
        charge = dc + self.imbalance - cancel
        return 2 * transfer.GAIN * charge * self.gain * trim.gain_capacitor(trim.MID_GAIN) / trim.gain_capacitor(g)


@pytest.mark.parametrize("gain, step, imbalance", [
    (1.0, 9.3e-15, 500e-15),
    (0.9, 10.7e-15, 500e-15),
    (1.1, 7.94e-15, -480e-15),
])
def test_trim_leaves_half_a_step(gain, step, imbalance):
    front = LinearFront(gain, step, imbalance)
    sign, offset_code, gain_code = trim.trim(front)
    assert sign == (0 if imbalance > 0 else 1)
    zero = front.evaluate(0.0, sign, offset_code, gain_code)
    low = front.evaluate(-trim.HALF_SPAN, sign, offset_code, gain_code)
    high = front.evaluate(trim.HALF_SPAN, sign, offset_code, gain_code)
    # half an offset step and half a gain step, in percent of span
    assert abs(measure.offset_pct(zero)) <= 100 * step / transfer.SPAN / 2 * gain * 1.3 + 1e-9
    gain_step = 100 * 16e-15 / trim.gain_capacitor(gain_code)
    assert abs(measure.gain_error_pct(low, high)) <= gain_step / 2 + 0.05
    assert front.calls <= 20


def test_trim_fails_when_the_gain_is_out_of_range():
    with pytest.raises(search.SearchError):
        trim.trim(LinearFront(1.5, 9.3e-15))
