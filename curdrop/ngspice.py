# ----------------------------------------------------------------------------
# ngspice.py    Shared-library ngspice session for search benches
# ----------------------------------------------------------------------------
"""One ngspice circuit held in memory, so a search keeps its mismatch draw.

    session = Session(lines)
    session.command("alter vterm dc = 1e-4")
    session.op()
    session.value("out")
    session.sweep("vterm", -1e-4, 1e-4, 1e-5)
    session.vector("out")
"""

import ctypes
import ctypes.util
import math
import os


class SimulationError(Exception):
    """ngspice refused a command, failed an analysis or gave no value."""


class _Vector(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library():
    path = os.environ.get("CURDROP_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not path:
        raise SimulationError("libngspice not found (set CURDROP_LIBNGSPICE)")
    return ctypes.CDLL(path)


class Session:
    """A circuit loaded from deck lines into libngspice, one per process."""

    _loaded = False

    def __init__(self, lines, log=None):
        if Session._loaded:
            raise SimulationError("libngspice holds one session a process")
        Session._loaded = True
        self.log = log
        self.output = []
        self.errors = []
        self.exited = False
        self._lib = _library()
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda *args: 0), _EXIT(self._exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.command("set num_threads=1")
        self._init_file()
        array = (ctypes.c_char_p * (len(lines) + 2))()
        array[:len(lines) + 1] = [line.encode() for line in ["* curdrop search", *lines]]
        array[len(lines) + 1] = None
        self._check(self._lib.ngSpice_Circ(array), "loading the circuit")

    def _init_file(self):
        """Run the .spiceinit that a plain ngspice run would read (device models)."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        path = os.path.join(folder, ".spiceinit") if folder else None
        if not path or not os.path.exists(path):
            return
        with open(path) as handle:
            for line in handle:
                line = line.strip()
                if line and not line.startswith("*"):
                    self.command(line)

    def _print(self, text, _identity, _user):
        line = text.decode(errors="replace")
        if line.startswith("stdout "):
            line = line[7:]
        elif line.startswith("stderr "):
            line = line[7:]
            lowered = line.lower()
            if "error" in lowered and "no error" not in lowered:
                self.errors.append(line)
        self.output.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def _check(self, status, what):
        if status != 0 or self.exited or self.errors:
            detail = "; ".join(self.errors[-3:]) or f"status {status}"
            raise SimulationError(f"ngspice failed {what}: {detail}")

    def command(self, text):
        if self.log:
            self.log.write(f"> {text}\n")
        self._check(self._lib.ngSpice_Command(text.encode()), f"at '{text}'")

    def note(self, text):
        """A line of the bench's own in the log."""
        if self.log:
            self.log.write(f"# {text}\n")

    def op(self):
        self.command("destroy all")
        self.command("op")

    def sweep(self, source, start, stop, step):
        """DC sweep of source: one operating point, then continuation."""
        self.command("destroy all")
        self.command(f"dc {source} {start!r} {stop!r} {step!r}")

    def vector(self, name):
        """Every value of a real vector of the current plot."""
        vector = self._lib.ngGet_Vec_Info(name.encode())
        if not vector or vector.contents.length < 1 or not vector.contents.real:
            raise SimulationError(f"no vector {name}")
        numbers = vector.contents.real[:vector.contents.length]
        if not all(math.isfinite(number) for number in numbers):
            raise SimulationError(f"vector {name} holds {[n for n in numbers if not math.isfinite(n)][0]}")
        return numbers

    def value(self, name):
        return self.vector(name)[0]
