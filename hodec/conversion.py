# =============================================================================
# conversion.py        HODEC transistor-level conversion bench
# =============================================================================
"""Whole circuit with the control logic in d_cosim, at three imbalances.

The bench is one ngspice run: reset, the settle of 8 chop periods, then five
conversions. Conversions 1, 3 and 5 (polarity +1, conv_len chop periods) are
judged at -400, 0 and +400 fF. Conversions 2 and 4 are changeovers of one
chop period, the shortest conversion, which only turn the polarity back:
conv_len is set to 1 in the last half period of the judged conversion before
(the logic takes it at the boundary) and back in the changeover's own last
half period, where the bridge moves to the next imbalance inside the
preamplifier reset, so every sample of the next judged conversion is tracked
on the new bridge.

A second ngspice run, beside the first, converts at the ends of the span
with the part trimmed: the bridge carries its 500 fF built-in imbalance with
dC = +500 fF on top, and the trim codes of the corner (SPAN_CODES) are on
the pins from the start. Conversion 1 (four chop periods) starts from the
held integrator and conversion 2 (four) follows a polarity changeover at
+500 fF. In conversion 2's last half period the bridge steps to -500 fF and
conv_len to 1, so conversion 3 (one chop period) continues at -500 fF with
the integrator driven the same way as at the end of conversion 2, and
conversion 4 (four chop periods, conv_len set back in conversion 3's last
half period) follows a polarity changeover at -500 fF. Every word of this
run is inside the span, so span_overload counts the words with ovr set,
and span_run is the longest one-way run of decisions that the logic saw.

With --conversions N each imbalance is a run of its own instead, with its own
settle and N conversions, and all N are printed and judged.
"""
import argparse
import math
import os
import re
import sys
import time
import tomllib
from pathlib import Path

from . import measure, transfer
from .ngspice import LONG_RUN_OPTIONS, ROOT, Setup, SimulationError, cpu_minutes, finish, start

IMBALANCES = (-400e-15, 0.0, 400e-15)
CONV_LEN   = 4
CHANGEOVER = 1             # chop periods of a changeover conversion

# The span run: built-in bridge imbalance, the two ends of the span in turn,
# and the lengths of its conversions (the third keeps the integrator driven
# the same way while the bridge steps, so the fourth follows a changeover).
BUILT_IN     = 500e-15
SPAN_ENDS    = (500e-15, -500e-15)
SPAN_LENGTHS = [CONV_LEN, CONV_LEN, CHANGEOVER, CONV_LEN]
SPAN_STEP    = 2           # conversion in whose last half period the bridge steps

# Trim codes (s, n, g) that the trim bench found at 25 C and 1.8 V on each
# corner's process in the sign-off run of commit 09ecc44 (HODEC datasheet,
# section 10). The run of commit 584f587 gave gain code 8 at ss_cold; both
# codes were run at the span's ends and gave the same longest run.
SPAN_CODES = {"tt": (0, 53, 28), "ss_cold": (0, 46, 9), "ff_hot": (0, 62, 52)}

# A one-way run of this length marks a conversion overloaded (rtl/hodec_ctrl.sv).
RUN_LIMIT = 24
LENGTH_BITS = 12
RESET_END  = 2e-6
COSIM      = ROOT / "build/rtl/hodec_cosim.vvp"

C0         = 2e-12

POLL_SECONDS     = 2
PROGRESS_SECONDS = 30
REFERENCE        = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


def bench_minutes():
    """Time budget of the bench in signoff/hodec.toml."""
    with open(ROOT / "signoff/hodec.toml", "rb") as file:
        benches = tomllib.load(file)["bench"]
    return next(bench["minutes"] for bench in benches if bench["name"] == "conversion")


# The ngspice run is given up a little before signoff gives up the bench, so
# that the log names the run that ran over.
RUN_MINUTES = bench_minutes() - 5


def lengths_of(conv_len, conversions):
    """Chop periods of conversions 1 to conversions: one conv_len for all, or a sequence of them."""
    if isinstance(conv_len, int):
        return [conv_len] * conversions
    lengths = list(conv_len)
    if len(lengths) < conversions:
        raise ValueError(f"{len(lengths)} conversion lengths given for {conversions} conversions")
    return lengths[:conversions]


def sequence_lengths(conv_len, imbalances=IMBALANCES):
    """Lengths of the judged conversions and the changeovers between them."""
    return [conv_len if number % 2 else CHANGEOVER for number in range(1, 2 * len(imbalances))]


