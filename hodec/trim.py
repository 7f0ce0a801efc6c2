# =============================================================================
# trim.py              HODEC production trim and its measurement
# =============================================================================
"""Binary search of the offset code, then the gain code, at 25 C and 1.8 V on
the corner's process, then offset and gain error measured at the corner.

Each session is one continuous transient of the front end alone, whose logic
phases come from sources. It settles for four chop periods, as a part does
before its trim, then runs one frame for each evaluation. The session stops
at the start of a frame, where the preamplifier is in reset, and the trim
codes and the bench imbalance are changed there.

A search frame tracks two samples with the same demodulator polarity in
opposite excitation phases, so their difference holds the signal and neither
the preamplifier offset nor any offset after the demodulator. A measurement
frame tracks one chop period in each polarity and takes S as half their
difference, as the converter does. Both frames end with an up and a down
DAC step for the scale.
"""
import argparse
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

from . import measure, search, transfer
from .ngspice import LONG_RUN_OPTIONS, ROOT, STDCELLS, Setup, SimulationError, cpu_minutes
from .session import Session

T            = transfer.CLOCK_PERIOD
SETTLE       = 8           # half periods before the first frame
IMBALANCE    = 500e-15
C0           = 2e-12
HALF_SPAN    = transfer.SPAN / 2
MID_GAIN     = 32
CODE_BITS    = 6
MAX_FRAMES   = 18
SEARCH_VDD   = 1.8
SEARCH_TEMP  = 25
PHASES       = ("PRST", "EX", "TRP", "TRN", "DMP", "UP", "DN", "STB", "IRST")
LOGIC_DELAY  = 2e-9
EDGE         = 1e-9
GUARD        = 20e-9
CHANGE_AT    = 0.3 * T     # after the reset closes at the falling edge of k = 0

# Demodulator polarity of each half period of a frame, relative to the chop
# sign (the converter's polarity), or fixed (a search frame).
SEARCH_FRAME  = (None, None, None)
MEASURE_FRAME = (1, 1, -1, -1, 1)


def rising(clock):
    return (clock + 0.5) * T


def falling(clock):
    return (clock + 1) * T


def chop_sign(half):
    """+1 where the excitation rises in the half period (EXP to VREF)."""
    return 1 if half % 2 == 0 else -1


def gain_capacitor(code):
    return transfer.CG_FIXED + code * transfer.CG_UNIT


# -----------------------------------------------------------------------------
# Phase timeline
# -----------------------------------------------------------------------------
class Timeline:
    """Levels of the logic phases over one session, as PWL sources."""

    def __init__(self):
        self.events = {name: [] for name in PHASES}
        self.initial = dict.fromkeys(PHASES, 0)

    def set(self, name, when, level):
        if when == 0:
            self.initial[name] = level
        else:
            self.events[name].append((when + LOGIC_DELAY, level))

    def pulse(self, name, start, stop):
        self.set(name, start, 1)
        self.set(name, stop, 0)

    def sources(self):
        lines = []
        for name, events in self.events.items():
            level = self.initial[name]
            points = [f"0 {{{level}*vdd}}"]
            for when, new in sorted(events):
                if new != level:
                    points += [f"{when:.7g} {{{level}*vdd}}", f"{when + EDGE:.7g} {{{new}*vdd}}"]
                    level = new
            wave = f"pwl({' '.join(points)})" if len(points) > 1 else f"{{{level}*vdd}}"
            lines += [f"v{name.lower()}_drv {name.lower()}_drv 0 {wave}",
                      f"r{name.lower()}_drv {name.lower()}_drv {name} 500"]
        return lines


class Schedule:
    """Half periods of a session: the settle, then frames of one evaluation each.

    switch[h] is the demodulator polarity of the sample tracked in half period
    h (TRP for +1). A frame entry of 1 or -1 sets it to that times the chop
    sign, as the converter does, and None holds it at +1.
    """

    def __init__(self, frame, frames):
        self.frame = frame
        self.frames = frames
        self.halves = SETTLE + len(frame) * frames
        self.switch = [chop_sign(half) for half in range(self.halves)]
        for index in range(frames):
            for offset, sign in enumerate(frame):
                half = self.start(index) + offset
                self.switch[half] = 1 if sign is None else sign * chop_sign(half)

    def start(self, index):
        return SETTLE + index * len(self.frame)

    def dumps(self, index):
        """Half periods whose dumps belong to a frame, each with its sample's half period."""
        first = self.start(index)
        return [(first + offset, first + offset - 1) for offset in range(1, len(self.frame))]

    def dac_half(self, index):
        return self.start(index) + len(self.frame) - 1

    def change_time(self, index):
        return falling(8 * self.start(index)) + CHANGE_AT

    def stop_time(self):
        return rising(8 * self.halves)

    def timeline(self):
        timeline = Timeline()
        timeline.set("IRST", 0, 1)
        measured = {half for index in range(self.frames) for half, _ in self.dumps(index)}
        dac = {self.dac_half(index) for index in range(self.frames)}
        for half in range(self.halves):
            first = 8 * half
            timeline.pulse("PRST", falling(first), rising(first + 2))
            timeline.pulse("DMP", falling(first), rising(first + 2))
            timeline.set("EX", falling(first + 2), 1 if chop_sign(half) > 0 else 0)
            track = "TRP" if self.switch[half] > 0 else "TRN"
            timeline.pulse(track, falling(first + 2), rising(first + 8))
            if half in measured:
                timeline.set("IRST", rising(first), 0)
                timeline.set("IRST", falling(first + 7 if half in dac else first + 3), 1)
            if half in dac:
                timeline.pulse("UP", falling(first + 3), falling(first + 4))
                timeline.pulse("DN", falling(first + 5), falling(first + 6))
        return timeline


