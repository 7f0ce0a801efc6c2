# =============================================================================
# overload.py          HODEC conversion beyond the span and its recovery
# =============================================================================
"""Whole circuit at a bridge imbalance beyond the span, then back inside it."""
import argparse
import os
import sys
from pathlib import Path

from . import conversion, measure, transfer
from .ngspice import ROOT, Setup, SimulationError, cpu_minutes

OVERLOAD     = 0.8e-12
RETURN       = 0.0
CONV_LEN     = 4
OVERLOADED   = 3
RECOVERING   = 4

# Count error that an in-span conversion at tt is held to
COUNT_TOLERANCE = 4

# drdy stays low for the first two conversions after reset, and the first
# data word averages with the word cleared by the reset.
READY_AFTER = 2

# The bridge steps back inside the reset of the preamplifier feedback
# capacitors (falling edge of k = 0 to rising edge of k = 2), so the step of
# charge on INP and INN is cleared by the reset and never dumped.
STEP_START = 0.5e-6
STEP_END   = 1.0e-6

# rst_n is released inside clock 3, so sample slot 0 begins one clock before
# its first rising edge, and every chop period boundary follows from there.
FIRST_SLOT = 2.5 * transfer.CLOCK_PERIOD


def boundary(conversions, conv_len):
    """Time of the rising edge that ends the given number of conversions after the settle."""
    chops = transfer.SETTLE_CHOPS + conversions * conv_len
    return FIRST_SLOT + chops * transfer.CHOP_PERIOD * transfer.CLOCK_PERIOD


def bridge_step(conv_len, overloaded):
    """Bench lines that add the overload to the bridge until the chosen conversion boundary."""
    start = boundary(overloaded, conv_len) + STEP_START
    end = boundary(overloaded, conv_len) + STEP_END
    extra = (OVERLOAD - RETURN) / 2
    return [
        "* Bridge overload, extra capacitance in pF as a voltage. The sense arms",
        "* gain half of it and the reference arms lose half, so the common mode",
        "* of the bridge stays put.",
        f"vover over 0 pwl(0 {extra * 1e12:g} {start:g} {extra * 1e12:g} {end:g} 0)",
        "bover_sp EXP INP i=ddt(1e-12*v(over)*v(EXP,INP))",
        "bover_sn EXN INN i=ddt(1e-12*v(over)*v(EXN,INN))",
        "bover_rp EXN INP i=ddt(-1e-12*v(over)*v(EXN,INP))",
        "bover_rn EXP INN i=ddt(-1e-12*v(over)*v(EXP,INN))",
    ]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def overload_margin(counts, full_scale):
    """Least of |count| - full_scale over the overloaded conversions, negative when one falls inside."""
    if not counts:
        raise measure.MeasureError("no overloaded conversions")
    return min(abs(count) for count in counts) - full_scale


def wrong_sign(counts, sign):
    """Conversions whose count does not carry the sign of the overload."""
    return sum(1 for count in counts if count * sign <= 0)


def recovery(counts, ideal, tolerance):
    """Conversions after the return before every later count is within tolerance of ideal.

    Returns len(counts) + 1 when the last conversion is still outside, so that a
    run too short to show recovery never reads as recovered.
    """
    if not counts:
        raise measure.MeasureError("no conversions after the return")
    outside = [number for number, count in enumerate(counts, start=1) if abs(count - ideal) > tolerance]
    if outside and outside[-1] == len(counts):
        return len(counts) + 1
    return outside[-1] if outside else 0


def flagged_words(total, overloaded):
    """Expected ovr of each word: those of the overloaded conversions and of the two after the last one.

    The first conversion after the return starts with the integrator at its
    rail and brings it back with decisions of the same sign as the run that
    railed it, so that run is still at the limit and this conversion is
    overloaded too: the overloaded conversions are the first overloaded + 1.
    """
    return [number <= overloaded + 3 for number in range(1, total + 1)]


def flag_mismatches(flags, expected):
    """Words whose ovr differs from the expected one; a short list is an error."""
    if len(flags) != len(expected):
        raise measure.MeasureError(f"{len(flags)} overload flags for {len(expected)} words")
    return sum(1 for got, want in zip(flags, expected) if got != want)


