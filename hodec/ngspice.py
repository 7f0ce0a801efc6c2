# =============================================================================
# ngspice.py           HODEC ngspice runs for command benches
# =============================================================================
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
STDCELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS = ["bias", "preamp_ota", "gain_array", "offset_array", "excite", "demod", "integrator", "slope_dac", "comparator"]

# Runs by hand take the typical corner only. The other corners swap the
# kit's passive sections, which signoff does when it calls a bench.
TYPICAL = {"vdd": 1.8, "temp": 25}

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Unable to open input file|Too (few|many) parameters for subcircuit|could not find a valid modelname", re.I | re.M)


# Tolerances for the long clocked runs. Currents converge to 100 pA (the slope
# current is 150 nA) and the KLU solver factors faster, which together halve
# the run time. Against the defaults, a trim frame at tt moved S by 0.01%.
LONG_RUN_OPTIONS = ".option abstol=1e-10 vntol=1e-5 chgtol=1e-13 klu"


def cpu_minutes():
    """Processor time of this process and its finished children, for the bench's CPU record."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


class SimulationError(RuntimeError):
    """An ngspice run that failed, timed out or left an error in its log."""


class Setup:
    """Models, corner and cells of one run: signoff's when it calls the bench, else built here."""

    def __init__(self, folder, corner="tt"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.environment = dict(os.environ)
        else:
            self._by_hand(corner)

    def _by_hand(self, corner):
        if corner != "tt":
            raise SimulationError(f"corner {corner} runs through signoff sim; by hand only tt")
        self.corner, self.temp, self.vdd = corner, TYPICAL["temp"], TYPICAL["vdd"]
        library = KIT / "libs.tech/combined/sky130.lib.spice"
        self.header = self.folder / "header.spice"
        self.header.write_text(f".lib {library} tt\n.temp {self.temp}\n.param vdd={self.vdd}\n")
        self.netlist = self.folder / "cells.spice"
        texts = []
        for cell in CELLS:
            path = ROOT / "build/xschem" / f"{cell}.spice"
            if not path.exists():
                raise SimulationError(f"{path} is missing: run make netlist")
            texts.append(path.read_text())
        self.netlist.write_text("\n".join(texts))
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        self.environment = dict(os.environ) | {"SPICE_USERINIT_DIR": str(self.folder)}

    def init_lines(self):
        """The start-up commands that batch runs read from .spiceinit, for a library session."""
        folder = self.environment.get("SPICE_USERINIT_DIR")
        path = Path(folder) / ".spiceinit" if folder else None
        if not path or not path.exists():
            raise SimulationError("no .spiceinit for this run: SPICE_USERINIT_DIR is unset or empty")
        return [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]

    def includes(self):
        return [f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{STDCELLS}"']


def start(deck, setup, name, line_buffered=False):
    """Write a deck and start ngspice on it in the background."""
    path = setup.folder / f"{name}.sp"
    path.write_text(deck)
    log = setup.folder / f"{name}.log"

    # The co-simulated logic prints through the stdout of ngspice, which a
    # file buffers until ngspice flushes it. Under signoff (norefvalue) that
    # is at the end of the run, so each line is flushed on its own.
    command = ["ngspice", "-b", path.name]
    if line_buffered:
        command = ["stdbuf", "-oL", *command]
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=setup.folder, stdout=out, stderr=subprocess.STDOUT,
                                   env=setup.environment)
    return process, log


def finish(process, log, minutes):
    """Wait for a run and return its log, raising on a time-out, an exit code or an error line."""
    try:
        code = process.wait(timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        process.kill()
        raise SimulationError(f"{log.name}: ngspice ran over {minutes} minutes") from None
    text = Path(log).read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{log}: ngspice exit code {code}")
    if match := ERROR.search(text):
        line = text[match.start():].split("\n", 1)[0]
        raise SimulationError(f"{log}: {line.strip()}")
    return text
