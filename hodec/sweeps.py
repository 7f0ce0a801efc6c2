# =============================================================================
# sweeps.py            HODEC model sweeps recorded outside CI
# =============================================================================
"""Sweeps of the real-number model, written to records/ as CSV."""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure, model, search, transfer
from .ngspice import ROOT, cpu_minutes

# Corners of records/temperature.toml and their temperatures
TEMPERATURES = {"tt_minus20": -20, "tt_0": 0, "tt_25": 25, "tt_50": 50, "tt_85": 85}
TRIM_CORNER  = "tt_25"
PARAMS_RUN   = ROOT / "build/records/temperature/spec/model_params"

RECORDS             = ROOT / "records"
PARAMS              = PARAMS_RUN / TRIM_CORNER / "model.params"
WORK                = ROOT / "build/sweeps"
SEED                = 1
BUILT_IN            = 500e-15      # bridge imbalance that the trim cancels
CONV_LEN            = 1000         # 100 Hz
OFFSET_BITS         = 6
GAIN_BITS           = 6
INL_POINTS          = 101
RESOLUTION_LENGTHS  = (100, 200, 500, 1000, 2000)
TRIM_OUTPUTS        = 2
BUDGET_PARAMS       = ROOT / "tests/cases/model_typical.params"
BUDGET_OUTPUTS      = 64
BUDGET_SEED         = 7
# Each block's noise entries, set to zero in turn. The model has no
# comparator noise: its decisions are shaped by the loop like quantization,
# so the comparator's row says so and is not run.
BUDGET_BLOCKS = {
    "preamplifier":     ("preamp_noise", "preamp_reset_noise"),
    "demodulator":      ("demod_noise",),
    "integrator":       ("integrator_noise", "integrator_flicker"),
    "slope sources":    ("dac_up_noise_density", "dac_down_noise_density", "dac_up_flicker", "dac_down_flicker"),
    "reference loop":   ("dac_loop_noise_density", "dac_loop_flicker"),
    "comparator":       (),
}
TEMPERATURE_OUTPUTS = 4
JOBS                = 2


class SweepError(RuntimeError):
    """A sweep that could not form its figures."""


# -----------------------------------------------------------------------------
# Figures from data words
# -----------------------------------------------------------------------------
def data_per_farad(conv_len):
    return transfer.ideal_data(transfer.SPAN, conv_len) / transfer.SPAN


def offset_pct(words, conv_len):
    """Mean data at zero signal as a share of the span."""
    if len(words) == 0:
        raise SweepError("no data words at zero signal")
    return 100 * float(np.mean(words)) / (data_per_farad(conv_len) * transfer.SPAN)


def gain_error_pct(low_words, high_words, conv_len):
    """Step of the mean data across the span against the ideal step, less one, in percent."""
    if len(low_words) == 0 or len(high_words) == 0:
        raise SweepError("no data words at an end of the span")
    step = float(np.mean(high_words) - np.mean(low_words))
    return 100 * (step / (data_per_farad(conv_len) * transfer.SPAN) - 1)


def inl_curve(points):
    """Deviation of each (dc, data) point from the best straight line, as a share of the span.

    The largest of them is the model bench's inl_pct.
    """
    slope, intercept = measure.best_line(points)
    if slope <= 0:
        raise SweepError("the data word does not rise across the inputs")
    dc, data = np.asarray(points, dtype=float).T
    return 100 * (data - (slope * dc + intercept)) / slope / transfer.SPAN


def noise_af(words, conv_len):
    """Deviation of each word from their mean, in attofarads of dC on the ideal transfer."""
    words = np.asarray(words, dtype=float)
    if words.size < 2:
        raise SweepError("noise needs two or more words")
    return (words - words.mean()) / data_per_farad(conv_len) * 1e18


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------
class Part:
    """One parameter file of the model with the codes it is run at."""

    def __init__(self, params, folder, noise=True, seed=SEED, jobs=JOBS):
        self.params = Path(params)
        if not self.params.exists():
            raise SweepError(f"{self.params} is missing")
        self.folder = Path(folder)
        self.noise = noise
        self.seed = seed
        self.jobs = jobs
        self.offset_sign, self.offset_code, self.gain_code = 0, 0, 32

    def codes(self):
        return self.offset_sign, self.offset_code, self.gain_code

    def words(self, imbalances, outputs, conv_len=CONV_LEN):
        """Data words {imbalance: [data, ...]} with the codes held, in the order given."""
        imbalances = list(imbalances)
        results = model.run(self.params, imbalances, conv_len, outputs, self.codes(), self.seed, self.folder,
                            noise=self.noise, jobs=self.jobs)
        return {imbalance: [output.data for output in got] for imbalance, got in zip(imbalances, results)}


