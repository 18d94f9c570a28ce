"""ngspice runners and readers"""

from __future__ import annotations

import ctypes
import math
import os
import re
import subprocess
from pathlib import Path
from typing import Iterable

import numpy as np

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
LIBRARY = "/usr/local/lib/libngspice.so"

ERROR_PATTERNS = [
    r"^\s*Error\b",
    r"Error:",
    r"\berror:",
    r"\bFatal\b",
    r"Timestep too small",
    r"simulation\(s\) aborted",
    r"Unable to open",
    r"No such file or directory",
    r"no such vector",
    r"not available or has zero length",
    r"no such command",
    r"Command '.*' failed",
    r"Too few parameters",
    r"assumes default parameter",
    r"cannot recover",
    r"too many args",
]
ERROR_RE = re.compile("|".join(f"(?:{pattern})" for pattern in ERROR_PATTERNS))
MEASURE_FAILED_RE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)\b.*failed!", re.IGNORECASE)
MEASURE_ERROR_RE = re.compile(r"Error: measure\s+(\S+)\s")
VALUE_RE = re.compile(r"^\s*([A-Za-z_@][\w.@#\[\]()]*)\s*=\s*(\S+)")
ANALYSES = {"ac", "dc", "tran", "op", "noise", "pz", "sens", "tf", "disto", "sp", "pss", "run"}


class SpiceError(RuntimeError):
    pass


def error_lines(log: str, allowed_measures: Iterable[str] = ()) -> list[str]:
    """Lines of an ngspice log that report an error, measures in allowed_measures excepted."""
    allowed = {name.lower() for name in allowed_measures}
    found = []
    for line in log.splitlines():
        failed = MEASURE_FAILED_RE.search(line)
        if failed:
            if failed.group(1).lower() not in allowed:
                found.append(line.strip())
            continue
        # A failed measure also prints its own Error line, judged by the same name
        measure = MEASURE_ERROR_RE.search(line)
        if measure and measure.group(1).lower() in allowed:
            continue
        if ERROR_RE.search(line):
            found.append(line.strip())
    return found


def write_spiceinit(folder: Path) -> None:
    path = Path(folder) / ".spiceinit"
    if not path.exists() or path.read_text() != SPICEINIT:
        path.write_text(SPICEINIT)


def run(deck: str, folder: Path, name: str = "run", timeout: float = 1800.0,
        allowed_measures: Iterable[str] = ()) -> str:
    """Run deck with ngspice -b in folder and return the log (also kept as name.log).

    The folder gets its own .spiceinit, which ngspice reads from the working
    directory in preference to the one in the home directory.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=folder, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout, env=environment)
    except subprocess.TimeoutExpired as timed_out:
        partial = timed_out.stdout.decode(errors="replace") if timed_out.stdout else ""
        log_path.write_text(partial)
        raise SpiceError(f"{deck_path}: ngspice still running after {timeout:g} s") from None
    log = result.stdout.decode(errors="replace")
    log_path.write_text(log)

    problems = error_lines(log, allowed_measures)
    if result.returncode != 0:
        problems.insert(0, f"ngspice exit code {result.returncode}")
    if problems:
        raise SpiceError(f"{deck_path}: " + "; ".join(problems[:8]))
    return log


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{where}: '{text}' is not finite")
    return value


def read_table(path: Path, names: Iterable[str], rows: int | None = None) -> dict[str, np.ndarray]:
    """Read a wrdata file written with wr_vecnames set.

    Complex vectors appear as two adjacent columns of the same name (real,
    imaginary) and are returned complex. The scale (frequency or time) is
    returned as well. Names are matched without regard to case.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such table")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise SpiceError(f"{path}: last line is cut short")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{path}: empty table")
    header = [token.lower() for token in lines[0].split()]

    # Group columns into vectors
    columns: dict[str, list[int]] = {}
    scale = header[0]
    index = 0
    while index < len(header):
        label = header[index]
        if label == scale and index > 0:
            columns.setdefault(f"{scale}#{index}", []).append(index)
            index += 1
            continue
        if index + 1 < len(header) and header[index + 1] == label and label != scale:
            columns[label] = [index, index + 1]
            index += 2
        else:
            columns[label] = [index]
            index += 1

    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise SpiceError(f"{path}: no vector {', '.join(missing)} (has {', '.join(header)})")

    data = np.empty((len(lines) - 1, len(header)))
    for row, line in enumerate(lines[1:]):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceError(f"{path}: line {row + 2} has {len(fields)} fields, expected {len(header)}")
        for column, field in enumerate(fields):
            data[row, column] = _number(field, f"{path} line {row + 2}")
    if rows is not None and data.shape[0] < rows:
        raise SpiceError(f"{path}: {data.shape[0]} rows, expected {rows}")

    # Repeated scales (wr_singlescale unset) must agree with the first
    for label, where in columns.items():
        if label.startswith(f"{scale}#") and not np.array_equal(data[:, where[0]], data[:, 0]):
            raise SpiceError(f"{path}: vectors on different scales")

    table = {scale: data[:, 0]}
    for name in wanted:
        where = columns[name]
        table[name] = data[:, where[0]] if len(where) == 1 else data[:, where[0]] + 1j * data[:, where[1]]
    return table


