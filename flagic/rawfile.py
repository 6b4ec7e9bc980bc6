"""ngspice raw files: the header, then the values, ASCII or binary, one plot after another.

    Title: ...
    Plotname: Transient Analysis
    Flags: real
    No. Variables: N
    No. Points: P
    Variables:
        0   time    time
        1   v(vout) voltage
    Values:                       (ASCII: per point its index, then N numbers)
    Binary:                       (binary: P x N little-endian float64, point after point)

Only real data is read; a complex plot (an AC analysis) is refused.
"""

from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np


class RawError(Exception):
    """A raw file that can't be read: the message names the fault."""


@dataclass
class Plot:
    plotname: str
    names: list[str]          # vector names as written, the scale (time) first
    data: np.ndarray          # shape (points, variables), float64

    def index(self, name: str) -> int | None:
        """The column of a vector, matched without case, v(x) also as x and x as v(x)."""
        want = _aliases(name)
        for i, have in enumerate(self.names):
            if _aliases(have) & want:
                return i
        return None


def _aliases(name: str) -> set[str]:
    n = name.strip().lower()
    m = re.fullmatch(r"v\((.*)\)", n)
    return {n, m.group(1)} if m else {n, f"v({n})"}


_TOKEN = re.compile(rb"\S+")


def read_raw(path: str) -> list[Plot]:
    """Every plot of an ngspice raw file."""
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as e:
        raise RawError(f"can't be read ({e.strerror})") from None
    if not blob.strip():
        raise RawError("empty file")
    plots = []
    pos = 0
    while pos < len(blob) and blob[pos:].strip():
        plot, pos = _read_plot(blob, pos, len(plots) + 1)
        plots.append(plot)
    return plots


def _read_plot(blob: bytes, pos: int, number: int) -> tuple[Plot, int]:
    where = f"plot {number}: " if number > 1 else ""
    keys: dict[str, str] = {}
    names: list[str] = []
    nvars = None
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{where}header doesn't parse: it ends before 'Values:' or 'Binary:'")
        raw_line = blob[pos:end]
        pos = end + 1
        try:
            line = raw_line.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{where}header doesn't parse: a line that is not text") from None
        if not line.strip():
            continue
        if line.startswith("Variables:"):
            nvars = _count(keys, "No. Variables", where)
            for i in range(nvars):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{where}header doesn't parse: the variable list ends early")
                fields = blob[pos:end].decode("ascii", "replace").split()
                pos = end + 1
                if len(fields) < 3 or fields[0] != str(i):
                    raise RawError(f"{where}header doesn't parse: variable line {i} "
                                   f"reads {' '.join(fields)!r}")
                names.append(fields[1])
            continue
        if line.startswith("Values:") or line.startswith("Binary:"):
            break
        key, colon, value = line.partition(":")
        if not colon or not key.strip() or key != key.lstrip():
            raise RawError(f"{where}header doesn't parse: {line[:60]!r}")
        keys[key.strip()] = value.strip()

    if nvars is None:
        raise RawError(f"{where}header doesn't parse: no 'Variables:' list")
    if nvars < 1:
        raise RawError(f"{where}header doesn't parse: No. Variables is {nvars}")
    points = _count(keys, "No. Points", where)
    flags = keys.get("Flags", "real").lower().split()
    if "complex" in flags:
        raise RawError(f"{where}complex data ({keys.get('Plotname', 'no plot name')}): "
                       "flagic reads real transient records only")
    binary = line.startswith("Binary:")
    if binary:
        size = points * nvars * 8
        chunk = blob[pos:pos + size]
        if len(chunk) < size:
            got = len(chunk) // (8 * nvars)
            raise RawError(f"{where}truncated: {points} points in the header, "
                           f"{got} complete in the file")
        data = np.frombuffer(chunk, dtype="<f8").reshape(points, nvars).copy()
        pos += size
    else:
        data = np.empty((points, nvars))
        tokens = _TOKEN.finditer(blob, pos)
        last = pos
        for p in range(points):
            index = next(tokens, None)
            if index is None:
                raise RawError(f"{where}truncated: {points} points in the header, {p} in the file")
            if index.group() != str(p).encode():
                raise RawError(f"{where}values don't parse: point {p} is numbered "
                               f"{index.group()[:20].decode('ascii', 'replace')!r}")
            for v in range(nvars):
                tok = next(tokens, None)
                if tok is None:
                    raise RawError(f"{where}truncated: {points} points in the header, "
                                   f"{p} complete in the file")
                try:
                    data[p, v] = float(tok.group())
                except ValueError:
                    raise RawError(f"{where}values don't parse: point {p}, "
                                   f"{names[v]} reads {tok.group()[:20].decode('ascii', 'replace')!r}"
                                   ) from None
            last = tok.end()
        if points:
            pos = blob.find(b"\n", last) + 1 or len(blob)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{where}values that are not finite numbers")
    return Plot(keys.get("Plotname", ""), names, data), pos


def _count(keys: dict[str, str], key: str, where: str) -> int:
    if key not in keys:
        raise RawError(f"{where}header doesn't parse: no '{key}:' line")
    try:
        n = int(keys[key])
    except ValueError:
        raise RawError(f"{where}header doesn't parse: {key} reads {keys[key]!r}") from None
    if n < 0:
        raise RawError(f"{where}header doesn't parse: {key} is {n}")
    return n


def _transient_plot(path: str, vector: str) -> tuple[Plot, int]:
    """The last transient plot of a raw file that holds `vector`, and that vector's column."""
    plots = read_raw(path)
    timed = [p for p in plots if p.names[0].lower() == "time"]
    if not timed:
        raise RawError("no transient plot (no plot has time as its scale)")
    for plot in reversed(timed):
        i = plot.index(vector)
        if i is not None:
            return plot, i
    have = ", ".join(timed[-1].names[1:12]) + (", ..." if len(timed[-1].names) > 12 else "")
    raise RawError(f"no vector {vector} (it has {have})")


def read_vector(path: str, vector: str) -> tuple[np.ndarray, np.ndarray]:
    """Time and one vector from the last transient plot of a raw file that holds that vector."""
    plot, i = _transient_plot(path, vector)
    return plot.data[:, 0], plot.data[:, i]


@dataclass
class Record:
    """One whole-filter record: time, the measured vector and, when the plot holds it, the input."""
    path: str
    t: np.ndarray
    x: np.ndarray                 # the measured vector (v(vout) unless told otherwise)
    vin: np.ndarray | None        # the input vector of the same plot, or None


def read_record(path: str, vector: str = "v(vout)", vin: str = "v(vin)") -> Record:
    """`vector` and, if the same plot holds it, `vin`, from the last transient plot holding
    `vector`. The time must run forwards over at least two points."""
    plot, i = _transient_plot(path, vector)
    t = plot.data[:, 0]
    if len(t) < 2 or not t[-1] > t[0]:
        raise RawError(f"too short: the record holds {len(t)} points")
    if np.any(np.diff(t) < 0):
        raise RawError("the time vector runs backwards")
    j = plot.index(vin)
    return Record(path, t, plot.data[:, i], None if j is None or j == i else plot.data[:, j])
