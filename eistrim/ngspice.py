"""One ngspice session through the shared library, for searches that rerun DC analyses on one circuit."""

import ctypes
import ctypes.util
import math
import os
import re
from pathlib import Path

LIBRARY = ctypes.util.find_library("ngspice") or "/usr/local/lib/libngspice.so"

# Lines after which no figure of the run can be trusted
FAILURE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line|undefined parameter|unable to open|could not find"
    r"|unknown subckt|too (few|many) parameters for subcircuit|cannot recover|dc solution failed"
    r"|not or not yet available|is not available or has zero length",
    re.IGNORECASE)

# ngspice falls back to a transient when gmin and source stepping fail, and reports success.
# The result can be a floating node or a latch at either state, so it is refused.
FALLBACK = re.compile(r"transient op started", re.IGNORECASE)

NAME = re.compile(r"[a-z][\w.#+-]*", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_library = None
_active = None


def _load_library():
    global _library
    if _library is None:
        try:
            library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SimulationError(f"cannot load the ngspice shared library {LIBRARY}: {error}") from None
        library.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, ctypes.c_void_p, ctypes.c_void_p,
                                         ctypes.c_void_p, ctypes.c_void_p]
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        _library = library
    return _library


# callbacks, kept alive for the life of the process
@_SendChar
def _on_output(text, ident, user):
    if _active is not None:
        _active._receive(text.decode(errors="replace"))
    return 0


@_SendStat
def _on_status(text, ident, user):
    return 0


@_ControlledExit
def _on_exit(status, unload, quit, ident, user):
    if _active is not None:
        _active.exit_status = status
    return 0


class Session:
    """A circuit loaded once into the shared library; sources are altered and analyses rerun on it.

    Parameters drawn at load time (the mismatch samples under .option seed) stay the same for the
    whole session.
    """

    def __init__(self, deck, log=None):
        global _active
        self.deck = Path(deck).resolve()
        if re.search(r"\s", str(self.deck)):
            raise SimulationError(f"ngspice's source command can't take a path with white space: {self.deck}")
        if not self.deck.is_file():
            raise SimulationError(f"no deck at {self.deck}")
        if _active is not None:
            raise SimulationError("another ngspice session is open in this process")
        self.log = open(log, "w", buffering=1) if log else None
        self.exit_status = None
        self._lines = []
        library = _load_library()
        _active = self
        try:
            # A fresh init per session resets the variables and circuits of the one before.
            if library.ngSpice_Init(_on_output, _on_status, _on_exit, None, None, None, None) != 0:
                raise SimulationError("ngSpice_Init failed")
            self._settings()
            self.command(f"source {self.deck}")
        except BaseException:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        global _active
        if _active is self:
            _active = None
        if self.log:
            self.log.close()
            self.log = None

    def _receive(self, text):
        stream, _, line = text.partition(" ")
        self._lines.append((stream, line))
        if self.log:
            self.log.write(f"{line}\n")

    def _settings(self):
        # the shared library does not read SPICE_USERINIT_DIR itself
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if folder and Path(folder, ".spiceinit").is_file():
            for line in Path(folder, ".spiceinit").read_text().splitlines():
                if line.strip() and not line.lstrip().startswith(("*", "#")):
                    self.command(line.strip())
        self.command("set num_threads=1")
        self.command("set ngbehavior=hsa")
        for name, wanted in (("num_threads", "1"), ("ngbehavior", "hsa")):
            if (seen := self.variable(name)) != wanted:
                raise SimulationError(f"ngspice's {name} reads '{seen}', not '{wanted}'")

    def command(self, text):
        """Run one ngspice command and return what it printed. Any error line raises."""
        if self.exit_status is not None:
            raise SimulationError(f"ngspice stopped (status {self.exit_status}) and takes no more commands")
        if self.log:
            self.log.write(f"> {text}\n")
        self._lines = []
        returned = _library.ngSpice_Command(text.encode())
        lines, self._lines = self._lines, []
        failures = [line.strip() for _, line in lines if FAILURE.search(line)]
        if failures:
            raise SimulationError(f"ngspice failed on '{text}': " + " / ".join(failures[:3]))
        if any(FALLBACK.search(line) for _, line in lines):
            raise SimulationError(f"'{text}' found its operating point only through ngspice's transient fallback")
        if returned != 0 or self.exit_status is not None:
            raise SimulationError(f"ngspice failed on '{text}' and returned {returned}")
        return [line for stream, line in lines if stream == "stdout"]

    def variable(self, name):
        printed = [line.strip() for line in self.command(f"echo ${name}") if line.strip()]
        if len(printed) != 1:
            raise SimulationError(f"echo of ngspice's {name} printed {printed!r}")
        return printed[0]

    def alter(self, source, volts):
        if not NAME.fullmatch(source) or not math.isfinite(volts):
            raise SimulationError(f"can't set {source!r} to {volts!r}")
        self.command(f"alter {source} dc = {volts!r}")

    def plot(self):
        name = _library.ngSpice_CurPlot()
        return name.decode() if name else ""

    def analysis(self, text):
        """Run an analysis and return the name of the plot it made."""
        before = self.plot()
        self.command(text)
        after = self.plot()
        if not after or after == before or after == "const":
            raise SimulationError(f"'{text}' made no plot")
        return after

    def vector(self, plot, name, length):
        """The real values of plot.name, exactly length of them, every one finite."""
        full = f"{plot}.{name}"
        self._lines = []
        pointer = _library.ngGet_Vec_Info(full.encode())
        self._lines = []
        if not pointer:
            raise SimulationError(f"ngspice has no vector {full}")
        info = pointer.contents
        if not info.v_realdata:
            raise SimulationError(f"vector {full} holds no real data")
        if info.v_length != length:
            raise SimulationError(f"vector {full} has {info.v_length} points, not {length}")
        values = [info.v_realdata[index] for index in range(length)]
        if not all(map(math.isfinite, values)):
            raise SimulationError(f"vector {full} is not finite: {values}")
        return values

    def operating_point(self, temperature, nodes):
        """Node voltages at one temperature, whatever the deck's .temp.

        A one-point DC sweep of temp sets the circuit temperature and reruns every device's
        temperature update before the solution, which a plain op at the deck's .temp does not.
        """
        plot = self.analysis(f"dc temp {temperature:g} {temperature:g} 1")
        swept = self.vector(plot, "temp-sweep", 1)[0]
        if abs(swept - temperature) > 1e-9:
            raise SimulationError(f"the operating point ran at {swept} C, not {temperature} C")
        values = {node: self.vector(plot, node, 1)[0] for node in nodes}
        self.command(f"destroy {plot}")
        return values

    def temperature_sweep(self, start, stop, step, nodes):
        """(temperatures, {node: voltages}) of one DC sweep of temp from start to stop."""
        count = round((stop - start) / step) + 1
        if count < 2 or abs(start + (count - 1) * step - stop) > 1e-9 * max(1.0, abs(stop)):
            raise SimulationError(f"a sweep from {start} to {stop} C in steps of {step} C does not end on {stop} C")
        plot = self.analysis(f"dc temp {start:g} {stop:g} {step:g}")
        temperatures = self.vector(plot, "temp-sweep", count)
        for index, value in enumerate(temperatures):
            if abs(value - (start + index * step)) > 1e-6:
                raise SimulationError(f"point {index} of the sweep ran at {value} C, not {start + index * step} C")
        values = {node: self.vector(plot, node, count) for node in nodes}
        self.command(f"destroy {plot}")
        return temperatures, values
