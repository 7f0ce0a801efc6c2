# =============================================================================
# measure.py           HODEC figures from simulation results
# =============================================================================
import math
import re

import numpy as np

from . import transfer


class MeasureError(ValueError):
    """A result that can't be measured: missing, garbled or out of range."""


# -----------------------------------------------------------------------------
# Conversion counts
# -----------------------------------------------------------------------------
CONVERSION_LINE = re.compile(r"^hodec conversion (\d+) polarity ([+-]1) count (-?\d+)(?: data (-?\d+))?(?: drdy [01])?"
                             r"(?: ovr ([01]))?(?: run (\d+))? at (\d+) ns\s*$")


def conversion_counts(text):
    """The conversion lines of a co-simulation log, as [(index, polarity, count, time_ns)]."""
    found = []
    for line in text.splitlines():
        if not line.startswith("hodec conversion"):
            continue
        match = CONVERSION_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"garbled conversion line: {line.strip()!r}")
        found.append((int(match[1]), int(match[2]), int(match[3]), int(match[7])))
    indices = [entry[0] for entry in found]
    if indices != list(range(1, len(found) + 1)):
        raise MeasureError(f"conversions out of sequence: {indices}")
    return found


def conversion_field(text, group, what):
    """One optional field of each conversion line, in order, as text; every line must carry it."""
    values = []
    for line in text.splitlines():
        if line.startswith("hodec conversion"):
            match = CONVERSION_LINE.match(line.strip())
            if not match or match[group] is None:
                raise MeasureError(f"conversion line without {what}: {line.strip()!r}")
            values.append(match[group])
    return values


def conversion_data(text):
    """The data word of each conversion line, in order; every line must carry one."""
    return [int(value) for value in conversion_field(text, 4, "a data word")]


def conversion_flags(text):
    """The overload flag of each conversion line, in order; every line must carry one."""
    return [value == "1" for value in conversion_field(text, 5, "an overload flag")]


def conversion_runs(text):
    """The longest one-way run of decisions in each conversion line, in order; every line must carry one."""
    return [int(value) for value in conversion_field(text, 6, "a run")]


def count_of(counts, conversion):
    """The count of one conversion (1 is the first after the settle) from conversion_counts."""
    if len(counts) < conversion:
        raise MeasureError(f"the run ended after {len(counts)} conversions, {conversion} were needed")
    return counts[conversion - 1][2]


def count_error(counts, chop_periods):
    """Worst |count - ideal| over {dc: count}, with dc in farads."""
    if not counts:
        raise MeasureError("no counts")
    return max(abs(count - transfer.ideal_count(dc, chop_periods)) for dc, count in counts.items())


def order_margin(counts):
    """Least count step between adjacent imbalances, negative when two are out of order."""
    if len(counts) < 2:
        raise MeasureError("order needs two imbalances or more")
    ordered = [counts[dc] for dc in sorted(counts)]
    return min(high - low for low, high in zip(ordered, ordered[1:]))