def read_raw(path: Path, names: Iterable[str]) -> dict[str, np.ndarray]:
    """Read the vectors names and the scale from a binary rawfile of one plot.

    Complex plots come back complex. Names are matched without regard to case.
    A file cut short, with a garbled header or with values that are not finite raises.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such rawfile")
    data = path.read_bytes()
    marker = b"Binary:\n"
    if marker not in data:
        raise SpiceError(f"{path}: no binary section")
    head, body = data.split(marker, 1)
    fields, variables, listing = {}, [], False
    for line in head.decode(errors="replace").splitlines():
        if listing:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(variables):
                raise SpiceError(f"{path}: garbled variable line '{line.strip()}'")
            variables.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header lacks the variable or point count") from None
    if len(variables) != count or count < 1:
        raise SpiceError(f"{path}: {len(variables)} variables listed, header says {count}")
    width = 2 if "complex" in fields.get("Flags", "").lower() else 1
    expected = 8 * width * count * points
    if len(body) != expected:
        raise SpiceError(f"{path}: {len(body)} bytes of values, expected {expected}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count, width)
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"{path}: a value is not finite")
    columns = values[:, :, 0] + 1j * values[:, :, 1] if width == 2 else values[:, :, 0]

    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in variables]
    if missing:
        raise SpiceError(f"{path}: no vector {', '.join(missing[:5])}")
    table = {variables[0]: np.real(columns[:, 0]).copy()}
    for name in wanted:
        table[name] = columns[:, variables.index(name)].copy()
    return table


def values(log: str, names: Iterable[str] | None = None) -> dict[str, float]:
    """Numbers printed as 'name = value' (print, echo, .meas). The last one of a name wins."""
    found: dict[str, str] = {}
    for line in log.splitlines():
        match = VALUE_RE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)

    if names is None:
        result = {}
        for name, text in found.items():
            try:
                number = float(text)
            except ValueError:
                continue
            if math.isfinite(number):
                result[name] = number
        return result

    result = {}
    for name in names:
        key = name.lower()
        if key not in found:
            raise SpiceError(f"log has no value for {name}")
        result[name] = _number(found[key], f"value of {name}")
    return result


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(ctypes.c_double)),
        ("length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_ThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_library = None


def _load_library():
    global _library
    if _library is None:
        library = ctypes.CDLL(LIBRARY)
        library.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, ctypes.c_void_p,
                                         ctypes.c_void_p, _ThreadRunning, ctypes.c_void_p]
        library.ngSpice_Init.restype = ctypes.c_int
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Command.restype = ctypes.c_int
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        _library = library
    return _library


class Session:
    """One ngspice kept loaded through libngspice, for many analyses on one deck.

    The library holds a single simulator per process, so only one Session can
    be open at a time. Every analysis command first destroys the old plots, so
    a vector read afterwards always comes from that analysis.
    """

    _open = None

    def __init__(self, deck: str, folder: Path, name: str = "session",
                 allowed_measures: Iterable[str] = ()):
        if Session._open is not None:
            raise SpiceError("another ngspice session is still open")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.allowed = tuple(allowed_measures)
        self.lines: list[str] = []
        self.exited = False
        self.closed = False
        self.log_path = self.folder / f"{name}.log"
        self._library = _load_library()

        # Keep the callbacks referenced for as long as the library may call them
        self._callbacks = (_SendChar(self._print), _SendStat(self._status),
                           _ControlledExit(self._exit), _ThreadRunning(self._thread))

        # Start in the run folder so its .spiceinit is read, not the home one
        write_spiceinit(self.folder)
        previous = os.getcwd()
        os.chdir(self.folder)
        try:
            self._library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                       None, None, self._callbacks[3], None)
        finally:
            os.chdir(previous)
        Session._open = self

        try:
            for setting in SPICEINIT.splitlines():
                self.command(setting)
            deck_path = self.folder / f"{name}.sp"
            deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")
            self.command(f"source {deck_path.resolve()}")
        except SpiceError:
            self.close()
            raise

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = True
        return 0

    def _thread(self, running, ident, user):
        return 0

    @property
    def log(self) -> str:
        return "\n".join(self.lines) + "\n"

    def command(self, text: str) -> str:
        """Send one command and return what ngspice printed; raise on any error."""
        if self.closed or self.exited:
            raise SpiceError("ngspice session is closed")
        words = text.split()
        analysis = bool(words) and words[0].lower() in ANALYSES
        if analysis:
            self._library.ngSpice_Command(b"destroy all")
        start = len(self.lines)
        status = self._library.ngSpice_Command(text.encode())
        printed = "\n".join(self.lines[start:])

        problems = error_lines(printed, self.allowed)
        if status != 0:
            problems.insert(0, f"status {status}")
        if self.exited:
            problems.insert(0, "ngspice exited")
        if analysis and self.plot() == "const":
            problems.append("analysis made no plot")
        if problems:
            raise SpiceError(f"'{text}': " + "; ".join(problems[:8]))
        return printed

    def plot(self) -> str:
        name = self._library.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vector(self, name: str) -> np.ndarray:
        """A vector of the current plot (or 'plot.vector'), complex when ngspice holds it so."""
        if self.closed or self.exited:
            raise SpiceError("ngspice session is closed")
        if self.plot() == "const" and "." not in name:
            raise SpiceError(f"no analysis has run for vector {name}")
        start = len(self.lines)
        pointer = self._library.ngGet_Vec_Info(name.encode())
        if not pointer or error_lines("\n".join(self.lines[start:])):
            raise SpiceError(f"no vector {name} in plot {self.plot()}")
        info = pointer.contents
        if info.length <= 0:
            raise SpiceError(f"vector {name} is empty")
        if info.real:
            return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
        pairs = np.ctypeslib.as_array(info.complex, shape=(info.length, 2)).copy()
        return pairs[:, 0] + 1j * pairs[:, 1]

    def close(self) -> None:
        if self.closed:
            return
        if not self.exited:
            self._library.ngSpice_Command(b"remcirc")
            self._library.ngSpice_Command(b"destroy all")
        self.closed = True
        if Session._open is self:
            Session._open = None
        self.log_path.write_text(self.log)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