def trim(part, outputs=TRIM_OUTPUTS):
    """Binary search of the offset code, then the gain code, at the trim imbalance."""
    def offset_error(sign, code):
        part.offset_sign, part.offset_code = sign, code
        return offset_pct(part.words([BUILT_IN], outputs)[BUILT_IN], CONV_LEN)

    sign, code, residue, _ = search.signed_search(offset_error, OFFSET_BITS)
    part.offset_sign, part.offset_code = sign, code

    ends = (BUILT_IN - transfer.SPAN / 2, BUILT_IN + transfer.SPAN / 2)

    def gain_error(code):
        part.gain_code = code
        words = part.words(ends, outputs)
        return gain_error_pct(words[ends[0]], words[ends[1]], CONV_LEN)

    gain_code, gain_residue, _ = search.binary_search(gain_error, GAIN_BITS, rising=False)
    part.gain_code = gain_code
    return residue, gain_residue


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
def write_records(name, command, header, rows, notes=()):
    path = RECORDS / name
    lines = [f"# {name}: generated by `{command}` from the real-number model, do not edit",
             *(f"# {note}" for note in notes), ",".join(header)]
    lines += [",".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def codes_note(part):
    return (f"codes offset sign {part.offset_sign} code {part.offset_code}, gain code {part.gain_code}, "
            f"trimmed at {BUILT_IN * 1e15:.0f} fF, seed {part.seed}, noise {'on' if part.noise else 'off'}")


def sweep_inl(work, params):
    part = Part(params, work / "inl")
    trim(part)
    inputs = np.linspace(-transfer.SPAN / 2, transfer.SPAN / 2, INL_POINTS)
    words = part.words(BUILT_IN + inputs, 1)
    points = [(dc, got[0]) for dc, got in zip(inputs, words.values())]
    deviation = inl_curve(points)
    rows = [(f"{dc * 1e15:.1f}", word, f"{transfer.ideal_data(dc, CONV_LEN):.1f}", f"{inl:.5f}")
            for (dc, word), inl in zip(points, deviation)]
    command = f"python3 -m hodec.sweeps inl --params {shown(params)}"
    write_records("model_inl.csv", command, ("dc_ff", "data", "ideal_data", "inl_pct"), rows,
                  (f"{shown(part.params)}, conv_len {CONV_LEN}, one output for each input",
                   codes_note(part)))
    print(f"inl_pct = {measure.inl_pct(points):.5f}")


def sweep_resolution(work, params):
    """Resolution as the model bench takes it, at three inputs across the span, for each length."""
    part = Part(params, work / "resolution")
    trim(part)
    inputs = [BUILT_IN + dc for dc in model.STEP_POINTS]
    rows, noise_rows = [], []
    for length in RESOLUTION_LENGTHS:
        words = part.words(inputs, measure.RESOLUTION_OUTPUTS, conv_len=length)
        slope = data_per_farad(length)
        bits = measure.resolution_bits(words, slope)
        rms = transfer.SPAN / 2 ** bits
        rows.append((length, measure.RESOLUTION_OUTPUTS, f"{rms * 1e18:.2f}", f"{bits:.3f}"))
        print(f"* conv_len {length}: worst rms {rms * 1e18:.2f} aF, {bits:.2f} bits")
        if length == CONV_LEN:
            middle = words[inputs[1]]
            noise_rows = [(index, word, f"{deviation:.2f}")
                          for index, (word, deviation) in enumerate(zip(middle, noise_af(middle, length)))]
            print(f"resolution_bits = {bits:.3f}")
    command = f"python3 -m hodec.sweeps resolution --params {shown(params)}"
    write_records("model_resolution.csv", command,
                  ("conv_len", "outputs", "rms_af", "resolution_bits"), rows,
                  (f"{shown(part.params)}, worst of {len(inputs)} inputs "
                   f"({', '.join(f'{dc * 1e15:+.0f}' for dc in model.STEP_POINTS)} fF from the trimmed zero), "
                   "slope of the ideal transfer", codes_note(part)))
    write_records("model_noise.csv", command, ("output", "data", "noise_af"), noise_rows,
                  (f"{shown(part.params)}, conv_len {CONV_LEN}, outputs at the trimmed zero",
                   codes_note(part)))


def params_of(corner):
    found = sorted((PARAMS_RUN / corner).glob("*.params"))
    if len(found) != 1:
        raise SweepError(f"no single parameter file in {PARAMS_RUN / corner}: run make sweep-params")
    return found[0]


def sweep_temperature(work, params=None):
    trimmed = Part(params_of(TRIM_CORNER), work / "temperature" / TRIM_CORNER)
    offset_residue, gain_residue = trim(trimmed)
    print(f"* trimmed at 25 C: offset {offset_residue:+.3f}%, gain {gain_residue:+.3f}%, {codes_note(trimmed)}")
    ends = (BUILT_IN - transfer.SPAN / 2, BUILT_IN + transfer.SPAN / 2)
    rows = []
    for corner, temperature in TEMPERATURES.items():
        part = Part(params_of(corner), work / "temperature" / corner)
        part.offset_sign, part.offset_code, part.gain_code = \
            trimmed.offset_sign, trimmed.offset_code, trimmed.gain_code
        words = part.words((BUILT_IN, *ends), TEMPERATURE_OUTPUTS)
        offset = offset_pct(words[BUILT_IN], CONV_LEN)
        gain = gain_error_pct(words[ends[0]], words[ends[1]], CONV_LEN)
        rows.append((temperature, f"{offset:.4f}", f"{gain:.4f}"))
        print(f"* {temperature:+4d} C: offset {offset:+.3f}%, gain error {gain:+.3f}%")
    write_records("model_temperature.csv", "make sweep-temperature", ("temp_c", "offset_pct", "gain_error_pct"),
                  rows, (f"parameter files of records/temperature.toml at tt and 1.8 V, conv_len {CONV_LEN}, "
                         f"{TEMPERATURE_OUTPUTS} outputs for each input", codes_note(trimmed)))
    print(f"offset_worst_pct = {max(abs(float(row[1])) for row in rows):.3f}")
    print(f"gain_error_worst_pct = {max(abs(float(row[2])) for row in rows):.3f}")


def budget_case(params, work, name, entries):
    """Data words and weighted sums at the model bench's three inputs, with entries set to zero."""
    values = model.read_parameters(params)
    values.update({entry: 0.0 for entry in entries})
    folder = work / name.replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    path = model.write_parameters(folder / "budget.params", values)
    results = model.run(path, list(model.STEP_POINTS), CONV_LEN, BUDGET_OUTPUTS, model.MID_CODES, BUDGET_SEED,
                        folder, jobs=3)
    return {dc: got for dc, got in zip(model.STEP_POINTS, results)}


def sweep_budget(work, params):
    """Spread at -400, 0 and +400 fF with all noise, then with each block's noise entries set to zero.

    The slope is taken from the mean words at the span's ends of the run with
    all noise. At 0 fF the idle pattern of the first-order loop sets the
    spread, and zeroing one block's noise can raise it (HODEC design review,
    section 18), so the shares are formed at -400 and +400 fF only.
    """
    params = Path(params)
    if not params.exists():
        raise SweepError(f"{params} is missing")
    work = work / "budget"
    cases = [("all noise", ())] + [(f"no {block}", entries) for block, entries in BUDGET_BLOCKS.items() if entries]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip([name for name, _ in cases],
                        pool.map(lambda case: budget_case(params, work, *case), cases)))
    low, high = model.STEP_POINTS[0], model.STEP_POINTS[-1]
    full = runs["all noise"]
    slope = (np.mean([o.data for o in full[high]]) - np.mean([o.data for o in full[low]])) / (high - low)
    rows = []
    spread = {}
    for name, _ in cases:
        row = [name]
        for dc in model.STEP_POINTS:
            words = [output.data for output in runs[name][dc]]
            bits = measure.input_bits(words, slope)
            single = measure.conversion_bits([output.weighted for output in runs[name][dc]], slope)
            rms = transfer.SPAN / 2 ** bits * 1e18
            spread[name, dc] = rms
            row += [f"{rms:.2f}", f"{bits:.3f}", f"{single:.3f}"]
        rows.append(row)
        print(f"* {name:<18} " + "  ".join(f"{dc * 1e15:+4.0f} fF {float(row[1 + 3 * k]):6.2f} aF "
                                             f"{float(row[2 + 3 * k]):.3f} bits (one conversion {row[3 + 3 * k]})"
                                             for k, dc in enumerate(model.STEP_POINTS)))
    rows.append(["comparator", "not run", "", "", "not run", "", "", "not run", "", ""])
    print("* comparator: no noise entry in the model, not run")
    for name, _ in cases[1:]:
        shares = []
        for dc in (low, high):
            left = spread["all noise", dc] ** 2 - spread[name, dc] ** 2
            shares.append(f"{np.sqrt(left):.1f} aF" if left > 0 else "within the sampling spread")
        print(f"* share of {name[3:]}: {shares[0]} at {low * 1e15:+.0f} fF, {shares[1]} at {high * 1e15:+.0f} fF")
    header = ["case"]
    for dc in model.STEP_POINTS:
        tag = f"{dc * 1e15:+.0f}fF".replace("+", "p").replace("-", "m")
        header += [f"rms_af_{tag}", f"bits_{tag}", f"conversion_bits_{tag}"]
    command = f"python3 -m hodec.sweeps budget --params {shown(params)}"
    write_records("noise_budget.csv", command, header, rows,
                  (f"{shown(params)}, conv_len {CONV_LEN}, {BUDGET_OUTPUTS} data words at each input, seed "
                   f"{BUDGET_SEED}, codes offset 0 and gain 32 as on the model bench",
                   "each case sets one block's noise entries to zero; bits of one conversion are of its weighted "
                   "sum with each polarity's mean taken out",
                   f"slope {slope:.6e} data per farad from the all-noise means at the span's ends"))