def stop_time(conv_len, conversions):
    chops = transfer.SETTLE_CHOPS + sum(lengths_of(conv_len, conversions))
    return RESET_END + chops * transfer.CHOP_PERIOD * transfer.CLOCK_PERIOD + 2e-6


# -----------------------------------------------------------------------------
# Clock arithmetic
# -----------------------------------------------------------------------------
def first_slot(reset_end=RESET_END):
    """Start of slot 0 of the settle, one clock before the first rising edge after rst_n.

    The environment's clock rises at (n + 0.5) tclk.
    """
    tclk = transfer.CLOCK_PERIOD
    edge = math.floor(reset_end / tclk - 0.5) + 1
    return (edge - 0.5) * tclk


def half_start(half, reset_end=RESET_END):
    """Rising edge that opens half period number half, counted from the settle's first."""
    return first_slot(reset_end) + half * transfer.HALF_PERIOD * transfer.CLOCK_PERIOD


def reset_pulse(half, reset_end=RESET_END):
    """PRST of a half period after the first: from the falling edge inside slot 0 to the rising edge that ends slot 1.

    p_reset is set at the edges that open slots 0 and 1, and n_reset follows
    half a clock later.
    """
    if half < 1:
        raise ValueError(f"half period {half}: the reset of the first follows rst_n")
    start = half_start(half, reset_end)
    return start + transfer.CLOCK_PERIOD / 2, start + 2 * transfer.CLOCK_PERIOD


def last_half(conversion, conv_len):
    """Index of the last half period of a conversion (1 is the first after the settle).

    conv_len is the length of every conversion, or a sequence of the lengths
    of conversions 1, 2 and on.
    """
    if conversion < 1:
        raise ValueError(f"conversion {conversion}: the first after the settle is 1")
    return 2 * (transfer.SETTLE_CHOPS + sum(lengths_of(conv_len, conversion))) - 1


def change_time(conversion, conv_len=CONV_LEN, reset_end=RESET_END):
    """Time of the bridge change during a conversion, inside the PRST that opens its last half period.

    The dump of a half period carries the sample tracked in the one before, so
    a change here leaves the last sample of this conversion on the old bridge
    and every sample of the next on the new one. It lies 0.3 clocks after the
    reset closes, as in the trim. The run stops at its first time point past
    it, at most one maximum step (50 ns) later, still well inside the reset.
    """
    start, _ = reset_pulse(last_half(conversion, conv_len), reset_end)
    return start + 0.3 * transfer.CLOCK_PERIOD


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------
def harness(setup):
    """The bench circuit with the logic's image linked into the run folder."""
    if not COSIM.exists():
        raise SimulationError(f"{COSIM} is missing: run make rtl")
    link = setup.folder / "hodec_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    text = (ROOT / "benches/harness.spice").read_text()
    return text.replace("$ROOT/build/rtl/hodec_cosim.vvp", "./hodec_cosim.vvp")


def deck(setup, imbalance, conv_len, conversions, extra=(), control=("run",), title=None, lengths=None):
    """The bench deck; lengths, if given, are those of the conversions, whose first is conv_len."""
    return "\n".join([
        title or f"conversion at dC = {imbalance * 1e15:g} fF",
        *setup.includes(),
        f'.include "{ROOT / "spice/hodec_core.spice"}"',
        f'.include "{ROOT / "benches/environment.spice"}"',
        harness(setup),
        *extra,
        f".param dc={imbalance:g} conv_len={conv_len} reset_end={RESET_END:g}",
        LONG_RUN_OPTIONS,
        f".tran 20n {stop_time(lengths or conv_len, conversions):g} 0 50n",
        ".save v(xcore.vint) v(xcore.vx) v(CMP)",
        ".control", *control, ".endc",
        ".end",
    ]) + "\n"


def label(imbalance):
    return f"dC {imbalance * 1e15:+.0f} fF"


def follow(jobs, stop, conversions, minutes):
    """Wait for the runs {label: (process, log)}, printing each conversion as it ends and the simulated time.

    stop and conversions are one value for every run or a mapping {label: value}.
    """
    stops = stop if isinstance(stop, dict) else dict.fromkeys(jobs, stop)
    totals = conversions if isinstance(conversions, dict) else dict.fromkeys(jobs, conversions)
    shown = dict.fromkeys(jobs, 0)
    deadline = time.monotonic() + 60 * minutes
    reported = time.monotonic()
    while time.monotonic() < deadline:
        running = [process.poll() is None for process, _ in jobs.values()]
        time.sleep(POLL_SECONDS if any(running) else 0)
        progress = []
        for name, (_, log) in jobs.items():
            text = Path(log).read_text(errors="replace")
            lines = [line.strip() for line in text.splitlines() if line.startswith("hodec conversion")]
            for line in lines[shown[name]:]:
                print(f"  {name}: {line.removeprefix('hodec ')}", flush=True)
            shown[name] = len(lines)
            # Runs under signoff set norefvalue, so they show conversions only.
            reached = REFERENCE.findall(text)
            done = f"{100 * float(reached[-1]) / stops[name]:.0f}%, " if reached else ""
            progress.append(f"{name} {done}{len(lines)} of {totals[name]} conversions")
        if not any(running):
            return True
        if time.monotonic() - reported >= PROGRESS_SECONDS:
            print(f"  simulated: {', '.join(progress)}", flush=True)
            reported = time.monotonic()
    return False


