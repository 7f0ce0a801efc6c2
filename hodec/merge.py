# =============================================================================
# merge.py             HODEC parallel fingers of an extracted cell
# =============================================================================
"""Folds the parallel fingers of each transistor of an extracted netlist into
one instance, so that ngspice evaluates a device once instead of once a finger."""
import argparse
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")
JUNCTIONS  = ("ad", "as", "pd", "ps")
SWAPPED    = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(ValueError):
    """A netlist that is not a flat extraction of transistors and wires."""


def lines_of(text):
    """Lines with their continuations joined."""
    return re.sub(r"\n\+", " ", text).splitlines()


def transistor(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a transistor line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or not TRANSISTOR.fullmatch(fields[5]):
        return None
    values = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not value:
            raise MergeError(f"unparsed parameter {field!r} in {line!r}")
        values[key.lower()] = value
    missing = [key for key in ("w", "l", *JUNCTIONS) if key not in values]
    if missing:
        raise MergeError(f"{fields[0]} has no {', '.join(missing)}")
    if {"m", "mult"} & values.keys():
        raise MergeError(f"{fields[0]} already has a multiplier")
    return fields[0], fields[1:5], fields[5], values


def merge(text):
    """The netlist with each set of parallel fingers as one line, m and mult set
    to their count, and the numbers of fingers and of lines.

    Fingers are parallel when they share model, size, gate and bulk and join
    the same two nets. The junction areas and perimeters are averaged, each
    finger taken in the orientation of the first, so their sums stay as
    drawn. mult sets the kit's mismatch to that of the fingers together.
    """
    groups, order = {}, []
    for line in lines_of(text):
        found = transistor(line)
        if not found:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, values = found
        sizes = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTIONS))
        key = (model, gate, bulk, frozenset((drain, source)), sizes)
        if key not in groups:
            groups[key] = (name, [drain, gate, source, bulk], model, values, [])
            order.append(key)
        first = groups[key][1]
        turned = drain != first[0]
        groups[key][4].append({SWAPPED[part] if turned else part: float(values[part]) for part in JUNCTIONS})

    out = []
    for entry in order:
        if isinstance(entry, str):
            out.append(entry)
            continue
        name, nodes, model, values, fingers = groups[entry]
        count = len(fingers)
        average = {part: sum(finger[part] for finger in fingers) / count for part in JUNCTIONS}
        words = [name, *nodes, model] + [f"{key}={average[key]:.9g}" if key in JUNCTIONS else f"{key}={value}"
                                         for key, value in values.items()]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        out.append(" ".join(words))
    return "\n".join(out) + "\n", sum(len(group[4]) for group in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="flat extracted netlist, as signoff extract writes it")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
        if not re.search(r"(?im)^\.subckt\s", text):
            raise MergeError(f"{args.source} holds no .subckt")
        merged, fingers, instances = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge failed: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text(f"* parallel fingers folded by python3 -m hodec.merge from {args.source}\n" + merged)
    print(f"{args.target}: {fingers} transistors in {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
