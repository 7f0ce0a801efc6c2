# =============================================================================
# cputime.py           processor time of a deck bench's ngspice run
# =============================================================================
"""Prints cpu_min of one deck run from the analysis times that `rusage time`
leaves in its log, for the sign-off report's processor-time record."""
import os
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = *(\S+)\s*$", re.M)


class CpuTimeError(ValueError):
    """A log without the analysis time, or with one that is not a number."""


def cpu_minutes(text):
    """Analysis time of a log in minutes. ngspice's count is cumulative, so the last and largest is taken."""
    found = ANALYSIS.findall(text)
    if not found:
        raise CpuTimeError("no 'Total analysis time' line: the deck must end with rusage time")
    try:
        seconds = [float(value) for value in found]
    except ValueError:
        raise CpuTimeError(f"unparsed analysis time in {found!r}") from None
    if any(value < 0 or value != value for value in seconds):
        raise CpuTimeError(f"analysis time {seconds!r} is not a time")
    return max(seconds) / 60


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[0]) if argv else folder / "run.log"
    try:
        minutes = cpu_minutes(path.read_text(errors="replace"))
    except (OSError, CpuTimeError) as error:
        print(f"cputime failed: {path}: {error}", file=sys.stderr)
        return 1
    print(f"cpu_min = {minutes:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