def wait(jobs, stop, conversions, minutes):
    """Follow the runs {label: (process, log)} and return their logs {label: text}."""
    try:
        ended = follow(jobs, stop, conversions, minutes)
        return {name: finish(process, log, minutes if ended else 0) for name, (process, log) in jobs.items()}
    finally:
        for process, _ in jobs.values():
            if process.poll() is None:
                process.kill()


def simulate(setup, conv_len=CONV_LEN, conversions=1, minutes=40, imbalances=IMBALANCES, extra=()):
    """Run one ngspice process per imbalance and return the logs {imbalance: text}."""
    jobs = {}
    for imbalance in imbalances:
        name = f"dc{imbalance * 1e15:+.0f}fF"
        jobs[label(imbalance)] = start(deck(setup, imbalance, conv_len, conversions, extra), setup, name,
                                       line_buffered=True)
    print(f"{len(jobs)} ngspice runs at {setup.corner} in {setup.folder}, {conversions} conversion(s) of "
          f"{conv_len} chop periods after the settle, {stop_time(conv_len, conversions) * 1e6:.0f} us each",
          flush=True)
    logs = wait(jobs, stop_time(conv_len, conversions), conversions, minutes)
    return {imbalance: logs[label(imbalance)] for imbalance in imbalances}


# -----------------------------------------------------------------------------
# Imbalances in turn, one settle
# -----------------------------------------------------------------------------
def judged(index):
    """Number of the conversion judged at the imbalance of the given index."""
    return 2 * index + 1


def bridge(imbalance):
    """alter commands that set the four bridge capacitors to an imbalance."""
    sense, reference = C0 + imbalance / 2, C0 - imbalance / 2
    return [f"alter csense_p {sense:.6g}", f"alter csense_n {sense:.6g}",
            f"alter cref_p {reference:.6g}", f"alter cref_n {reference:.6g}"]


def length(value, vdd):
    """alter commands that set the conv_len pins to a value."""
    return [f"alter vlen{bit} dc={vdd * (value >> bit & 1):g}" for bit in range(LENGTH_BITS)]


def sequence_control(imbalances, conv_len, vdd):
    """Control lines that shorten each changeover and step the bridge to the next imbalance in it.

    In the last half period of each judged conversion but the last, conv_len
    is set to the changeover's length; in the changeover's last half period
    the bridge steps and conv_len is set back. Each stop lands in the
    preamplifier reset that opens the half period. A stop stays armed once
    met, so it is deleted before the next is set. ngspice reports the first
    stop with the text that the failed dynamic gmin stepping of the operating
    point left ("Too many iterations without convergence") and the later ones
    as "pause requested"; each is the stop.
    """
    lengths = sequence_lengths(conv_len, imbalances)
    lines = []
    for index, imbalance in enumerate(imbalances[1:], start=1):
        changeover = judged(index) - 1
        lines += [f"stop when time > {change_time(changeover - 1, lengths):.7g}",
                  "run" if index == 1 else "resume",
                  "delete all",
                  *length(CHANGEOVER, vdd),
                  f"stop when time > {change_time(changeover, lengths):.7g}",
                  "resume",
                  "delete all",
                  *bridge(imbalance),
                  *length(conv_len, vdd),
                  "let changed = time[length(time) - 1]",
                  f"echo bridge at {imbalance * 1e15:+.0f} fF from $&changed s"]
    return [*lines, "resume"]


SEQUENCE = "sequence"
SPAN     = "span"


