# ---------------------------------------------------------------------------------------------
# session.py   one ngspice transient paused and resumed from Python
# ---------------------------------------------------------------------------------------------

import ctypes
import os
from pathlib import Path

import numpy as np

import spice

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "libngspice.so.0")
FAILURES = ("error", "fatal", "timestep too small", "aborted", "singular matrix")

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                           ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


def saved_vectors(deck_text):
    """Vectors named on the .save cards of a deck, continuation lines joined."""
    return [vector for words in spice.netlist_lines([deck_text])
            if words[0].lower() == ".save" for vector in words[1:]]


class Session:
    """ngspice's shared library holding one circuit whose transient halts at set times.

    The library keeps one circuit for the process, so a bench opens one session at a time.
    Every line ngspice prints goes to NAME.log in the run folder, and a line that reports a
    failure raises at the command that printed it. A voltage source written `dc 0 external`
    takes its value from the session's source function of time, or of time and the source's
    name where named is set; altering a PWL source instead cost about 0.8 CPU seconds an alter
    on the TDC bench's deck."""

    _library = None
    _current = None
    _callbacks = None

    def __init__(self, workdir, name, source=None):
        self.workdir = Path(workdir)
        self.source = source
        self.name = name
        self.named = False
        self.log_path = self.workdir / f"{name}.log"
        self.lines = []
        self.saves = []
        self.exited = False
        Session._current = self
        if Session._library is None:
            try:
                library = ctypes.CDLL(LIBRARY)
            except OSError as error:
                raise spice.SimulationError(f"ngspice shared library {LIBRARY}: {error}") from error
            library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            library.ngSpice_Command.argtypes = [ctypes.c_char_p]
            library.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
            library.ngSpice_SetBkpt.restype = ctypes.c_bool
            Session._callbacks = (_SEND_CHAR(Session._print), _SEND_STAT(lambda *args: 0),
                                  _EXIT(Session._exit), _SOURCE(Session._source))
            if library.ngSpice_Init(*Session._callbacks[:3], None, None, None, None) != 0 or \
                    library.ngSpice_Init_Sync(Session._callbacks[3], None, None, None, None) != 0:
                raise spice.SimulationError("ngspice shared library did not start")
            Session._library = library
        self.library = Session._library

        # the kit's start-up settings, as every ngspice of the project
        init = Path(spice.environment()["SPICE_USERINIT_DIR"]) / ".spiceinit"
        if not init.is_file():
            raise spice.SimulationError(f"start-up file {init} missing")
        self.log_path.write_text("")
        for line in init.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())
        self.command("set num_threads=1")

    @staticmethod
    def _print(text, ident, data):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        if Session._current is not None:
            Session._current.lines.append(line)
        return 0

    @staticmethod
    def _source(value, time, name, ident, data):
        current = Session._current
        if current is None or current.source is None:
            return 1
        value[0] = current.source(time, name.decode()) if current.named else current.source(time)
        return 0

    @staticmethod
    def _exit(status, unload, quit_request, ident, data):
        if Session._current is not None:
            Session._current.exited = True
            Session._current.lines.append(f"ngspice exit {status}")
        return 0

    def command(self, text):
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        new = self.lines[start:]
        with open(self.log_path, "a") as log:
            log.write(f"> {text}\n" + "".join(line + "\n" for line in new))
        bad = [line for line in new if any(word in line.lower() for word in FAILURES)
               and "no error" not in line.lower()]
        if status != 0 or bad or self.exited:
            raise spice.SimulationError(f"{self.name}: ngspice failed on '{text}' (status {status}):\n"
                                        + "\n".join((bad or new)[-15:]))
        return new

    def load(self, deck_text):
        """Write NAME.sp and read it in; the deck holds no control block.

        The deck's .save cards are kept and given again as save commands before each run or
        resume, because `delete all`, which clears the stops, clears the saves as well, and a
        run without them keeps every node (the whole loop deck then held 3.8 GB against 2.3)."""
        deck = self.workdir / f"{self.name}.sp"
        deck.write_text(deck_text)
        self.saves = saved_vectors(deck_text)
        self.command(f"source {deck}")

    def run_until(self, time, started):
        """Start or resume the transient until its first time point past time."""
        if started and self.now() > time:
            return
        self.command("delete all")
        if self.saves:
            self.command("save " + " ".join(self.saves))
        self.command(f"stop when time > {time:.9e}")
        self.command("resume" if started else "run")
        if self.now() <= time:
            raise spice.SimulationError(f"{self.name}: transient ended at {self.now():.4g} s, "
                                        f"before {time:.4g} s")

    def vector(self, name, start=0):
        """Values of one vector of the running plot from index start on, copied."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise spice.SimulationError(f"{self.name}: no vector {name}")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(length,))[start:].copy()

    def now(self):
        return float(self.vector("time")[-1])

    def breakpoint(self, time):
        """A time point exactly at time, which must lie ahead of the simulated time."""
        if not self.library.ngSpice_SetBkpt(float(time)):
            raise spice.SimulationError(f"{self.name}: no breakpoint at {time:.6g} s")
