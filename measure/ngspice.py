import ctypes
import math
import os
import pwd
import re

import numpy as np

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"

# ngspice returns 0 from nearly every call, even after an error, so its printed
# lines are the only evidence of a failure
_ERROR = re.compile(
    r"^\s*(error\b(?!\s*=)|fatal\b)"
    r"|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line, ignored|undefined parameter"
    r"|cannot recover|no circuit loaded|aren't any circuits loaded"
    r"|command '\w+' (is )?(ignored|skipped)|couldn't be loaded",
    re.IGNORECASE)

_START_UP = re.compile(r"transient op started", re.IGNORECASE)

_ANALYSES = {"op", "ac", "tran", "dc", "noise", "tf", "pz", "sens", "disto", "sp"}

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                    ctypes.c_int, ctypes.c_void_p)

_VECTOR_COMPLEX = 2

_started = False


class NgspiceError(RuntimeError):
    """ngspice reported an error, or the library can't be used."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),
        ("v_length", ctypes.c_int),
    ]


def library_path():
    """The shared library to load: $NGSPICE_LIBRARY, else the installed one."""
    return os.environ.get("NGSPICE_LIBRARY") or DEFAULT_LIBRARY


def error_lines(lines):
    """The lines of ngspice output that report an error."""
    return [line for line in lines if _ERROR.search(line)]


def from_start_up(lines):
    """Whether ngspice took the operating point from its start-up transient, as optran does or as a silent fallback."""
    return any(_START_UP.search(line) for line in lines)


def startup_lines(path):
    """The commands of a .spiceinit file, without blank and comment lines."""
    with open(path, encoding="utf-8") as handle:
        lines = [line.strip() for line in handle]
    return [line for line in lines if line and not line.startswith(("*", "#"))]


def _library_startup_file():
    # the shared library reads ./.spiceinit, else the one in the passwd home
    # folder, and never looks at SPICE_USERINIT_DIR. ngSpice_nospiceinit can't
    # turn that off because it crashes when called before ngSpice_Init.
    for folder in (os.getcwd(), pwd.getpwuid(os.getuid()).pw_dir):
        path = os.path.join(folder, ".spiceinit")
        if os.path.isfile(path):
            return path
    return None


def _user_startup_file():
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return None
    path = os.path.join(folder, ".spiceinit")
    if not os.path.isfile(path):
        raise NgspiceError(f"SPICE_USERINIT_DIR is {folder}, which holds no .spiceinit")
    return path


class Ngspice:
    """The one ngspice instance of this process, driven by synchronous commands."""

    def __init__(self, library=None):
        global _started
        if _started:
            raise NgspiceError("ngspice was already started in this process, reuse that instance")
        path = library or library_path()
        try:
            self._lib = ctypes.CDLL(path)
            self._declare()
        except (OSError, AttributeError) as error:
            raise NgspiceError(f"can't use {path} as the ngspice library: {error}") from None
        user_file = _user_startup_file()
        library_file = _library_startup_file()

        self.output = []
        self.exit_status = None
        self.circuit_loaded = False
        self._callbacks = (_SEND_CHAR(self._send_char), _SEND_STAT(self._send_stat),
                           _CONTROLLED_EXIT(self._controlled_exit))
        _started = True
        self._lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        self._check(self.output, "ngSpice_Init")

        # start-up file, exactly once
        self.startup_files = [library_file] if library_file else []
        if user_file and not (library_file and os.path.samefile(user_file, library_file)):
            for line in startup_lines(user_file):
                self.command(line)
            self.startup_files.append(user_file)
        self.command("set num_threads=1")

    def _declare(self):
        lib = self._lib
        lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _CONTROLLED_EXIT,
                                     ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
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

    # callbacks
    def _send_char(self, text, ident, user):
        line = text.decode("utf-8", errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.output.append(line)
        return 0

    def _send_stat(self, text, ident, user):
        return 0

    def _controlled_exit(self, status, unload, quit, ident, user):
        self.exit_status = status
        return 0

    def _alive(self):
        if self.exit_status is not None:
            raise NgspiceError(f"ngspice has exited (status {self.exit_status}) and can't be used again in this process")

    def _check(self, lines, what):
        errors = error_lines(lines)
        if self.exit_status is not None and not errors:
            errors = [f"controlled exit with status {self.exit_status}"]
        if errors:
            raise NgspiceError(f"{what}: " + " | ".join(errors[:4]))

    def command(self, text):
        """Run one command synchronously. Returns its printed lines, raises NgspiceError on an error."""
        self._alive()
        words = text.split()
        if not words:
            raise NgspiceError("empty command")
        verb = words[0].lower()
        if verb.startswith("bg_"):
            raise NgspiceError(f"{verb} runs in a background thread, run the analysis synchronously")
        start = len(self.output)
        plot = self.current_plot()
        self._lib.ngSpice_Command(text.encode())
        lines = self.output[start:]
        self._check(lines, text)
        if verb == "remcirc":
            self.circuit_loaded = False

        # a failed analysis can stay silent and leave the old plot in place
        if verb in _ANALYSES and self.current_plot() == plot:
            raise NgspiceError(f"{text}: ran no analysis")
        return lines

    def load_circuit(self, lines):
        """Load a netlist given as lines or one text (title first). A circuit loaded before is removed with its plots."""
        self._alive()
        if isinstance(lines, str):
            lines = lines.splitlines()
        lines = [str(line) for line in lines]
        if not lines:
            raise NgspiceError("empty netlist")
        if self.circuit_loaded:
            self.command("remcirc")
            self.command("destroy all")
            self.circuit_loaded = False
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.output)
        status = self._lib.ngSpice_Circ(array)
        self._check(self.output[start:], "ngSpice_Circ")
        if status != 0:
            raise NgspiceError(f"ngSpice_Circ returned {status}")
        self.circuit_loaded = True

    def alter_parameter(self, name, value):
        """Set a .param with alterparam and reload the circuit with reset."""
        value = float(value)
        # a value ngspice can't parse makes the library exit for good, so check it here
        if not math.isfinite(value):
            raise NgspiceError(f"parameter {name} can't be {value}")
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise NgspiceError(f"bad parameter name {name!r}")
        self.command(f"alterparam {name}={value!r}")
        self.command("reset")

    def current_plot(self):
        """The name of the current plot (const before any analysis)."""
        self._alive()
        name = self._lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vector_names(self, plot=None):
        """The names of the vectors in a plot, the current one by default."""
        self._alive()
        names = self._lib.ngSpice_AllVecs((plot or self.current_plot()).encode())
        found = []
        index = 0
        while names and names[index]:
            found.append(names[index].decode())
            index += 1
        return found

    def vector(self, name):
        """A copy of a vector as a numpy array, complex where ngspice holds it complex."""
        self._alive()
        start = len(self.output)
        info = self._lib.ngGet_Vec_Info(name.encode())
        del self.output[start:]
        if not info:
            raise NgspiceError(f"no vector {name} in plot {self.current_plot()}")
        vector = info.contents
        length = vector.v_length
        if length <= 0:
            raise NgspiceError(f"vector {name} is empty")
        if vector.v_flags & _VECTOR_COMPLEX:
            if not vector.v_compdata:
                raise NgspiceError(f"vector {name} has no complex data")
            pairs = np.ctypeslib.as_array(vector.v_compdata, shape=(2 * length,))
            return pairs.view(np.complex128).copy()
        if not vector.v_realdata:
            raise NgspiceError(f"vector {name} has no real data")
        return np.ctypeslib.as_array(vector.v_realdata, shape=(length,)).copy()
