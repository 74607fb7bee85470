"""Shared-library ngspice session"""

import ctypes
import re
from pathlib import Path

import numpy as np

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"
ERROR_PATTERNS = re.compile(
    r"\berror\b|simulation\(s\) aborted|timestep too small|run simulation\(s\) aborted|no such vector"
    r"|cannot recover|singular matrix: check",
    re.IGNORECASE,
)


class NgSpiceError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class NgSpice:
    """One ngspice instance in this process.

    The shared library keeps global state, so every NgSpice object in a process drives the same
    simulator. Load a deck once, then run analyses with alterparam and reset between them.
    """

    _library = None
    _callbacks = None
    _instance = None

    def __init__(self, library=DEFAULT_LIBRARY, echo=False):
        self.echo = echo
        self.output = []
        self.exited = None
        cls = type(self)
        if cls._library is None:
            cls._library = self._open(library)
        cls._instance = self
        self._lib = cls._library
        # Match the start-up that signoff gives its own runs: one thread, HSPICE-style parsing of the
        # kit's models, and no stop on a BSIM4 bin check at -40 C
        for setting in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"):
            self.command(setting)

    @classmethod
    def _open(cls, library):
        if not Path(library).exists():
            raise NgSpiceError(f"ngspice library not found: {library}")
        lib = ctypes.CDLL(library)
        lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _CONTROLLED_EXIT, _SEND_DATA, _SEND_INIT_DATA, _BG_RUNNING, ctypes.c_void_p]
        lib.ngSpice_Init.restype = ctypes.c_int
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Command.restype = ctypes.c_int
        lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        lib.ngSpice_Circ.restype = ctypes.c_int
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        lib.ngSpice_CurPlot.argtypes = []
        lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        lib.ngSpice_AllPlots.argtypes = []
        lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)

        # Keep the callbacks referenced, or ctypes frees them under ngspice
        cls._callbacks = (
            _SEND_CHAR(cls._on_output),
            _SEND_STAT(lambda text, ident, user: 0),
            _CONTROLLED_EXIT(cls._on_exit),
            _SEND_DATA(0),
            _SEND_INIT_DATA(0),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        if lib.ngSpice_Init(*cls._callbacks, None) != 0:
            raise NgSpiceError("ngSpice_Init failed")
        return lib

    @classmethod
    def _on_output(cls, text, ident, user):
        line = text.decode(errors="replace") if text else ""
        if cls._instance is not None:
            cls._instance.output.append(line)
            if cls._instance.echo:
                print(line)
        return 0

    @classmethod
    def _on_exit(cls, status, unload, quit_requested, ident, user):
        if cls._instance is not None:
            cls._instance.exited = (status, quit_requested)
        return 0

    def _check_alive(self):
        if self.exited is not None:
            raise NgSpiceError(f"ngspice has exited (status {self.exited[0]}) and must not be used again")

    def _errors_since(self, mark):
        return [line for line in self.output[mark:] if ERROR_PATTERNS.search(line)]

    def command(self, text):
        """Send one command and return its output lines, raising on an error line."""
        self._check_alive()
        mark = len(self.output)
        status = self._lib.ngSpice_Command(text.encode())
        lines = self.output[mark:]
        errors = self._errors_since(mark)
        if status != 0 or errors or self.exited is not None:
            raise NgSpiceError(f"command {text!r} failed: " + " | ".join(errors or lines[-5:] or [f"status {status}"]))
        return lines

    def load(self, deck):
        """Load a deck given as text or as a list of lines (title first, .end last)."""
        self._check_alive()
        lines = deck.splitlines() if isinstance(deck, str) else list(deck)
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        mark = len(self.output)
        status = self._lib.ngSpice_Circ(array)
        errors = self._errors_since(mark)
        if status != 0 or errors or self.exited is not None:
            raise NgSpiceError("deck did not load: " + " | ".join(errors or [f"status {status}"]))

    def source(self, path):
        path = Path(path)
        if not path.is_file():
            raise NgSpiceError(f"deck not found: {path}")
        return self.command(f"source {path}")

    def current_plot(self):
        self._check_alive()
        name = self._lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def plots(self):
        return self._strings(self._lib.ngSpice_AllPlots())

    def vector_names(self, plot=None):
        return self._strings(self._lib.ngSpice_AllVecs((plot or self.current_plot()).encode()))

    @staticmethod
    def _strings(pointer):
        names = []
        if pointer:
            index = 0
            while pointer[index] is not None:
                names.append(pointer[index].decode())
                index += 1
        return names

    def run(self, analysis):
        """Run one analysis (for example 'ac lin 401 9e6 12e6') and return the new plot's name."""
        before = set(self.plots())
        self.command(analysis)
        plot = self.current_plot()
        if plot in before or plot in ("", "const"):
            raise NgSpiceError(f"analysis {analysis!r} made no new plot")
        return plot

    def alter(self, **parameters):
        """Set deck parameters with alterparam and re-parse the circuit with reset."""
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value}")
        self.command("reset")

    def vector(self, name, plot=None):
        """Copy a vector of the current plot (or of plot) into a numpy array."""
        self._check_alive()
        full_name = f"{plot}.{name}" if plot else name
        info = self._lib.ngGet_Vec_Info(full_name.encode())
        if not info:
            raise NgSpiceError(f"vector {full_name!r} not found")
        vector = info.contents
        if vector.length <= 0:
            raise NgSpiceError(f"vector {full_name!r} is empty")
        if vector.compdata:
            raw = np.ctypeslib.as_array(ctypes.cast(vector.compdata, ctypes.POINTER(ctypes.c_double)), shape=(vector.length, 2))
            return raw[:, 0] + 1j * raw[:, 1]
        if vector.realdata:
            return np.ctypeslib.as_array(vector.realdata, shape=(vector.length,)).copy()
        raise NgSpiceError(f"vector {full_name!r} has no data")

    def destroy_plots(self):
        self.command("destroy all")
