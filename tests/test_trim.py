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
    sign, offset_code, gain_code, offset_residue, gain_residue = trim.trim(front)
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


def test_residues_are_those_of_the_codes_found():
    front = LinearFront(0.97, 10.7e-15)
    found = trim.trim(front)
    zero = front.evaluate(0.0, found.sign, found.offset_code, found.gain_code)
    low = front.evaluate(-trim.HALF_SPAN, found.sign, found.offset_code, found.gain_code)
    high = front.evaluate(trim.HALF_SPAN, found.sign, found.offset_code, found.gain_code)
    assert found.offset_residue == pytest.approx(zero, abs=1e-9)
    assert found.gain_residue == pytest.approx(measure.gain_error_pct(low, high), abs=1e-9)


@pytest.mark.parametrize("residue, corner, drift", [(0.1, -0.2, -0.3), (-0.2, 0.1, 0.3)])
def test_figures_split_residue_and_drift(residue, corner, drift):
    steps = transfer.SPAN_STEPS / 100
    found = trim.Trimmed(0, 53, 29, residue * steps, 0.1)
    # span step 0.36% above ideal at the corner
    half = transfer.SPAN_STEPS * 1.0036 / 2
    printed = trim.figures(found, corner * steps, -half, half)
    assert float(printed["offset_residue_pct"]) == pytest.approx(residue, abs=1e-4)
    assert float(printed["offset_drift_pct"]) == pytest.approx(drift, abs=1e-4)
    assert float(printed["offset_pct"]) == pytest.approx(abs(corner), abs=1e-4)
    assert float(printed["gain_drift_pct"]) == pytest.approx(0.26, abs=1e-4)
    assert float(printed["gain_error_pct"]) == pytest.approx(0.36, abs=1e-4)
    assert (printed["offset_code"], printed["gain_code"]) == (53, 29)


def test_figures_refuse_a_garbled_step():
    found = trim.Trimmed(0, 53, 29, 0.0, 0.0)
    with pytest.raises(TypeError):
        trim.figures(found, None, -9.6, 9.6)
