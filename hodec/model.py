# =============================================================================
# model.py             HODEC real-number model, runs and bench
# =============================================================================
"""The real-number model in Icarus, and the model bench at a corner.

The bench simulates each block at the corner, writes the model's parameter
file, runs the model with the control logic, and compares its integrator step
per chop period with a front-end run on transistors. The model's noise is an
estimate from .noise and kT/C of each block, because ngspice has no periodic
noise analysis.
"""
import argparse
import math
import os
import subprocess
import sys
import threading
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import blocks, measure, transfer, trim
from .ngspice import ROOT, Setup, SimulationError, cpu_minutes
from .session import Session

SOURCES    = [ROOT / "model/hodec_model.sv", ROOT / "rtl/hodec_ctrl.sv", ROOT / "model/hodec_model_tb.sv"]
PARAMETERS = ("vref", "offset_step", "gain_capacitor_fixed", "gain_capacitor_unit", "preamp_input_capacitance",
              "preamp_open_gain", "preamp_compression", "preamp_track_time_constant", "preamp_reset_time_constant",
              "preamp_offset", "preamp_noise", "preamp_reset_noise", "demod_capacitor", "demod_noise",
              "dac_up_current", "dac_down_current", "dac_up_noise_density", "dac_down_noise_density",
              "dac_up_flicker", "dac_down_flicker", "dac_loop_noise_density", "dac_loop_bandwidth",
              "dac_loop_flicker",
              "integrator_capacitor", "integrator_node_capacitance", "integrator_open_gain", "integrator_offset",
              "integrator_swing_low", "integrator_swing_high", "integrator_noise", "integrator_flicker",
              "comparator_offset", "common_mode")

CONV_LEN     = 1000
MID_CODES    = (0, 0, 32)          # offset sign, offset code, gain code
STEP_POINTS  = (-400e-15, 0.0, 400e-15)
INL_POINTS   = tuple(np.linspace(-transfer.SPAN / 2, transfer.SPAN / 2, measure.INL_INPUTS))
DISCARD      = 1
JOBS         = 3
MINUTES      = 20

Output = namedtuple("Output", "imbalance count data weighted ovr")