LONGEST_INPUTS  = (-500e-15, -450e-15, -400e-15, -250e-15, 0.0, 250e-15, 400e-15, 450e-15, 500e-15)
LONGEST_OUTPUTS = 8
LONGEST_CORNERS = ("tt", "ss_cold", "ff_hot")
LONGEST_RUN     = ROOT / "build/records/model-params/spec/model_params"


def sweep_longest(work, params=None):
    """Longest one-way run of decisions inside the span at each corner, against the detector's limit of 24.

    The parameter files come from the model bench's block simulations at
    each corner (make longest-run). The model is trimmed at each corner as
    the production trim does, with the 500 fF bench imbalance, so that the
    span is the trimmed one, and runs with its noise on, 8 outputs of
    conv_len 1000 at each input given as dC from the trimmed zero.
    """
    rows, worst = [], {}
    for corner in LONGEST_CORNERS:
        found = sorted((LONGEST_RUN / corner).glob("*.params"))
        if len(found) != 1:
            raise SweepError(f"no single parameter file in {LONGEST_RUN / corner}: run make longest-run")
        part = Part(found[0], work / "longest" / corner)
        trim(part)
        longest = []
        model.run(found[0], [BUILT_IN + dc for dc in LONGEST_INPUTS], CONV_LEN, LONGEST_OUTPUTS, part.codes(),
                  SEED, work / "longest" / corner, jobs=len(LONGEST_INPUTS), longest=longest)
        print(f"* {corner}: {codes_note(part)}")
        for dc, length in zip(LONGEST_INPUTS, longest):
            rows.append((corner, f"{dc * 1e15:+.0f}", length))
        worst[corner] = max(longest)
        print(f"* {corner}: " + "  ".join(f"{dc * 1e15:+.0f} fF {length}" for dc, length in zip(LONGEST_INPUTS, longest)))
    write_records("longest_run.csv", "make longest-run", ("corner", "dc_ff", "longest_run"), rows,
                  (f"parameter files of the model bench's block simulations at each corner, conv_len {CONV_LEN}, "
                   f"{LONGEST_OUTPUTS} outputs at each input, trimmed at {BUILT_IN * 1e15:.0f} fF at each corner, "
                   f"dC from the trimmed zero, noise on, seed {SEED}",
                   "longest run of decisions one way over the outputs of each input; the overload detector's "
                   "limit is 24"))
    print(f"longest_run_in_span = {max(worst.values())}")