def simulate_sequence(setup, conv_len=CONV_LEN, imbalances=IMBALANCES, minutes=RUN_MINUTES, span=False):
    """One ngspice run through the imbalances in turn, and with span the span run beside it.

    Returns the log of the sequence, or with span the logs {SEQUENCE: text, SPAN: text}.
    """
    conversions = judged(len(imbalances) - 1)
    lengths = sequence_lengths(conv_len, imbalances)
    names = ", ".join(f"{imbalance * 1e15:+.0f}" for imbalance in imbalances)
    text = deck(setup, imbalances[0], conv_len, conversions, control=sequence_control(imbalances, conv_len, setup.vdd),
                title=f"conversions at dC = {names} fF in turn", lengths=lengths)
    jobs = {SEQUENCE: start(text, setup, "sequence", line_buffered=True)}
    stops = {SEQUENCE: stop_time(lengths, conversions)}
    totals = {SEQUENCE: conversions}
    print(f"ngspice run at {setup.corner} in {setup.folder}: settle, then conversions of "
          f"{', '.join(map(str, lengths))} chop periods, judged at dC = {names} fF in turn, "
          f"{stops[SEQUENCE] * 1e6:.0f} us", flush=True)
    if span:
        s, n, g = span_codes(setup.corner)
        jobs[SPAN] = start(span_deck(setup), setup, "span", line_buffered=True)
        stops[SPAN] = stop_time(SPAN_LENGTHS, len(SPAN_LENGTHS))
        totals[SPAN] = len(SPAN_LENGTHS)
        print(f"ngspice run at {setup.corner} beside it: trim codes s {s} n {n} g {g}, built-in "
              f"{BUILT_IN * 1e15:.0f} fF, settle, then conversions of {', '.join(map(str, SPAN_LENGTHS))} chop "
              f"periods at dC = {SPAN_ENDS[0] * 1e15:+.0f}, {SPAN_ENDS[0] * 1e15:+.0f}, {SPAN_ENDS[1] * 1e15:+.0f} "
              f"and {SPAN_ENDS[1] * 1e15:+.0f} fF, {stops[SPAN] * 1e6:.0f} us", flush=True)
    logs = wait(jobs, stops, totals, minutes)
    return logs if span else logs[SEQUENCE]


def sequence_counts(text, conv_len=CONV_LEN, imbalances=IMBALANCES):
    """Counts {imbalance: count} of the judged conversions, and the changeover counts.

    Each judged conversion must be of polarity +1 and each changeover of -1,
    and each changeover must end in the half period after its bridge change.
    """
    entries = measure.conversion_counts(text)
    conversions = judged(len(imbalances) - 1)
    lengths = sequence_lengths(conv_len, imbalances)
    check_sequence(entries, lengths, range(2, conversions, 2))
    counts = {imbalance: measure.count_of(entries, judged(index)) for index, imbalance in enumerate(imbalances)}
    changeovers = [measure.count_of(entries, number) for number in range(2, conversions, 2)]
    return counts, changeovers


# -----------------------------------------------------------------------------
# Ends of the span, trimmed
# -----------------------------------------------------------------------------
def span_codes(corner):
    """Trim codes (s, n, g) of a corner; a corner without a recorded trim can't run the span."""
    if corner not in SPAN_CODES:
        raise SimulationError(f"no trim codes for corner {corner}: the span run knows {', '.join(SPAN_CODES)}")
    return SPAN_CODES[corner]


def codes_lines(codes):
    """Deck lines that put the trim codes and the built-in imbalance on the bench."""
    s, n, g = codes
    return [f".param s={s} n={n} g={g} imbalance={BUILT_IN:g}"]


def span_bridge(dc):
    """alter commands that set the bridge to the built-in imbalance plus dc."""
    return bridge(BUILT_IN + dc)


def span_control(vdd):
    """Control lines of the span run: the bridge steps to the second end with conv_len 1, then conv_len goes back.

    Each stop lands in the preamplifier reset that opens the last half period
    of its conversion, as in the sequence of the judged imbalances.
    """
    return ["stop when time > " f"{change_time(SPAN_STEP, SPAN_LENGTHS):.7g}",
            "run",
            "delete all",
            *span_bridge(SPAN_ENDS[1]),
            *length(SPAN_LENGTHS[SPAN_STEP], vdd),
            "let changed = time[length(time) - 1]",
            f"echo bridge at {SPAN_ENDS[1] * 1e15:+.0f} fF from $&changed s",
            f"stop when time > {change_time(SPAN_STEP + 1, SPAN_LENGTHS):.7g}",
            "resume",
            "delete all",
            *length(CONV_LEN, vdd),
            "resume"]


def span_deck(setup):
    names = ", ".join(f"{end * 1e15:+.0f}" for end in SPAN_ENDS)
    return deck(setup, SPAN_ENDS[0], CONV_LEN, len(SPAN_LENGTHS), extra=codes_lines(span_codes(setup.corner)),
                control=span_control(setup.vdd), lengths=SPAN_LENGTHS,
                title=f"trimmed conversions at dC = {names} fF on a built-in {BUILT_IN * 1e15:.0f} fF")