def dump_window(half):
    first = 8 * half
    return (first + 0.75) * T, falling(first + 3) - GUARD


def dac_window(half):
    first = 8 * half
    return falling(first + 3) - GUARD, falling(first + 5) - GUARD, falling(first + 7) - GUARD


# -----------------------------------------------------------------------------
# Session
# -----------------------------------------------------------------------------
def circuit(setup, header, schedule, imbalance=IMBALANCE):
    lines = [
        "trim session of the HODEC front end",
        f'.include "{header}"',
        f'.include "{setup.netlist}"',
        f'.include "{STDCELLS}"',
        f'.include "{ROOT / "spice/hodec_core.spice"}"',
        f'.include "{ROOT / "benches/environment.spice"}"',
        *schedule.timeline().sources(),
        "xcore VDD 0 VREF VCM CLK EXP EXN INP INN PRST EX TRP TRN DMP UP DN STB IRST CMP",
        "+ G5 G4 G3 G2 G1 G0 S N5 N4 N3 N2 N1 N0 hodec_core",
        "ccmp_load CMP 0 5f",
        f".param imbalance={imbalance:g}",
        LONG_RUN_OPTIONS,
        f".tran 20n {schedule.stop_time():.7g} 0 50n",
        ".save v(xcore.vint)",
    ]
    return "\n".join(lines) + "\n"


class Front:
    """The front end in one continuous transient, one frame an evaluation.

    With codes given, the settle runs on them, as a trimmed part does before
    it converts. Otherwise it runs on the deck's codes (mid gain, offset code
    0). imbalance is the bench's bridge imbalance.
    """

    def __init__(self, session, setup, header, frame, frames, vdd, codes=None, imbalance=IMBALANCE):
        self.session = session
        self.supply = vdd
        self.imbalance = imbalance
        self.schedule = Schedule(frame, frames)
        session.load(circuit(setup, header, self.schedule, imbalance))
        self.index = 0
        self.runs = []
        if codes is not None:
            self.apply(0.0, *codes)
        session.command(f"stop when time > {self.schedule.change_time(0):.7g}")
        session.command(f"tran 20n {self.schedule.stop_time():.7g} 0 50n")

    def apply(self, dc, s, n, g):
        bridge = dc + self.imbalance
        commands = [f"alter csense_p {C0 + bridge / 2:.6g}", f"alter csense_n {C0 + bridge / 2:.6g}",
                    f"alter cref_p {C0 - bridge / 2:.6g}", f"alter cref_n {C0 - bridge / 2:.6g}",
                    f"alter vs dc={self.vdd() * s:g}"]
        for bit in range(CODE_BITS):
            commands.append(f"alter vg{bit} dc={self.vdd() * (g >> bit & 1):g}")
            commands.append(f"alter vn{bit} dc={self.vdd() * (n >> bit & 1):g}")
        for command in commands:
            self.session.command(command)

    def vdd(self):
        return self.supply

    def run_frame(self, dc, s, n, g):
        """Apply codes at the start of the next frame and simulate it. Returns time and VINT."""
        if self.index >= self.schedule.frames:
            raise SimulationError(f"the session has {self.schedule.frames} frames and all are used")
        self.apply(dc, s, n, g)
        self.session.command("delete all")
        if self.index + 1 < self.schedule.frames:
            self.session.command(f"stop when time > {self.schedule.change_time(self.index + 1):.7g}")
        self.session.command("resume")
        times = self.session.vector("time")
        vint = self.session.vector("v(xcore.vint)")
        self.index += 1
        return times, vint

    def dac(self, times, vint):
        before, middle, after = dac_window(self.schedule.dac_half(self.index - 1))
        return measure.dac_step(measure.step(times, vint, before, middle), measure.step(times, vint, middle, after))

    def steps(self, times, vint):
        """Dump steps of the frame just run, each with its sample's converter polarity and chop sign."""
        found = []
        for half, sample in self.schedule.dumps(self.index - 1):
            chop = chop_sign(sample)
            found.append((measure.step(times, vint, *dump_window(half)), self.schedule.switch[sample] * chop, chop))
        return found

    def log(self, kind, dc, s, n, g, dac, value):
        self.runs.append((kind, dc, s, n, g, dac, value))
        print(f"* {kind} dc {dc * 1e15:+6.0f} fF  s {s}  n {n:2d}  g {g:2d}  dac {dac * 1e3:6.2f} mV  S {value:+8.3f}", flush=True)


