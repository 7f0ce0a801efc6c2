# =============================================================================
# session.py           HODEC ngspice session through libngspice
# =============================================================================
import ctypes
import ctypes.util
import re
from pathlib import Path

import numpy as np

from .ngspice import ERROR, SimulationError


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice session that keeps its circuit across alterparam and reset.

    The library keeps global state, so a process holds one session at a time.
    """

    def __init__(self, log, init=()):
        self.log = open(log, "w")
        self.lines = []
        self.exited = False
        path = ctypes.util.find_library("ngspice") or "libngspice.so"
        self.library = ctypes.CDLL(path)
        # callbacks are kept on self so that they outlive this call
        self._send = SEND_CHAR(self._on_text)
        self._stat = SEND_STAT(lambda text, ident, user: 0)
        self._exit = EXIT(self._on_exit)
        self._running = RUNNING(lambda running, ident, user: 0)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Init(self._send, self._stat, self._exit, None, None, self._running, None)
        # The library reads no start-up file, so the batch runs' settings are given here.
        for line in (*init, "set num_threads=1"):
            self.command(line)

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one command and return what it printed, raising on an error line."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        if self.library.ngSpice_Command(text.encode()) != 0 or self.exited:
            raise SimulationError(f"ngspice refused '{text}'")
        printed = "\n".join(self.lines[start:])
        if match := ERROR.search(printed):
            raise SimulationError(f"'{text}': {printed[match.start():].splitlines()[0].strip()}")
        self.log.flush()
        return printed

    def load(self, deck):
        """Load a circuit from its text, title line first."""
        lines = [line.encode() for line in deck.splitlines() if line.strip()] + [b".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        start = len(self.lines)
        if self.library.ngSpice_Circ(array) != 0:
            raise SimulationError("ngspice could not load the circuit")
        printed = "\n".join(self.lines[start:])
        if match := ERROR.search(printed):
            raise SimulationError(f"loading: {printed[match.start():].splitlines()[0].strip()}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def close(self):
        self.log.close()
