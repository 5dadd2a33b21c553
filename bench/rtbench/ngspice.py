import ctypes
import os
import re
from pathlib import Path

import numpy as np

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "libngspice.so.0")

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                   r"could not find a valid modelname|is not a valid", re.I)
CONVERGENCE_FAILED = re.compile(r"stepping failed|singular matrix|iteration limit reached", re.I)
DATA_ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")
ANALYSES = ("op", "dc", "tran", "ac", "noise")


def analysis_fault(lines):
    """Why an analysis's output shows it failed, or None.

    Gmin and source stepping print failures and singular-matrix warnings on their way to a converged solution,
    so only what comes after the last of them counts: the analysis must still write data rows.
    """
    errors = [line for line in lines if ERROR.search(line)]
    if errors:
        return "; ".join(errors[:5])
    last_failure = max((index for index, line in enumerate(lines) if CONVERGENCE_FAILED.search(line)), default=-1)
    rows = [int(match.group(1)) for line in lines[last_failure + 1:] if (match := DATA_ROWS.search(line))]
    if not rows or min(rows) == 0:
        if last_failure >= 0:
            return f"ended unconverged after: {lines[last_failure].strip()}"
        return "wrote no data"
    return None


class SpiceError(RuntimeError):
    pass


def startup():
    """The start-up commands. The shared library reads no .spiceinit, so the one signoff writes is replayed."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and Path(folder, ".spiceinit").is_file():
        lines = Path(folder, ".spiceinit").read_text().splitlines()
        return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    return ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One shared ngspice session. A circuit keeps its mismatch draw across alter and repeated analyses."""

    def __init__(self, log=None):
        self.lines = []
        self.log = Path(log) if log else None
        self.exited = None
        self._library = ctypes.CDLL(LIBRARY)
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self._library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit))
        self._library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        for line in startup():
            self.command(line)

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            with self.log.open("a") as handle:
                handle.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def _check(self, start, what):
        lines = self.lines[start:]
        if self.exited:
            raise SpiceError(f"{what}: ngspice exited with {self.exited}")
        if what.split()[0].lower() in ANALYSES:
            fault = analysis_fault(lines)
        else:
            fault = "; ".join(line for line in lines if ERROR.search(line) or CONVERGENCE_FAILED.search(line))
        if fault:
            raise SpiceError(f"{what}: {fault}")

    def command(self, text):
        start = len(self.lines)
        if self._library.ngSpice_Command(text.encode()) != 0:
            raise SpiceError(f"{text}: command refused")
        self._check(start, text)
        return self.lines[start:]

    def circuit(self, text):
        start = len(self.lines)
        lines = [line.encode() for line in text.splitlines()] + [b".end", None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        if self._library.ngSpice_Circ(array) != 0:
            raise SpiceError("circuit refused")
        self._check(start, "circuit")

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SpiceError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def value(self, name):
        return float(self.vector(name)[-1])

    def node_voltages(self):
        """Every circuit node's voltage from the last operating point, as the current plot.

        Branch currents and the models' internal nodes carry a '#' in their names and are left out.
        """
        plot = (self._library.ngSpice_CurPlot() or b"").decode()
        if not plot.startswith("op"):
            raise SpiceError(f"node voltages need an operating point as the current plot, not {plot or 'none'}")
        names = self._library.ngSpice_AllVecs(plot.encode())
        nodes = []
        index = 0
        while names and names[index] is not None:
            nodes.append(names[index].decode())
            index += 1
        voltages = {name: self.value(name) for name in nodes if "#" not in name}
        if not voltages:
            raise SpiceError(f"plot {plot} holds no node voltages")
        return voltages