class SearchFront(Front):
    def __init__(self, session, setup, header, frames=MAX_FRAMES, imbalance=IMBALANCE):
        super().__init__(session, setup, header, SEARCH_FRAME, frames, SEARCH_VDD, imbalance=imbalance)

    def evaluate(self, dc, s, n, g):
        times, vint = self.run_frame(dc, s, n, g)
        dac = self.dac(times, vint)
        (first, _, chop_first), (second, _, _) = self.steps(times, vint)
        # one sample of each chop sign through TRP, so the difference is the signal
        even, odd = (first, second) if chop_first > 0 else (second, first)
        value = measure.chop_step([even, -odd], dac)
        self.log("search", dc, s, n, g, dac, value)
        return value


class MeasureFront(Front):
    def __init__(self, session, setup, header, points, codes=None, imbalance=IMBALANCE):
        super().__init__(session, setup, header, MEASURE_FRAME, points, setup.vdd, codes, imbalance)

    def evaluate(self, dc, s, n, g):
        times, vint = self.run_frame(dc, s, n, g)
        dac = self.dac(times, vint)
        steps = self.steps(times, vint)
        positive = measure.chop_step([step for step, polarity, _ in steps if polarity > 0], dac)
        negative = measure.chop_step([step for step, polarity, _ in steps if polarity < 0], dac)
        value = measure.demodulated_step(positive, negative)
        self.log("measure", dc, s, n, g, dac, value)
        return value


# -----------------------------------------------------------------------------
# Trim
# -----------------------------------------------------------------------------
def search_header(setup):
    """The corner's header at the trim conditions, 25 C and 1.8 V."""
    text = Path(setup.header).read_text()
    text = re.sub(r"(?m)^\.temp .*$", f".temp {SEARCH_TEMP}", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={SEARCH_VDD}", text)
    path = setup.folder / "header_trim.spice"
    path.write_text(text)
    return path


Trimmed = namedtuple("Trimmed", "sign offset_code gain_code offset_residue gain_residue")


def trim(front):
    """Offset code by a signed binary search at mid gain, then the gain code.

    The residues are those of the search at 25 C: S at zero signal in DAC
    steps, scaled to the gain code found, and the gain error in percent.
    """
    sign, offset_code, residue, _ = search.signed_search(lambda s, n: front.evaluate(0.0, s, n, MID_GAIN), CODE_BITS)

    # The zero scales with 1/Cg, so the residue at mid gain stands in for it.
    def gain_error(g):
        zero = residue * gain_capacitor(MID_GAIN) / gain_capacitor(g)
        high = front.evaluate(HALF_SPAN, sign, offset_code, g)
        return measure.gain_error_pct(zero - (high - zero), high)

    gain_code, gain_residue, _ = search.binary_search(gain_error, CODE_BITS, rising=False)
    offset_residue = residue * gain_capacitor(MID_GAIN) / gain_capacitor(gain_code)
    return Trimmed(sign, offset_code, gain_code, offset_residue, gain_residue)


def figures(found, zero, low, high):
    """Printed results of a trim: codes, signed residues at 25 C and their drift, and the row figures.

    zero, low and high are S at the corner for dC = 0, -span/2 and +span/2.
    """
    offset = measure.offset_pct(zero)
    gain_error = measure.gain_error_pct(low, high)
    offset_residue = measure.offset_pct(found.offset_residue)
    return {
        "offset_sign":        found.sign,
        "offset_code":        found.offset_code,
        "gain_code":          found.gain_code,
        "offset_residue_pct": f"{offset_residue:.4f}",
        "offset_drift_pct":   f"{offset - offset_residue:.4f}",
        "gain_residue_pct":   f"{found.gain_residue:.4f}",
        "gain_drift_pct":     f"{gain_error - found.gain_residue:.4f}",
        "offset_pct":         f"{abs(offset):.4f}",
        "gain_error_pct":     f"{abs(gain_error):.4f}",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/trim")))
    args = parser.parse_args(argv)

    setup = Setup(Path(args.folder).resolve(), args.corner)
    session = Session(setup.folder / "trim.log", setup.init_lines())
    try:
        found = trim(SearchFront(session, setup, search_header(setup)))
        codes = (found.sign, found.offset_code, found.gain_code)
        print(f"* trimmed at {SEARCH_TEMP} C and {SEARCH_VDD} V: sign {found.sign}, offset code {found.offset_code}, "
              f"gain code {found.gain_code}")
        corner = MeasureFront(session, setup, setup.header, 3)
        zero = corner.evaluate(0.0, *codes)
        low = corner.evaluate(-HALF_SPAN, *codes)
        high = corner.evaluate(HALF_SPAN, *codes)
    except (SimulationError, measure.MeasureError, search.SearchError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    for name, value in figures(found, zero, low, high).items():
        print(f"{name} = {value}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
