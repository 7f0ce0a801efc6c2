# =============================================================================
# logic.py             logic bench and reset test in Icarus
# =============================================================================
"""The conversion control around the real-number model, judged against the
ideal transfer, and the reset test. Prints failures and unknown_outputs."""
import argparse
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from . import transfer
from .ngspice import cpu_minutes

ROOT   = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests/cases/model_typical.params"
RTL    = ROOT / "rtl/hodec_ctrl.sv"
MODEL  = ROOT / "model/hodec_model.sv"
BENCH  = ROOT / "tb/hodec_ctrl_tb.sv"
RESET  = ROOT / "tb/hodec_reset_tb.sv"
SEED   = 1

# -----------------------------------------------------------------------------
# Tolerances
# -----------------------------------------------------------------------------
# Quantization of a first-order loop leaves two decisions in the count, and
# two decisions at the middle weight in the window. The model's trimmed gain
# and offset may sit anywhere inside the specification's limits.
QUANTIZATION = 2                         # decisions
GAIN_LIMIT   = 0.01                      # of the input
OFFSET_LIMIT = 0.006 * transfer.SPAN     # F
FULL_SCALE   = transfer.SPAN / 2


def allowance(dc):
    return GAIN_LIMIT * abs(dc) + OFFSET_LIMIT


def count_tolerance(dc, conv_len):
    return QUANTIZATION + transfer.ideal_count(allowance(dc), conv_len)


def data_tolerance(dc, conv_len):
    return QUANTIZATION * transfer.DECISIONS * conv_len + transfer.ideal_data(allowance(dc), conv_len)


# -----------------------------------------------------------------------------
# Bench output
# -----------------------------------------------------------------------------
class BenchError(Exception):
    pass


Conversion = namedtuple("Conversion", "number conv_len imbalance previous count data drdy ovr pulse")
Pulse      = namedtuple("Pulse", "level first last")      # samples first to last - 1 at level

CONVERSION = re.compile(
    r"^conversion (\d+) conv_len (\d+) imbalance (\S+) previous (\S+) count (-?\d+) data (-?\d+) drdy ([01]) "
    r"ovr ([01])(?: pulse (\S+) from (\d+) to (\d+))?$")
RESTART = re.compile(r"^restart after (reset|stop)$")
FIGURE  = re.compile(r"^(failures|unknown_outputs) = (\d+)$")


def parse(text):
    """Runs (lists of conversions between restarts) and the bench's own figures."""
    runs, figures = [], {}
    for line in text.splitlines():
        line = line.strip()
        if RESTART.match(line):
            runs.append([])
        elif line.startswith("conversion "):
            found = CONVERSION.match(line)
            if not found or not runs:
                raise BenchError(f"unparsed conversion line: {line}")
            number, conv_len, imbalance, previous, count, data, drdy, ovr, level, first, last = found.groups()
            pulse = Pulse(float(level), int(first), int(last)) if level is not None else None
            if pulse and not 0 < pulse.first < pulse.last < 2 * int(conv_len):
                raise BenchError(f"pulse outside its conversion: {line}")
            runs[-1].append(Conversion(int(number), int(conv_len), float(imbalance), float(previous),
                                       int(count), int(data), drdy == "1", ovr == "1", pulse))
        elif FIGURE.match(line):
            name, value = FIGURE.match(line).groups()
            figures[name] = int(value)
    if "failures" not in figures:
        raise BenchError("the bench printed no failures line")
    if not any(runs):
        raise BenchError("the bench printed no conversion")
    return runs, figures


# -----------------------------------------------------------------------------
# Judgement against the ideal transfer
# -----------------------------------------------------------------------------
def overloaded(dc):
    # printed to seven digits, so a full-scale input stays inside
    return abs(dc) > FULL_SCALE * (1 + 1e-6)


# A sample carries at most six decisions, about 0.62 pF of input, so beyond
# RAILING every decision goes one way once the integrator has turned, and a
# run of 24 (four samples) is surely reached within RAILED_SAMPLES samples,
# also when the sign of the loop's input turns at a conversion boundary.
# Inside the span the loop leaves its rail within RECOVERY_SAMPLES, and no
# run inside the span reaches 24.
RAILING          = 0.65e-12   # F
RAILED_SAMPLES   = 6
RECOVERY_SAMPLES = 20


def samples_of(this):
    """The input of each sample of a conversion, a pulse included."""
    levels = [this.imbalance] * (2 * this.conv_len)
    if this.pulse:
        levels[this.pulse.first:this.pulse.last] = [this.pulse.level] * (this.pulse.last - this.pulse.first)
    return levels


def over_states(run):
    """For each conversion of a run: True when a one-way run surely reaches the
    limit in it, False when none can, None when the inputs leave it open."""
    states = []
    inside = None                    # samples inside the span since the last beyond it; None from the reset
    for this in run:
        levels = samples_of(this)
        longest = beyond = 0
        for level in levels:
            longest = longest + 1 if abs(level) >= RAILING else 0
            beyond = max(beyond, longest)
        recovered = inside is None or inside >= RECOVERY_SAMPLES
        if beyond >= RAILED_SAMPLES:
            states.append(True)
        elif recovered and not any(overloaded(level) for level in levels):
            states.append(False)
        else:
            states.append(None)
        for level in levels:
            inside = 0 if overloaded(level) else (None if inside is None else inside + 1)
    return states