def check_sequence(entries, lengths, steps):
    """Refuse a run whose polarities do not alternate from +1, or whose steps end elsewhere.

    steps are the conversions in whose last half period a stop changed the
    bench; each must end within the half period after its stop.
    """
    measure.count_of(entries, len(lengths))
    for number, polarity, _, stamp in entries[:len(lengths)]:
        wanted = 1 if number % 2 else -1
        if polarity != wanted:
            raise measure.MeasureError(f"conversion {number} is of polarity {polarity:+d}, not {wanted:+d}")
        if number in steps:
            lead = stamp * 1e-9 - change_time(number, lengths)
            if not 0 < lead < transfer.HALF_PERIOD * transfer.CLOCK_PERIOD:
                raise measure.MeasureError(f"conversion {number} ended {lead * 1e9:.0f} ns after its bridge change, "
                                           f"not within its last half period")


def span_figures(text):
    """Counts, overload flags and longest runs of the span run's conversions."""
    entries = measure.conversion_counts(text)
    check_sequence(entries, SPAN_LENGTHS, (SPAN_STEP, SPAN_STEP + 1))
    total = len(SPAN_LENGTHS)
    counts = [entry[2] for entry in entries[:total]]
    flags = measure.conversion_flags(text)[:total]
    runs = measure.conversion_runs(text)[:total]
    return counts, flags, runs


def show_span(counts, flags, runs):
    ends = [SPAN_ENDS[0], SPAN_ENDS[0], SPAN_ENDS[1], SPAN_ENDS[1]]
    for number, (end, chops, count, flag, run) in enumerate(zip(ends, SPAN_LENGTHS, counts, flags, runs), start=1):
        print(f"* span conversion {number}  dC {end * 1e15:+4.0f} fF  {chops} chop period(s)  count {count:+4d}  "
              f"ovr {int(flag)}  longest run {run}")
    print(f"span_overload = {sum(flags)}")
    print(f"span_run = {max(runs)}")
    print(f"span_run_margin = {RUN_LIMIT - 1 - max(runs)}")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def show(counts, conv_len):
    """Print the rows' figures of one set of counts {imbalance: count} per conversion."""
    for imbalance in IMBALANCES:
        ideal = transfer.ideal_count(imbalance, conv_len)
        found = "  ".join(f"{each[imbalance]:+4d}" for each in counts)
        print(f"* dC {imbalance * 1e15:+5.0f} fF  ideal {ideal:+7.2f}  count {found}")
    print(f"count_error = {measure.count_error(counts[0], conv_len):.3f}")
    print(f"order_margin = {measure.order_margin(counts[0])}")
    for number, each in enumerate(counts[1:], start=2):
        print(f"count_error_{number} = {measure.count_error(each, conv_len):.3f}")
        print(f"order_margin_{number} = {measure.order_margin(each)}")


def run(setup, conv_len=CONV_LEN, conversions=1, minutes=40):
    logs = simulate(setup, conv_len, conversions, minutes)
    return {imbalance: measure.conversion_counts(text) for imbalance, text in logs.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/conversion")))
    parser.add_argument("--conv-len", type=int, default=CONV_LEN)
    parser.add_argument("--conversions", type=int)
    args = parser.parse_args(argv)
    if args.conversions is not None and args.conversions < 1:
        parser.error("--conversions takes 1 or more")

    setup = Setup(Path(args.folder).resolve(), args.corner)
    try:
        if args.conversions is None:
            logs = simulate_sequence(setup, args.conv_len, span=True)
            counts, changeovers = sequence_counts(logs[SEQUENCE], args.conv_len)
            counts = [counts]
            span = span_figures(logs[SPAN])
        else:
            results = run(setup, args.conv_len, args.conversions)
            counts = [{imbalance: measure.count_of(entries, number) for imbalance, entries in results.items()}
                      for number in range(1, args.conversions + 1)]
    except (SimulationError, measure.MeasureError) as error:
        print(f"conversion failed: {error}", file=sys.stderr)
        return 1

    if args.conversions is None:
        print(f"* judged conversions 1, 3, 5 (polarity +1, {args.conv_len} chop periods); changeovers 2, 4 "
              f"(polarity -1, {CHANGEOVER} chop period) count "
              f"{'  '.join(f'{count:+d}' for count in changeovers)}")
    show(counts, args.conv_len)
    if args.conversions is None:
        show_span(*span)
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
