# =============================================================================
# between.py           HODEC offset with the imbalance between two codes
# =============================================================================
"""Trim with the bench imbalance halfway between two offset codes, where half
an offset step is left, and the residue of both codes at the corner."""
import argparse
import os
import re
import sys
from pathlib import Path

from . import measure, search, transfer, trim
from .ngspice import ROOT, Setup, SimulationError, cpu_minutes
from .session import Session

RECORD  = ROOT / "records/offset_between.csv"
COMMAND = "make offset-between"

# search frames of one session: two searches, the neighbour, the slope and the other code
FRAMES  = 2 * trim.MAX_FRAMES

FIGURES = ("between_code", "between_imbalance_ff", "between_step_ff", "offset_sign", "offset_code", "other_code",
           "gain_code", "offset_residue_pct", "offset_corner_pct", "offset_drift_pct", "other_residue_pct",
           "other_corner_pct", "other_drift_pct", "offset_between_pct", "offset_between_drift_pct")


class BetweenError(RuntimeError):
    """A pair of codes that does not straddle the zero, or a record that can't be read."""


# -----------------------------------------------------------------------------
# Pair of codes
# -----------------------------------------------------------------------------
def neighbour(sign, code, value):
    """The code next to code on the other side of the zero, where S at code is value.

    With sign 0 S falls as the code grows, with sign 1 it rises.
    """
    falling = sign == 0
    other = code + (1 if (value > 0) == falling else -1)
    if not 0 <= other < 2 ** trim.CODE_BITS:
        raise BetweenError(f"code {code} has no neighbour across the zero inside the range")
    return other


def midpoint(imbalance, value, other_value, slope):
    """Bench imbalance that two codes cancel equally badly, and the offset step between them.

    value and other_value are S of the two codes at imbalance, and slope is S
    per farad of the bridge, all at the same gain code.
    """
    if not slope > 0:
        raise BetweenError(f"S does not rise with the bridge imbalance (slope {slope:.4g} a farad)")
    if value * other_value > 0:
        raise BetweenError(f"S of {value:+.4f} and {other_value:+.4f} does not straddle the zero")
    return imbalance - (value + other_value) / (2 * slope), abs(value - other_value) / slope


def at_gain(value, gain_code):
    """S at mid gain taken to a gain code, as the trim takes its residue."""
    return value * trim.gain_capacitor(trim.MID_GAIN) / trim.gain_capacitor(gain_code)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def pair_at(front):
    """Offset search at the bench imbalance, then the code across the zero and the slope of S."""
    sign, code, value, seen = search.signed_search(lambda s, n: front.evaluate(0.0, s, n, trim.MID_GAIN),
                                                   trim.CODE_BITS)
    other = neighbour(sign, code, value)
    other_value = seen[other] if other in seen else front.evaluate(0.0, sign, other, trim.MID_GAIN)
    high = front.evaluate(trim.HALF_SPAN, sign, code, trim.MID_GAIN)
    return sign, code, value, other, other_value, (high - value) / trim.HALF_SPAN


def between(front):
    """The pair of codes at the bench imbalance, the trim halfway between them, and the other code's residue."""
    bench = front.imbalance
    sign, code, value, other, other_value, slope = pair_at(front)
    middle, step = midpoint(bench, value, other_value, slope)
    print(f"* at {bench * 1e15:.0f} fF: sign {sign}, code {code} (S {value:+.4f}), code {other} (S {other_value:+.4f}), "
          f"slope {slope * 1e-12:.3f} steps a pF at mid gain, step {step * 1e15:.2f} fF", flush=True)

    front.imbalance = middle
    found = trim.trim(front)
    if found.sign != sign or found.offset_code not in (code, other):
        raise BetweenError(f"the trim at {middle * 1e15:.2f} fF ended at sign {found.sign}, code {found.offset_code}, "
                           f"not on codes {code} and {other}")
    rest = other if found.offset_code == code else code
    rest_residue = at_gain(front.evaluate(0.0, sign, rest, trim.MID_GAIN), found.gain_code)
    return found, rest, rest_residue, code, middle, step