STEP_FROM, STEP_TO = 0.0, 400e-15
STEP_WORDS         = 4


def sweep_step(work, params):
    """Data words after a step of the input from 0 to +400 fF at conv_len 1000, none discarded.

    The step comes at a drdy, so the first word after it averages the last
    conversion before the step with the first one after it.
    """
    params = Path(params)
    results = model.run(params, [STEP_FROM, STEP_TO], CONV_LEN, STEP_WORDS, model.MID_CODES, SEED,
                        work / "step", jobs=1, discard=0)
    before = [output.data for output in results[0]]
    after = [output.data for output in results[1]]
    settled = float(np.mean(after[2:]))
    rows = [(index - len(before) + 1, f"{dc * 1e15:.0f}", word, f"{100 * (word - settled) / (data_per_farad(CONV_LEN) * transfer.SPAN):.4f}")
            for index, (dc, word) in enumerate([(STEP_FROM, word) for word in before] + [(STEP_TO, word) for word in after])]
    for row in rows:
        print(f"* word {row[0]:+d} at {row[1]} fF: {row[2]}  ({row[3]}% of span from the settled mean)")
    write_records("model_step.csv", f"python3 -m hodec.sweeps step --params {shown(params)}",
                  ("word", "dc_ff", "data", "from_settled_pct"), rows,
                  (f"{shown(params)}, conv_len {CONV_LEN}, mid codes, noise on, seed {SEED}; the input steps at "
                   "the drdy of word 0, so word 1 is the first with a conversion at the new input",
                   "settled mean: words 3 and 4 after the step"))