def data_error_pct(words, ideal, conv_len):
    """Worst |data - ideal| over the words, as a share of the data span."""
    if not words:
        raise measure.MeasureError("no data words")
    span = transfer.ideal_data(transfer.SPAN / 2, conv_len) - transfer.ideal_data(-transfer.SPAN / 2, conv_len)
    return 100 * max(abs(word - ideal) for word in words) / span


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/overload")))
    args = parser.parse_args(argv)

    total = OVERLOADED + RECOVERING
    print(f"overload at {OVERLOAD * 1e15:.0f} fF for {OVERLOADED} conversions of {CONV_LEN} chop periods, "
          f"then {RETURN * 1e15:.0f} fF for {RECOVERING}", flush=True)
    setup = Setup(Path(args.folder).resolve(), args.corner)
    try:
        logs = conversion.simulate(setup, CONV_LEN, total, minutes=40, imbalances=(RETURN,),
                                   extra=bridge_step(CONV_LEN, OVERLOADED))
        entries = measure.conversion_counts(logs[RETURN])
        words = measure.conversion_data(logs[RETURN])
        flags = measure.conversion_flags(logs[RETURN])[:total]
        counts = [measure.count_of(entries, number) for number in range(1, total + 1)]
        stamp = entries[OVERLOADED - 1][3] * 1e-9
        expected = boundary(OVERLOADED, CONV_LEN) + transfer.CLOCK_PERIOD / 2
        if abs(stamp - expected) > transfer.CLOCK_PERIOD / 4:
            raise measure.MeasureError(f"conversion {OVERLOADED} ended at {stamp * 1e9:.0f} ns, "
                                       f"not at {expected * 1e9:.0f} ns, so the bridge step is misplaced")
    except (SimulationError, measure.MeasureError) as error:
        print(f"overload failed: {error}", file=sys.stderr)
        return 1

    full_scale = transfer.ideal_count(transfer.SPAN / 2, CONV_LEN)
    full_data = transfer.ideal_data(transfer.SPAN / 2, CONV_LEN)
    ideal = transfer.ideal_count(RETURN, CONV_LEN)
    ideal_word = transfer.ideal_data(RETURN, CONV_LEN)
    over, back = counts[:OVERLOADED], counts[OVERLOADED:]
    ready = words[READY_AFTER:OVERLOADED]
    print(f"* counts at {OVERLOAD * 1e15:.0f} fF  {'  '.join(f'{count:+d}' for count in over)}"
          f"  (full scale {full_scale:.1f}, at most {2 * transfer.DECISIONS * CONV_LEN})")
    print(f"* counts at {RETURN * 1e15:.0f} fF  {'  '.join(f'{count:+d}' for count in back)}"
          f"  (ideal {ideal:+.1f}, within {COUNT_TOLERANCE})")
    print(f"* data at {OVERLOAD * 1e15:.0f} fF  {'  '.join(f'{word:+d}' for word in words[:OVERLOADED])}"
          f"  (full scale {full_data:.0f}, ready from conversion {READY_AFTER + 1})")
    print(f"* data at {RETURN * 1e15:.0f} fF  {'  '.join(f'{word:+d}' for word in words[OVERLOADED:total])}"
          f"  (ideal {ideal_word:+.0f})")
    print(f"* ovr  {'  '.join(str(int(flag)) for flag in flags)}  (expected "
          f"{'  '.join(str(int(flag)) for flag in flagged_words(total, OVERLOADED))})")
    print(f"overload_margin = {overload_margin(over, full_scale):.2f}")
    print(f"overload_wrong_sign = {wrong_sign(over, 1)}")
    print(f"overload_data_margin = {overload_margin(ready, full_data):.0f}")
    print(f"overload_data_wrong_sign = {wrong_sign(ready, 1)}")
    print(f"recovery_conversions = {recovery(back, ideal, COUNT_TOLERANCE)}")
    print(f"recovered_error = {max(abs(count - ideal) for count in back[1:]):.2f}")
    print(f"recovered_data_error_pct = {data_error_pct(words[OVERLOADED + 1:total], ideal_word, CONV_LEN):.3f}")
    unflagged = [word for word, flagged in zip(words[:total], flagged_words(total, OVERLOADED)) if not flagged]
    print(f"unflagged_data_error_pct = {data_error_pct(unflagged, ideal_word, CONV_LEN):.3f}")
    print(f"ovr_mismatches = {flag_mismatches(flags, flagged_words(total, OVERLOADED))}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