class ModelError(RuntimeError):
    """A model run that did not compile, stopped early or printed garbage."""


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------
def write_parameters(path, values, header=()):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {line}" for line in header]
    lines += [f"{name:<30} = {values[name]:.6e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line {line!r}") from None
        if not equals:
            raise ModelError(f"{path}:{number}: unparsed line {line!r}")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"{path}: parameters missing: {', '.join(missing)}")
    return values


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def compile_model(folder):
    """Compile the model, the control logic and the driver into folder, unless it holds a newer image."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "hodec_model.vvp"
    # A kept folder must not run an image older than its sources.
    if not image.exists() or image.stat().st_mtime < max(source.stat().st_mtime for source in SOURCES):
        done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not image.exists():
            raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def split(entries, jobs):
    """Indices of (imbalance, conversions) entries in jobs groups of about equal run time.

    Each imbalance after the first also runs the discarded conversions.
    """
    groups = [[] for _ in range(min(jobs, len(entries)))]
    loads = [0] * len(groups)
    for index in sorted(range(len(entries)), key=lambda index: -entries[index][1]):
        least = loads.index(min(loads))
        groups[least].append(index)
        loads[least] += entries[index][1] + DISCARD
    return [sorted(group) for group in groups if group]


def parse_outputs(text, entries):
    """Outputs of one driver run, checked against the inputs it was given."""
    found = []
    done = None
    for line in text.splitlines():
        if line.startswith("model output "):
            fields = line.split()
            if len(fields) != 8 or fields[7] not in ("0", "1"):
                raise ModelError(f"garbled output line {line!r}")
            index, imbalance, count, data = int(fields[2]), float(fields[3]), int(fields[4]), int(fields[5])
            weighted, ovr = int(fields[6]), fields[7] == "1"
            if not 0 <= index < len(entries) or not math.isclose(imbalance, entries[index][0], abs_tol=1e-20,
                                                                 rel_tol=1e-5):
                raise ModelError(f"output for an input that was not given: {line!r}")
            found.append((index, Output(entries[index][0], count, data, weighted, ovr)))
        elif line.startswith("model done "):
            done = int(line.split()[2])
    if done != len(entries):
        raise ModelError(f"the run finished {done} of {len(entries)} inputs")
    outputs = [[] for _ in entries]
    for index, output in found:
        outputs[index].append(output)
    for (imbalance, conversions), got in zip(entries, outputs):
        if len(got) != conversions:
            raise ModelError(f"input {imbalance:.3g} F gave {len(got)} outputs, not {conversions}")
    return outputs


def parse_longest(text, entries):
    """The longest one-way run of decisions over the outputs of each input of one driver run."""
    found = {}
    for line in text.splitlines():
        if line.startswith("model longest_run "):
            fields = line.split()
            if len(fields) != 4:
                raise ModelError(f"garbled longest-run line {line!r}")
            index, length = int(fields[2]), int(fields[3])
            if not 0 <= index < len(entries) or not 0 <= length <= 24:
                raise ModelError(f"longest run for an input that was not given: {line!r}")
            found[index] = length
    if sorted(found) != list(range(len(entries))):
        raise ModelError(f"longest runs printed for {len(found)} of {len(entries)} inputs")
    return [found[index] for index in range(len(entries))]


def run(parameters, imbalances, conv_len=CONV_LEN, conversions=4, codes=MID_CODES, seed=1, folder=None,
        noise=True, jobs=JOBS, longest=None, discard=DISCARD):
    """Run the model at each imbalance (F) and return a list of Outputs for each.

    parameters is a parameter file. conversions is the number of outputs kept
    at each imbalance, one number or one for each. The runs are split over
    jobs processes, each with its own seed. A list given as longest gets the
    longest one-way run of decisions at each imbalance (24 is the detector's
    limit, at which the logic holds its count). discard outputs are skipped
    after each change of the imbalance.
    """
    folder = Path(folder or ROOT / "build/model/runs")
    image = compile_model(folder)
    counts = conversions if isinstance(conversions, (list, tuple)) else [conversions] * len(imbalances)
    entries = list(zip(imbalances, counts))
    sign, offset, gain = codes
    started = []
    for number, indices in enumerate(split(entries, jobs)):
        group = [entries[index] for index in indices]
        inputs = folder / f"inputs_{number}.txt"
        inputs.write_text("".join(f"{imbalance:.9e} {count}\n" for imbalance, count in group))
        arguments = ["vvp", "-n", str(image), f"+model_params={Path(parameters).resolve()}", f"+inputs={inputs}",
                     f"+conv_len={conv_len}", f"+offset_sign={sign}", f"+offset_code={offset}",
                     f"+gain_code={gain}", f"+discard={discard}", f"+model_seed={seed + number}",
                     f"+model_noise={1 if noise else 0}"]
        log = open(folder / f"run_{number}.log", "w")
        started.append((indices, group, subprocess.Popen(arguments, stdout=log, stderr=subprocess.STDOUT), log))

    results = [None] * len(entries)
    runs_found = [None] * len(entries)
    for indices, group, process, log in started:
        try:
            code = process.wait(timeout=60 * MINUTES)
        except subprocess.TimeoutExpired:
            process.kill()
            raise ModelError(f"the model ran over {MINUTES} minutes") from None
        log.close()
        text = Path(log.name).read_text()
        if code != 0 or "FATAL" in text.upper():
            raise ModelError(f"{log.name}: the model stopped:\n{text[-2000:]}")
        for index, outputs in zip(indices, parse_outputs(text, group)):
            results[index] = outputs
        if longest is not None:
            for index, length in zip(indices, parse_longest(text, group)):
                runs_found[index] = length
    if longest is not None:
        longest[:] = runs_found
    return results


def chop_step(outputs, conv_len):
    """Integrator step per chop period in DAC steps from the mean data word, data / 3 L^2."""
    return float(np.mean([output.data for output in outputs])) * 2 / (transfer.DECISIONS * conv_len ** 2)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
class StepFront(trim.MeasureFront):
    """The trim's measurement frames, keeping the up and down DAC steps apart."""

    def __init__(self, *args, **keywords):
        self.dac_steps = []
        super().__init__(*args, **keywords)

    def dac(self, times, vint):
        before, middle, after = trim.dac_window(self.schedule.dac_half(self.index - 1))
        up = measure.step(times, vint, before, middle)
        down = measure.step(times, vint, middle, after)
        self.dac_steps.append((up, down))
        return measure.dac_step(up, down)


def transistor_steps(setup):
    """S at each step point, codes at mid range, and the mean up and down DAC steps (V)."""
    session = Session(setup.folder / "front.log", setup.init_lines())
    try:
        front = StepFront(session, setup, setup.header, len(STEP_POINTS))
        sign, offset, gain = MID_CODES
        steps = {dc: front.evaluate(dc - trim.IMBALANCE, sign, offset, gain) for dc in STEP_POINTS}
    finally:
        session.close()
    up = -float(np.mean([up for up, _ in front.dac_steps]))
    down = float(np.mean([down for _, down in front.dac_steps]))
    return steps, up, down


