# =============================================================================
# sweeps.py            HODEC model sweeps recorded outside CI
# =============================================================================
"""Sweeps of the real-number model, written to records/ as CSV."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import model, search, transfer
from .ngspice import ROOT, cpu_minutes

RECORDS     = ROOT / "records"
PARAMS      = ROOT / "tests/cases/model_typical.params"
WORK        = ROOT / "build/sweeps"
SEED        = 1
BUILT_IN    = 500e-15      # bridge imbalance that the trim cancels
CONV_LEN    = 1000         # 100 Hz
OFFSET_BITS = 6
GAIN_BITS   = 6

INL_POINTS         = 101
RESOLUTION_LENGTHS = (100, 200, 500, 1000, 2000)
RESOLUTION_OUTPUTS = 32
TRIM_OUTPUTS       = 2
TEMPERATURE_OUTPUTS = 4

# Corners of records/temperature.toml and their temperatures
TEMPERATURES = {"tt_minus20": -20, "tt_0": 0, "tt_25": 25, "tt_50": 50, "tt_85": 85}
TRIM_CORNER  = "tt_25"
PARAMS_RUN   = ROOT / "build/records/temperature/spec/model_params"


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


def inl_pct(inputs, words):
    """Deviation of each mean word from the best straight line, as a share of the span on that line."""
    inputs = np.asarray(inputs, dtype=float)
    words = np.asarray(words, dtype=float)
    if inputs.size < 3 or inputs.size != words.size or not np.all(np.isfinite(words)):
        raise SweepError("INL needs three or more finite words, one for each input")
    slope, intercept = np.polyfit(inputs, words, 1)
    span = slope * (inputs.max() - inputs.min())
    if span <= 0:
        raise SweepError("the data word does not rise across the inputs")
    return 100 * (words - (slope * inputs + intercept)) / span


def resolution_bits(words, conv_len):
    """log2 of the span over the rms deviation of the words, in farads of dC."""
    words = np.asarray(words, dtype=float)
    if words.size < 2:
        raise SweepError("resolution needs two or more words")
    rms = float(np.std(words)) / data_per_farad(conv_len)
    if rms == 0:
        raise SweepError("the words do not move: is the noise switched off?")
    return math.log2(transfer.SPAN / rms), rms


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------
class Part:
    """One parameter file of the model with the codes it is run at."""

    def __init__(self, params, folder, noise=True, seed=SEED):
        self.params = Path(params)
        if not self.params.exists():
            raise SweepError(f"{self.params} is missing")
        self.folder = Path(folder)
        self.noise = noise
        self.seed = seed
        self.offset_sign, self.offset_code, self.gain_code = 0, 0, 32

    def words(self, imbalances, outputs, conv_len=CONV_LEN):
        """Data words {imbalance: [data, ...]} with the codes held."""
        results = model.run(self.params, list(imbalances), conv_len=conv_len, conversions=outputs,
                            offset_sign=self.offset_sign, offset_code=self.offset_code,
                            gain_code=self.gain_code, seed=self.seed, noise=self.noise, folder=self.folder)
        return {imbalance: [data for _, data in results[imbalance]] for imbalance in imbalances}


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


def codes_note(part):
    return (f"codes offset sign {part.offset_sign} code {part.offset_code}, gain code {part.gain_code}, "
            f"trimmed at {BUILT_IN * 1e15:.0f} fF, seed {part.seed}, noise {'on' if part.noise else 'off'}")


def sweep_inl(work):
    part = Part(PARAMS, work / "inl")
    trim(part)
    inputs = np.linspace(-transfer.SPAN / 2, transfer.SPAN / 2, INL_POINTS)
    words = part.words(BUILT_IN + inputs, 1)
    means = [float(np.mean(words[BUILT_IN + dc])) for dc in inputs]
    deviation = inl_pct(inputs, means)
    rows = [(f"{dc * 1e15:.1f}", f"{word:.1f}", f"{transfer.ideal_data(dc, CONV_LEN):.1f}", f"{inl:.5f}")
            for dc, word, inl in zip(inputs, means, deviation)]
    write_records("model_inl.csv", "make sweep-inl", ("dc_ff", "data", "ideal_data", "inl_pct"), rows,
                  (f"{PARAMS.relative_to(ROOT)}, conv_len {CONV_LEN}, one output for each input",
                   codes_note(part)))
    print(f"inl_pct = {float(np.max(np.abs(deviation))):.4f}")


def sweep_resolution(work):
    part = Part(PARAMS, work / "resolution")
    trim(part)
    rows, noise_rows = [], []
    for length in RESOLUTION_LENGTHS:
        words = part.words([BUILT_IN], RESOLUTION_OUTPUTS, conv_len=length)[BUILT_IN]
        bits, rms = resolution_bits(words, length)
        rows.append((length, len(words), f"{rms * 1e18:.2f}", f"{bits:.3f}"))
        print(f"* conv_len {length}: rms {rms * 1e18:.2f} aF, {bits:.2f} bits")
        if length == CONV_LEN:
            mean = float(np.mean(words))
            noise_rows = [(index, word, f"{(word - mean) / data_per_farad(length) * 1e18:.2f}")
                          for index, word in enumerate(words)]
            print(f"resolution_bits = {bits:.3f}")
    write_records("model_resolution.csv", "make sweep-resolution",
                  ("conv_len", "outputs", "rms_af", "resolution_bits"), rows,
                  (f"{PARAMS.relative_to(ROOT)}, {RESOLUTION_OUTPUTS} outputs at the trimmed zero for each length",
                   codes_note(part)))
    write_records("model_noise.csv", "make sweep-resolution", ("output", "data", "noise_af"), noise_rows,
                  (f"{PARAMS.relative_to(ROOT)}, conv_len {CONV_LEN}, outputs at the trimmed zero",
                   codes_note(part)))


def params_of(corner):
    found = sorted((PARAMS_RUN / corner).glob("*.params"))
    if len(found) != 1:
        raise SweepError(f"no single parameter file in {PARAMS_RUN / corner}: run make sweep-params")
    return found[0]


def sweep_temperature(work):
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


SWEEPS = {"inl": sweep_inl, "resolution": sweep_resolution, "temperature": sweep_temperature}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=list(SWEEPS))
    parser.add_argument("--folder", default=str(WORK))
    args = parser.parse_args(argv)
    try:
        SWEEPS[args.sweep](Path(args.folder))
    except (SweepError, search.SearchError, model.ModelError) as error:
        print(f"sweep {args.sweep} failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