# -----------------------------------------------------------------------------
# Integrator steps
# -----------------------------------------------------------------------------
def value_at(times, values, when):
    """Linear interpolation of a waveform, refusing a time outside it."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.size < 2 or times.size != values.size:
        raise MeasureError("waveform is empty or its vectors differ in length")
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the waveform ({times[0]:.4g} to {times[-1]:.4g} s)")
    return float(np.interp(when, times, values))


def step(times, values, before, after):
    """Change of a waveform from one time to a later one."""
    if after <= before:
        raise MeasureError("a step needs its end after its start")
    return value_at(times, values, after) - value_at(times, values, before)


def dac_step(up_step, down_step):
    """Mean DAC step from an up decision (integrator falls) and a down decision (it rises)."""
    if not (up_step < 0 < down_step):
        raise MeasureError(f"DAC steps have the wrong signs: up {up_step:.4g} V, down {down_step:.4g} V")
    return (down_step - up_step) / 2


def chop_step(dump_steps, dac):
    """Integrator step per chop period in DAC steps, positive for charge into VX.

    dump_steps holds the integrator output change of each dump of one chop
    period. The integrator inverts, so a fall of one DAC step counts +1.
    """
    if len(dump_steps) != 2:
        raise MeasureError(f"a chop period has two dumps, not {len(dump_steps)}")
    if not dac > 0 or not math.isfinite(dac):
        raise MeasureError(f"DAC step {dac!r} is not a positive number")
    return -sum(dump_steps) / dac


def demodulated_step(positive, negative):
    """S from the chop steps in the two demodulator polarities, so offsets after the demodulator cancel."""
    return (positive - negative) / 2


def offset_pct(zero_step):
    """Residual offset as a share of the span step."""
    return 100 * zero_step / transfer.SPAN_STEPS


def gain_error_pct(low_step, high_step):
    """Span step between -span/2 and +span/2 over its ideal value, less one."""
    return 100 * ((high_step - low_step) / transfer.SPAN_STEPS - 1)


# -----------------------------------------------------------------------------
# Model figures
# -----------------------------------------------------------------------------
RESOLUTION_OUTPUTS = 32
RESOLUTION_INPUTS  = 3
INL_INPUTS         = 21


def best_line(points):
    """Least-squares slope and intercept through [(dc, data)]."""
    if len(points) < 2:
        raise MeasureError("a line needs two points or more")
    dc, data = np.asarray(points, float).T
    if not (np.all(np.isfinite(dc)) and np.all(np.isfinite(data))):
        raise MeasureError("a point is not a finite number")
    if np.ptp(dc) == 0:
        raise MeasureError("the points share one input")
    slope, intercept = np.polyfit(dc, data, 1)
    return float(slope), float(intercept)


def inl_pct(points, span=transfer.SPAN):
    """Largest deviation from the best straight line, as a share of the span.

    points holds (dc, data) with dc in farads. The deviation is taken back
    to farads through the fitted slope.
    """
    if len(points) < INL_INPUTS:
        raise MeasureError(f"INL needs {INL_INPUTS} inputs or more, not {len(points)}")
    slope, intercept = best_line(points)
    if slope == 0:
        raise MeasureError("the output does not move with the input")
    dc, data = np.asarray(points, float).T
    if np.ptp(dc) < 0.9 * span:
        raise MeasureError(f"the inputs cover {np.ptp(dc) * 1e15:.0f} fF, not the span")
    return float(100 * np.max(np.abs(data - (slope * dc + intercept))) / abs(slope) / span)


def input_bits(words, slope, span=transfer.SPAN):
    """log2 of span over the rms spread of one input's data words, taken back to farads by slope (data per farad)."""
    words = np.asarray(words, float)
    if words.size < RESOLUTION_OUTPUTS:
        raise MeasureError(f"an input has {words.size} outputs, {RESOLUTION_OUTPUTS} are needed")
    if not np.all(np.isfinite(words)):
        raise MeasureError("an input has an output that is not a number")
    if not slope or not math.isfinite(slope):
        raise MeasureError(f"slope {slope!r} is not a number")
    # A noiseless output still carries quantization of one count.
    noise = max(float(np.std(words, ddof=1)), 1 / math.sqrt(12)) / abs(slope)
    return math.log2(span / noise)


def resolution_bits(outputs, slope, span=transfer.SPAN):
    """Worst log2 of span over the rms output noise, over the inputs.

    outputs maps each input to its list of data words, and slope is data per
    farad, so the noise is taken back to farads of dC.
    """
    if len(outputs) < RESOLUTION_INPUTS:
        raise MeasureError(f"resolution needs {RESOLUTION_INPUTS} inputs, not {len(outputs)}")
    if not slope or not math.isfinite(slope):
        raise MeasureError(f"slope {slope!r} is not a number")
    return min(input_bits(words, slope, span) for words in outputs.values())


def conversion_spread(sums):
    """rms spread of one conversion's weighted sum, and half the step between its polarities.

    sums are the weighted sums of consecutive conversions, whose polarity
    alternates. The offsets after the demodulator move the two polarities
    apart, so each polarity's mean is taken out and the two spreads pooled.
    """
    sums = np.asarray(sums, float)
    if sums.size < 4:
        raise MeasureError(f"{sums.size} conversions, a spread needs four or more")
    if not np.all(np.isfinite(sums)):
        raise MeasureError("a weighted sum is not a number")
    first, second = sums[0::2], sums[1::2]
    squares = np.sum((first - first.mean()) ** 2) + np.sum((second - second.mean()) ** 2)
    return math.sqrt(squares / (sums.size - 2)), abs(first.mean() - second.mean()) / 2


def conversion_bits(sums, slope, span=transfer.SPAN):
    """log2 of span over the spread of one conversion's weighted sum at one input.

    slope is data per farad; one conversion's sum carries twice the data
    word's scale, since the word is the mean of two.
    """
    if len(sums) < RESOLUTION_OUTPUTS:
        raise MeasureError(f"an input has {len(sums)} conversions, {RESOLUTION_OUTPUTS} are needed")
    if not slope or not math.isfinite(slope):
        raise MeasureError(f"slope {slope!r} is not a number")
    spread, _ = conversion_spread(sums)
    return math.log2(span / (max(spread, 1 / math.sqrt(12)) / abs(2 * slope)))


def step_error_pct(model, transistors):
    """Worst |S model - S transistors| over the imbalances, share of the span step.

    Both map the bridge imbalance to S in DAC steps.
    """
    if len(transistors) < 3:
        raise MeasureError(f"step error needs three imbalances, not {len(transistors)}")
    if set(model) != set(transistors):
        raise MeasureError("the model and the transistors were run at different imbalances")
    errors = []
    for dc in transistors:
        if not (math.isfinite(model[dc]) and math.isfinite(transistors[dc])):
            raise MeasureError(f"a step at {dc:.3g} F is not a number")
        errors.append(abs(model[dc] - transistors[dc]))
    return 100 * max(errors) / transfer.SPAN_STEPS