def figures(found, rest, rest_residue, code, middle, step, corner, rest_corner):
    """Printed figures, with each code's residue at 25 C, at the corner and the drift between them.

    corner and rest_corner are S at the corner for the trimmed code and the other one.
    """
    rows = {}
    for name, residue, value in (("offset", found.offset_residue, corner), ("other", rest_residue, rest_corner)):
        residue, value = measure.offset_pct(residue), measure.offset_pct(value)
        rows[name] = (residue, value, value - residue)
    worst = max(rows, key=lambda name: abs(rows[name][1]))
    return {
        "between_code":             code,
        "between_imbalance_ff":     f"{middle * 1e15:.3f}",
        "between_step_ff":          f"{step * 1e15:.3f}",
        "offset_sign":              found.sign,
        "offset_code":              found.offset_code,
        "other_code":               rest,
        "gain_code":                found.gain_code,
        "offset_residue_pct":       f"{rows['offset'][0]:.4f}",
        "offset_corner_pct":        f"{rows['offset'][1]:.4f}",
        "offset_drift_pct":         f"{rows['offset'][2]:.4f}",
        "other_residue_pct":        f"{rows['other'][0]:.4f}",
        "other_corner_pct":         f"{rows['other'][1]:.4f}",
        "other_drift_pct":          f"{rows['other'][2]:.4f}",
        "offset_between_pct":       f"{abs(rows[worst][1]):.4f}",
        "offset_between_drift_pct": f"{rows[worst][2]:.4f}",
    }


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.M)


def read_figures(text):
    """The figures of one run's output, every one of them present and a number."""
    found = dict(FIGURE.findall(text))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BetweenError(f"figures missing: {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in FIGURES}
    except ValueError as error:
        raise BetweenError(f"a figure is not a number: {error}") from None


def record(folder, corners):
    """records/offset_between.csv from the runs of each corner under folder."""
    rows = []
    for corner in corners:
        log = Path(folder) / "spec/offset_between" / corner / "command.log"
        if not log.exists():
            raise BetweenError(f"{log} is missing: run the corner first")
        values = read_figures(log.read_text())
        rows.append([corner] + [f"{values[name]:g}" if name.endswith("_code") or name == "offset_sign"
                                else f"{values[name]:.4f}" if name.endswith("_pct") else f"{values[name]:.3f}"
                                for name in FIGURES])
    lines = [f"# offset_between.csv: generated by `{COMMAND}` from trim runs of the schematic with the extracted "
             "preamp_ota, do not edit",
             "# residues in percent of span at 25 C and 1.8 V, at the corner, and the drift between them",
             ",".join(("corner",) + FIGURES)]
    lines += [",".join(row) for row in rows]
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD.relative_to(ROOT)}")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/between")))
    parser.add_argument("--record", metavar="FOLDER", help="write the record from the runs of a signoff sim folder")
    parser.add_argument("--corners", default="ss_cold,ff_hot", help="corners of the record")
    args = parser.parse_args(argv)

    if args.record:
        try:
            record(args.record, args.corners.split(","))
        except BetweenError as error:
            print(f"record failed: {error}", file=sys.stderr)
            return 1
        return 0

    setup = Setup(Path(args.folder).resolve(), args.corner)
    session = Session(setup.folder / "between.log", setup.init_lines())
    try:
        front = trim.SearchFront(session, setup, trim.search_header(setup), FRAMES)
        found, rest, rest_residue, code, middle, step = between(front)
        print(f"* trimmed at {middle * 1e15:.3f} fF at {trim.SEARCH_TEMP} C and {trim.SEARCH_VDD} V: sign {found.sign}, "
              f"offset code {found.offset_code}, gain code {found.gain_code}", flush=True)
        # Each code is measured twice and the second pair kept, because the
        # front end still moves by about 0.003 DAC steps through the first
        # frames after the settle at ss_cold.
        codes = (found.sign, found.offset_code, found.gain_code)
        corner = trim.MeasureFront(session, setup, setup.header, 4, codes, middle)
        for _ in range(2):
            zero = corner.evaluate(0.0, *codes)
            rest_zero = corner.evaluate(0.0, found.sign, rest, found.gain_code)
    except (SimulationError, measure.MeasureError, search.SearchError, BetweenError) as error:
        print(f"offset between codes failed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    for name, value in figures(found, rest, rest_residue, code, middle, step, zero, rest_zero).items():
        print(f"{name} = {value}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
