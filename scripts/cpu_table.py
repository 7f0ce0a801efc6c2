#!/usr/bin/env python3
# =============================================================================
# cpu_table.py         processor time of each bench in a sign-off run
# =============================================================================
"""Sums the cpu_min that each bench run printed, for the datasheet's
processor-time table. Command benches print it in command.log, deck benches
through their post script in post.log. Runs of planted faults are listed
apart. A run folder without a cpu_min line is an error."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^cpu_min = *([-+0-9.eE]+)\s*$", re.M)


def run_minutes(folder):
    """cpu_min of one run folder, from its command log or the post script's log."""
    for name in ("command.log", "post.log"):
        path = folder / name
        if path.exists():
            found = FIGURE.findall(path.read_text(errors="replace"))
            if not found:
                raise ValueError(f"{path} has no cpu_min line")
            return float(found[-1])
    raise ValueError(f"{folder} has no command.log or post.log")


def tally(root):
    """{(configuration, fault or '', bench): (runs, minutes)} under build/signoff."""
    table = defaultdict(lambda: [0, 0.0])
    for spec in sorted(Path(root).glob("*/spec")) + sorted(Path(root).glob("*/faults/*/run/spec")):
        parts = spec.relative_to(root).parts
        configuration, fault = parts[0], parts[2] if len(parts) > 2 else ""
        for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            entry = table[(configuration, fault, folder.parent.name)]
            entry[0] += 1
            entry[1] += run_minutes(folder)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)
    try:
        table = tally(args.root)
    except (OSError, ValueError) as error:
        print(f"cpu_table failed: {error}", file=sys.stderr)
        return 1
    if not table:
        print(f"cpu_table failed: no bench runs under {args.root}", file=sys.stderr)
        return 1
    print(f"{'configuration':<14} {'fault':<28} {'bench':<12} {'runs':>4} {'cpu_min':>8}")
    for (configuration, fault, bench), (runs, minutes) in sorted(table.items()):
        print(f"{configuration:<14} {fault or '-':<28} {bench:<12} {runs:>4} {minutes:>8.2f}")
    print(f"{'total':<14} {'':<28} {'':<12} {sum(runs for runs, _ in table.values()):>4} "
          f"{sum(minutes for _, minutes in table.values()):>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