def expected_flag(states, index):
    """ovr of the word at index: set when its conversion or one of the two
    before it overloaded, clear when none can have, None when left open."""
    window = states[max(0, index - 2):index + 1]
    if any(state is True for state in window):
        return True
    if all(state is False for state in window):
        return False
    return None


def judge(runs):
    """Failure messages, and how many conversions each kind of check covered."""
    failures = []
    covered = {"count": 0, "data": 0, "overload count": 0, "overload data": 0, "recovery": 0,
               "ovr set": 0, "ovr clear": 0, "pulse": 0}

    for run in runs:
        last = None
        states = over_states(run)
        for index, this in enumerate(run):
            length, dc = this.conv_len, this.imbalance
            tag = f"conversion {this.number} at {dc * 1e15:.0f} fF, conv_len {length}"

            flag = expected_flag(states, index)
            if flag is not None:
                covered["ovr set" if flag else "ovr clear"] += 1
                if this.ovr != flag:
                    failures.append(f"{tag}: ovr {int(this.ovr)}, expected {int(flag)}")

            if this.pulse:
                # a pulse moves the count by its own charge, which the bench
                # does not judge; its conversion serves the overload flag
                covered["pulse"] += 1

            elif last is not None and last.pulse:
                # the word averages the pulsed conversion, and after an
                # overload pulse the integrator may carry its swing
                covered["recovery"] += 1

            elif overloaded(dc):
                sign = 1 if dc > 0 else -1
                least = transfer.ideal_count(FULL_SCALE, length) - count_tolerance(FULL_SCALE, length)
                covered["overload count"] += 1
                if sign * this.count < least:
                    failures.append(f"{tag}: count {this.count} short of full scale ({least:.1f})")
                if this.drdy and last is not None and overloaded(last.imbalance) and last.imbalance * dc > 0:
                    least = transfer.ideal_data(FULL_SCALE, length) - data_tolerance(FULL_SCALE, length)
                    covered["overload data"] += 1
                    if sign * this.data < least:
                        failures.append(f"{tag}: data {this.data} short of full scale ({least:.0f})")

            elif last is not None and overloaded(last.imbalance):
                # the first conversion back inside the span may carry the
                # integrator's swing
                covered["recovery"] += 1

            else:
                expected = transfer.ideal_count(dc, length)
                covered["count"] += 1
                if abs(this.count - expected) > count_tolerance(dc, length):
                    failures.append(f"{tag}: count {this.count}, ideal {expected:.2f}")
                if this.drdy:
                    expected = (transfer.ideal_data(this.previous, length) + transfer.ideal_data(dc, length)) / 2
                    tolerance = max(data_tolerance(this.previous, length), data_tolerance(dc, length))
                    covered["data"] += 1
                    if abs(this.data - expected) > tolerance:
                        failures.append(f"{tag}: data {this.data}, ideal {expected:.1f}")
            last = this

    missing = [kind for kind, number in covered.items() if number == 0]
    if missing:
        raise BenchError(f"no conversion covered: {', '.join(missing)}")
    return failures, covered


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def compile_and_run(folder, name, sources, plusargs=()):
    image = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{built.stderr[-2000:]}")
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name} run failed:\n{(done.stdout + done.stderr)[-2000:]}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=PARAMS, help="model parameter file")
    parser.add_argument("--folder", type=Path, default=None, help="work folder")
    parser.add_argument("--seed", type=int, default=SEED, help="model noise seed")
    args = parser.parse_args(argv)

    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = args.params.resolve()

    try:
        if not params.exists():
            raise BenchError(f"{params} is missing")
        text = compile_and_run(folder, "logic", [RTL, MODEL, BENCH],
                               [f"+model_params={params}", f"+model_seed={args.seed}"])
        runs, figures = parse(text)
        failures, covered = judge(runs)

        reset_text = compile_and_run(folder, "reset", [RTL, RESET])
        unknown = re.findall(r"(?m)^unknown_outputs = (\d+)$", reset_text)
        if len(unknown) != 1:
            raise BenchError("the reset test printed no single unknown_outputs line")
        reset_failures = re.findall(r"(?m)^failures = (\d+)$", reset_text)
        if len(reset_failures) != 1:
            raise BenchError("the reset test printed no single failures line")
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for message in failures:
        print(f"FAIL {message}")
    for line in (text + reset_text).splitlines():
        if line.startswith("FAIL"):
            print(line)
    print("checked " + ", ".join(f"{kind} {number}" for kind, number in covered.items()))
    print(f"failures = {figures['failures'] + len(failures) + int(reset_failures[0])}")
    print(f"unknown_outputs = {unknown[0]}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
