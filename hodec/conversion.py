# =============================================================================
# conversion.py        HODEC transistor-level conversion bench
# =============================================================================
"""Whole circuit with the control logic in d_cosim, at three imbalances.

Each imbalance is one ngspice run: reset, the settle of 8 chop periods, then
conv_len chop periods for each conversion. The three runs go in parallel.
The figures are those of the first conversion; with --conversions the counts
of the later ones are printed and judged too.
"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

from . import measure, transfer
from .ngspice import LONG_RUN_OPTIONS, ROOT, Setup, SimulationError, cpu_minutes, finish, start

IMBALANCES = (-400e-15, 0.0, 400e-15)
CONV_LEN   = 4
RESET_END  = 2e-6
COSIM      = ROOT / "build/rtl/hodec_cosim.vvp"

POLL_SECONDS     = 2
PROGRESS_SECONDS = 30
REFERENCE        = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


def stop_time(conv_len, conversions):
    chops = transfer.SETTLE_CHOPS + conversions * conv_len
    return RESET_END + chops * transfer.CHOP_PERIOD * transfer.CLOCK_PERIOD + 2e-6


def harness(setup):
    """The bench circuit with the logic's image linked into the run folder."""
    if not COSIM.exists():
        raise SimulationError(f"{COSIM} is missing: run make rtl")
    link = setup.folder / "hodec_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    text = (ROOT / "benches/harness.spice").read_text()
    return text.replace("$ROOT/build/rtl/hodec_cosim.vvp", "./hodec_cosim.vvp")


def deck(setup, imbalance, conv_len, conversions, extra=()):
    return "\n".join([
        f"conversion at dC = {imbalance * 1e15:g} fF",
        *setup.includes(),
        f'.include "{ROOT / "spice/hodec_core.spice"}"',
        f'.include "{ROOT / "benches/environment.spice"}"',
        harness(setup),
        *extra,
        f".param dc={imbalance:g} conv_len={conv_len} reset_end={RESET_END:g}",
        LONG_RUN_OPTIONS,
        f".tran 20n {stop_time(conv_len, conversions):g} 0 50n",
        ".save v(xcore.vint) v(xcore.vx) v(CMP)",
        ".control", "run", ".endc",
        ".end",
    ]) + "\n"


def label(imbalance):
    return f"dC {imbalance * 1e15:+.0f} fF"


def follow(jobs, stop, conversions, minutes):
    """Wait for the runs {label: (process, log)}, printing each conversion as it ends and the simulated time."""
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
            done = f"{100 * float(reached[-1]) / stop:.0f}%, " if reached else ""
            progress.append(f"{name} {done}{len(lines)} of {conversions} conversions")
        if not any(running):
            return True
        if time.monotonic() - reported >= PROGRESS_SECONDS:
            print(f"  simulated: {', '.join(progress)}", flush=True)
            reported = time.monotonic()
    return False


def simulate(setup, conv_len=CONV_LEN, conversions=1, minutes=40, imbalances=IMBALANCES, extra=()):
    """Run one ngspice process per imbalance and return the logs {imbalance: text}."""
    jobs = {}
    for imbalance in imbalances:
        name = f"dc{imbalance * 1e15:+.0f}fF"
        jobs[imbalance] = start(deck(setup, imbalance, conv_len, conversions, extra), setup, name,
                                line_buffered=True)
    print(f"{len(jobs)} ngspice runs at {setup.corner} in {setup.folder}, {conversions} conversion(s) of "
          f"{conv_len} chop periods after the settle, {stop_time(conv_len, conversions) * 1e6:.0f} us each",
          flush=True)
    try:
        ended = follow({label(imbalance): job for imbalance, job in jobs.items()},
                       stop_time(conv_len, conversions), conversions, minutes)
        logs = {imbalance: finish(process, log, minutes if ended else 0)
                for imbalance, (process, log) in jobs.items()}
    finally:
        for process, _ in jobs.values():
            if process.poll() is None:
                process.kill()
    return logs


def run(setup, conv_len=CONV_LEN, conversions=1, minutes=40):
    logs = simulate(setup, conv_len, conversions, minutes)
    return {imbalance: measure.conversion_counts(text) for imbalance, text in logs.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/conversion")))
    parser.add_argument("--conv-len", type=int, default=CONV_LEN)
    parser.add_argument("--conversions", type=int, default=1)
    args = parser.parse_args(argv)
    if args.conversions < 1:
        parser.error("--conversions takes 1 or more")

    setup = Setup(Path(args.folder).resolve(), args.corner)
    try:
        results = run(setup, args.conv_len, args.conversions)
        counts = [{imbalance: measure.count_of(entries, number) for imbalance, entries in results.items()}
                  for number in range(1, args.conversions + 1)]
    except (SimulationError, measure.MeasureError) as error:
        print(f"conversion failed: {error}", file=sys.stderr)
        return 1

    for imbalance in IMBALANCES:
        ideal = transfer.ideal_count(imbalance, args.conv_len)
        found = "  ".join(f"{each[imbalance]:+4d}" for each in counts)
        print(f"* dC {imbalance * 1e15:+5.0f} fF  ideal {ideal:+7.2f}  count {found}")
    print(f"count_error = {measure.count_error(counts[0], args.conv_len):.3f}")
    print(f"order_margin = {measure.order_margin(counts[0])}")
    for number, each in enumerate(counts[1:], start=2):
        print(f"count_error_{number} = {measure.count_error(each, args.conv_len):.3f}")
        print(f"order_margin_{number} = {measure.order_margin(each)}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