ZERO_FRACTIONS = (1 / 2, 1 / 3, 1 / 4)     # decisions a sample
ZERO_NUDGE     = 0.05e-15
ZERO_ENDS      = (-400e-15, 400e-15)
ZERO_OUTPUTS   = 32
ZERO_NOISY     = 64
ZERO_AIM_AF    = 2.0


def decisions_per_farad(counts_low, counts_high, low, high, conv_len):
    """Decisions a sample per farad of dC, from the mean counts at two inputs."""
    samples = 2 * conv_len
    return (np.mean(counts_high) - np.mean(counts_low)) / samples / (high - low)


def zero_inputs(rate):
    """Inputs of the zero sweep: 0, a nudge above it, and x = 1/2, 1/3, 1/4 of a decision a sample."""
    named = [("zero", 0.0), ("zero + 0.05 fF", ZERO_NUDGE)]
    named += [(f"x = 1/{round(1 / fraction)}", fraction / rate) for fraction in ZERO_FRACTIONS]
    return named


def sweep_zero(work, params=None):
    """Spread of the data word at zero input and at simple fractions of a decision a sample.

    Noise-free at each corner, with the parameter files of the model bench's
    block simulations (make zero runs them), and with noise at tt, against
    the span's ends. Mid codes and dC as on the model bench.
    """
    rows, worst = [], 0.0
    for corner in LONGEST_CORNERS:
        found = sorted((LONGEST_RUN / corner).glob("*.params"))
        if len(found) != 1:
            raise SweepError(f"no single parameter file in {LONGEST_RUN / corner}: run make zero")
        folder = work / "zero" / corner
        ends = model.run(found[0], list(ZERO_ENDS), CONV_LEN, ZERO_OUTPUTS, model.MID_CODES, SEED, folder,
                         noise=False, jobs=len(ZERO_ENDS))
        counts = [[output.count for output in got] for got in ends]
        rate = decisions_per_farad(*counts, *ZERO_ENDS, CONV_LEN)
        named = zero_inputs(rate) + [(f"{dc * 1e15:+.0f} fF", dc) for dc in ZERO_ENDS]
        cases = [("off", ZERO_OUTPUTS)] + ([("on", ZERO_NOISY)] if corner == "tt" else [])
        for noise, outputs in cases:
            got = model.run(found[0], [dc for _, dc in named], CONV_LEN, outputs, model.MID_CODES, SEED, folder,
                            noise=noise == "on", jobs=len(named))
            for (name, dc), each in zip(named, got):
                words = [output.data for output in each]
                spread = float(np.std(noise_af(words, CONV_LEN), ddof=1))
                rows.append((corner, name, f"{dc * 1e15:.4f}", noise, outputs, f"{spread:.2f}",
                             min(words), max(words)))
                print(f"* {corner}: {name:16s} {dc * 1e15:+9.4f} fF  noise {noise:3s}  {spread:7.2f} aF rms "
                      f"of {outputs} words")
                if noise == "off" and abs(dc) < 0.2 * transfer.SPAN:
                    worst = max(worst, spread)
    write_records("zero.csv", "make zero", ("corner", "input", "dc_ff", "noise", "words", "spread_af",
                                            "data_min", "data_max"), rows,
                  (f"parameter files of the model bench's block simulations at each corner, conv_len {CONV_LEN}, "
                   f"mid codes, seed {SEED}; x is decisions a sample from the noise-free counts at -400 and +400 fF",
                   f"aim: noise-free spread under {ZERO_AIM_AF:g} aF at zero and at x = 1/2, 1/3 and 1/4, and with "
                   "noise no more than at the span's ends"))
    print(f"zero_spread_af = {worst:.2f}")


SWEEPS = {"inl": sweep_inl, "resolution": sweep_resolution, "temperature": sweep_temperature,
          "budget": sweep_budget, "longest": sweep_longest,
          "step": sweep_step, "zero": sweep_zero}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=list(SWEEPS))
    parser.add_argument("--folder", default=str(WORK))
    parser.add_argument("--params", default=str(PARAMS), help="parameter file of the inl and resolution sweeps")
    args = parser.parse_args(argv)
    try:
        SWEEPS[args.sweep](Path(args.folder), Path(args.params))
    except (SweepError, search.SearchError, model.ModelError) as error:
        print(f"sweep {args.sweep} failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