def block_parameters(setup, after=None):
    """Block decks and then after(values) in a second thread while the front end runs here.

    The model runs need the block parameters only, so they start as soon as
    the parameter file is written, beside the front-end session. Returns the
    parameter entries, the current checks, S of the transistors and what
    after returned.
    """
    characterized = blocks.Blocks(setup)
    characterized.start_comparator()
    found, failures = {}, []

    def run_blocks():
        try:
            characterized.start(transfer.VREF * transfer.CLOCK_HZ * transfer.CR / transfer.MIRROR)
            found["values"], found["checks"] = characterized.parameters()
            if after:
                found["after"] = after(found["values"])
        except Exception as error:
            failures.append(error)

    worker = threading.Thread(target=run_blocks)
    worker.start()
    try:
        steps, up, down = transistor_steps(setup)
    finally:
        worker.join()
    if failures:
        raise failures[0]
    values, checks = found["values"], found["checks"]
    cint = values["integrator_capacitor"]
    checks["front_up_current"] = up * cint / transfer.CLOCK_PERIOD
    checks["front_down_current"] = down * cint / transfer.CLOCK_PERIOD
    return values, checks, steps, found.get("after")


def header_lines(setup, params_only):
    command = "python3 -m hodec.model" + (" --params-only" if params_only else "")
    return [f"HODEC model parameters at corner {setup.corner} ({setup.vdd:g} V, {setup.temp:g} C), written by {command}",
            "Block simulations at the corner. The noise entries are estimates from .noise and kT/C,",
            "because ngspice has no periodic noise analysis. SI units."]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/model")))
    parser.add_argument("--params-only", action="store_true", help="stop after writing the parameter file")
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED", "1") or 1))
    args = parser.parse_args(argv)

    setup = Setup(Path(args.folder).resolve(), args.corner)
    path = setup.folder / "model.params"

    # INL inputs, then the resolution inputs, whose first outputs also serve as INL points
    inl_only = [dc for dc in INL_POINTS if not any(math.isclose(dc, point, abs_tol=1e-18) for point in STEP_POINTS)]
    entries = [(dc, 1) for dc in inl_only] + [(dc, measure.RESOLUTION_OUTPUTS) for dc in STEP_POINTS]

    def convert(values):
        write_parameters(path, values, header_lines(setup, args.params_only))
        if args.params_only:
            return None
        return run(path, [dc for dc, _ in entries], CONV_LEN, [count for _, count in entries], MID_CODES, args.seed,
                   setup.folder / "model")

    try:
        values, checks, transistors, outputs = block_parameters(setup, convert)
        print(f"* parameter file {path}")
        print("* the model noise is an estimate from .noise and kT/C at the corner, because ngspice has no "
              "periodic noise analysis")
        for name, value in checks.items():
            where = ("from the front-end DAC steps, Cint over one clock" if name.startswith("front")
                     else "at the nominal gate bias of the noise deck")
            print(f"* {name} {value * 1e9:.2f} nA {where}")
        print(f"* dac_up_current {values['dac_up_current'] * 1e9:.2f} nA and dac_down_current "
              f"{values['dac_down_current'] * 1e9:.2f} nA from the running reference loop")
        if args.params_only:
            print(f"cpu_min = {cpu_minutes():.2f}")
            return 0

        inl_points = sorted((dc, got[0].data) for (dc, _), got in zip(entries, outputs))
        noise_runs = {dc: got for (dc, count), got in zip(entries, outputs) if count > 1}

        slope, _ = measure.best_line(inl_points)
        inl = measure.inl_pct(inl_points)
        resolution = measure.resolution_bits({dc: [output.data for output in got] for dc, got in noise_runs.items()},
                                             slope)
        word_bits = {dc: measure.input_bits([output.data for output in got], slope) for dc, got in noise_runs.items()}
        conversion_bits = {dc: measure.conversion_bits([output.weighted for output in got], slope)
                           for dc, got in noise_runs.items()}
        model_steps = {dc: chop_step(got, CONV_LEN) for dc, got in noise_runs.items()}
        step_error = measure.step_error_pct(model_steps, transistors)
    except (SimulationError, measure.MeasureError, ModelError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    for dc in STEP_POINTS:
        print(f"* dC {dc * 1e15:+5.0f} fF  S model {model_steps[dc]:+8.4f}  transistors {transistors[dc]:+8.4f}")
    # At 0 fF the spread is set by the idle pattern of the first-order loop
    # (HODEC architecture, section 8.1), at the span ends by the noise.
    for dc in STEP_POINTS:
        spread = 2 ** -word_bits[dc] * transfer.SPAN * 1e18
        print(f"* dC {dc * 1e15:+5.0f} fF  resolution {word_bits[dc]:.4f} bits ({spread:.1f} aF rms of "
              f"{measure.RESOLUTION_OUTPUTS} data words), one conversion's weighted sum {conversion_bits[dc]:.4f} bits")
    print(f"resolution_bits = {resolution:.4f}")
    print(f"inl_pct = {inl:.5f}")
    print(f"step_error_pct = {step_error:.4f}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
