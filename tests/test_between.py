# =============================================================================
# test_between.py      offset with the imbalance between two codes
# =============================================================================
import pytest

from hodec import between, measure, transfer, trim


class LinearFront:
    """S of an ideal front end with a gain factor and an offset step."""

    def __init__(self, gain, step, imbalance=trim.IMBALANCE):
        self.gain, self.step, self.imbalance = gain, step, imbalance

    def evaluate(self, dc, s, n, g):
        cancel = (1 if s == 0 else -1) * n * self.step
        charge = dc + self.imbalance - cancel
        return 2 * transfer.GAIN * charge * self.gain * trim.gain_capacitor(trim.MID_GAIN) / trim.gain_capacitor(g)


# -----------------------------------------------------------------------------
# Pair of codes
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("sign, code, value, other", [
    (0, 46, -0.06, 45), (0, 46, 0.06, 47), (1, 20, -0.06, 21), (1, 20, 0.06, 19)])
def test_neighbour_lies_across_the_zero(sign, code, value, other):
    assert between.neighbour(sign, code, value) == other


@pytest.mark.parametrize("sign, code, value", [(0, 63, 0.06), (0, 0, -0.06), (1, 63, -0.06)])
def test_neighbour_outside_the_range_fails(sign, code, value):
    with pytest.raises(between.BetweenError):
        between.neighbour(sign, code, value)


def test_midpoint_of_a_linear_front():
    # code 46 cancels 503.24 fF and code 45 492.30 fF, 19.2 steps a pF
    slope = 19.2e12
    value, other = slope * (500e-15 - 503.24e-15), slope * (500e-15 - 492.30e-15)
    middle, step = between.midpoint(500e-15, value, other, slope)
    assert middle == pytest.approx(497.77e-15, abs=1e-19)
    assert step == pytest.approx(10.94e-15, abs=1e-19)
    assert between.midpoint(500e-15, other, value, slope) == pytest.approx((middle, step), abs=1e-19)


def test_midpoint_refuses_a_pair_on_one_side_and_a_falling_slope():
    with pytest.raises(between.BetweenError):
        between.midpoint(500e-15, 0.1, 0.3, 19.2e12)
    with pytest.raises(between.BetweenError):
        between.midpoint(500e-15, -0.1, 0.1, -19.2e12)


@pytest.mark.parametrize("gain, step, imbalance", [(0.9, 10.94e-15, 500e-15), (1.05, 8.12e-15, 500e-15),
                                                   (1.0, 9.46e-15, -480e-15)])
def test_trim_between_the_codes_leaves_half_a_step_either_way(gain, step, imbalance):
    front = LinearFront(gain, step, imbalance)
    found, rest, rest_residue, code, middle, measured = between.between(front)
    assert measured == pytest.approx(step, rel=1e-6)
    assert abs(found.offset_code - rest) == 1 and code in (found.offset_code, rest)
    half = measure.offset_pct(at_half_step(front, step, found.gain_code))
    assert measure.offset_pct(found.offset_residue) == pytest.approx(-measure.offset_pct(rest_residue), abs=1e-6)
    assert abs(measure.offset_pct(found.offset_residue)) == pytest.approx(half, abs=1e-6)


def at_half_step(front, step, gain_code):
    return front.evaluate(step / 2 - front.imbalance, 0, 0, gain_code)


# -----------------------------------------------------------------------------
# Figures and record
# -----------------------------------------------------------------------------
def figures(corner, rest_corner):
    steps = transfer.SPAN_STEPS / 100
    found = trim.Trimmed(0, 46, 8, 0.540 * steps, 0.1)
    return between.figures(found, 45, -0.540 * steps, 46, 497.9e-15, 10.94e-15, corner * steps, rest_corner * steps)


@pytest.mark.parametrize("corner, rest_corner, worst, drift", [(0.58, -0.50, 0.58, 0.04), (0.50, -0.58, 0.58, -0.04)])
def test_figures_take_the_worse_code_in_both_orders(corner, rest_corner, worst, drift):
    printed = figures(corner, rest_corner)
    assert float(printed["offset_between_pct"]) == pytest.approx(worst, abs=1e-4)
    assert float(printed["offset_between_drift_pct"]) == pytest.approx(drift, abs=1e-4)
    assert float(printed["offset_drift_pct"]) == pytest.approx(corner - 0.54, abs=1e-4)
    assert float(printed["other_drift_pct"]) == pytest.approx(rest_corner + 0.54, abs=1e-4)
    assert (printed["offset_code"], printed["other_code"]) == (46, 45)


def output(printed):
    return "* a comment line\n" + "".join(f"{name} = {value}\n" for name, value in printed.items()) + "cpu_min = 9.1\n"


def test_read_figures_round_trip():
    printed = figures(0.58, -0.50)
    values = between.read_figures(output(printed))
    assert values["offset_between_pct"] == pytest.approx(0.58)
    assert values["between_imbalance_ff"] == pytest.approx(497.9)


def test_read_figures_refuses_a_missing_or_garbled_figure():
    printed = figures(0.58, -0.50)
    missing = {name: value for name, value in printed.items() if name != "offset_between_drift_pct"}
    with pytest.raises(between.BetweenError):
        between.read_figures(output(missing))
    with pytest.raises(between.BetweenError):
        between.read_figures(output(printed | {"offset_corner_pct": "0.5x8"}))
