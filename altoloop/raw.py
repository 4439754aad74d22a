# ----------------------------------------------------------------------------
# raw.py: ngspice binary and ASCII raw file reader
# ----------------------------------------------------------------------------
# ngspice 45 writes "unpadded" in the Flags line after `set nopadding`, and a
# vector shorter than its plot carries dims=N on its variable line. Padded,
# such a vector is filled with zeros past its end; unpadded, nothing is
# written there. Each vector is read to its own length, so both forms give
# the same arrays. In a complex plot every value, the scale too, is a pair.

from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

import numpy as np

__all__ = ["RawFileError", "Plot", "read_raw", "read_plot"]

KNOWN_FLAGS = frozenset({"real", "complex", "padded", "unpadded"})

# Header keys ngspice writes (and its own reader accepts).
_HEADER_KEYS = (
    "title", "date", "plotname", "flags", "no. variables", "no. points",
    "dimensions", "command", "option", "variables", "values", "binary",
)
# A line that starts a header (used to find where ASCII values end and to
# check that bytes after a binary plot are the start of a next plot).
_HEADER_LINE_RE = re.compile(
    rb"^[ \t]*(?:title|date|plotname|flags|no\. variables|no\. points|"
    rb"dimensions|command|option|variables|values|binary)[ \t]*:",
    re.IGNORECASE | re.MULTILINE,
)
_INT_RE = re.compile(r"^\s*(\d+)\s*$")


class RawFileError(ValueError):
    """A raw file that cannot be read; the message always names the file."""

    def __init__(self, path: os.PathLike | str, message: str):
        self.path = str(path)
        self.reason = message
        super().__init__(f"{self.path}: {message}")


@dataclass(eq=False)
class Plot:
    """One plot of a raw file.

    ``names``/``types`` are in file order (the scale first); ``vectors``
    maps each name as written to a float64 (real plot) or complex128
    (complex plot) array.  ``points`` is the header's ``No. Points:``; a
    vector with ``dims=`` in the file is shorter.
    """

    path: Path
    title: str
    date: str
    plotname: str
    flags: tuple[str, ...]
    names: list[str]
    types: list[str]
    vectors: dict[str, np.ndarray]
    points: int
    commands: list[str] = field(default_factory=list)

    def _find(self, name: str) -> str | None:
        if name in self.vectors:
            return name
        low = name.lower()
        for n in self.names:
            if n.lower() == low:
                return n
        return None

    def __getitem__(self, name: str) -> np.ndarray:
        key = self._find(name)
        if key is None:
            raise RawFileError(
                self.path,
                f"plot {self.plotname!r} has no vector {name!r} "
                f"(it has: {', '.join(self.names)})",
            )
        return self.vectors[key]

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and self._find(name) is not None

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def scale(self) -> np.ndarray:
        """The plot's scale vector (the first one written)."""
        return self.vectors[self.names[0]]

    @property
    def time(self) -> np.ndarray:
        """The scale vector ``time``; RawFileError when the plot has none."""
        if "time" not in self:
            raise RawFileError(
                self.path,
                f"plot {self.plotname!r} has no 'time' vector "
                f"(its scale is {self.names[0]!r})",
            )
        return self["time"]


# ----------------------------------------------------------------------------
# header
# ----------------------------------------------------------------------------

@dataclass
class _Header:
    title: str = ""
    date: str = ""
    plotname: str | None = None
    flags: tuple[str, ...] | None = None
    nvars: int | None = None
    points: int | None = None
    dimensions: tuple[int, ...] | None = None
    commands: list[str] = field(default_factory=list)
    names: list[str] = field(default_factory=list)
    types: list[str] = field(default_factory=list)
    lengths: list[int] = field(default_factory=list)
    binary: bool = True


def _show(line: str, limit: int = 80) -> str:
    return repr(line if len(line) <= limit else line[:limit] + "...")


def _parse_int(path, what: str, text: str, where: str) -> int:
    m = _INT_RE.match(text)
    if not m:
        raise RawFileError(path, f"{where}: {what} {text.strip()!r} is not a non-negative integer")
    return int(m.group(1))


def _parse_dims(path, text: str, where: str) -> tuple[int, ...]:
    parts = text.split(",")
    if not parts or not all(_INT_RE.match(p) for p in parts):
        raise RawFileError(path, f"{where}: dimensions {text!r} cannot be parsed")
    return tuple(int(p) for p in parts)


def _read_header(path: Path, data: bytes, pos: int, plot_no: int) -> tuple[_Header, int]:
    """Parse one plot header from ``pos``; return it and the data start."""
    h = _Header()
    in_vars = False
    var_lines: list[tuple[int, str]] = []
    line_no = data.count(b"\n", 0, pos) + 1
    where_plot = f"plot {plot_no + 1}"

    while True:
        if pos >= len(data):
            raise RawFileError(
                path,
                f"{where_plot}: header ends (end of file) before its "
                f"'Binary:' or 'Values:' line",
            )
        nl = data.find(b"\n", pos)
        end = len(data) if nl < 0 else nl
        line = data[pos:end].decode("utf-8", errors="replace").rstrip("\r")
        this_line = line_no
        pos = end + 1
        line_no += 1
        where = f"{where_plot}, line {this_line}"

        key, sep, value = line.partition(":")
        k = key.strip().lower() if sep else ""

        if k in ("binary", "values"):
            if value.strip():
                raise RawFileError(path, f"{where}: unexpected text after {key.strip()}: {_show(line)}")
            if not in_vars:
                raise RawFileError(path, f"{where}: {key.strip()}: line before the 'Variables:' line")
            h.binary = k == "binary"
            break

        if in_vars:
            if not line.strip():
                continue
            var_lines.append((this_line, line))
            continue

        if not line.strip():
            continue
        if k not in _HEADER_KEYS:
            raise RawFileError(path, f"{where}: header line cannot be parsed: {_show(line)}")
        value = value.strip()
        if k == "title":
            h.title = value
        elif k == "date":
            h.date = value
        elif k == "plotname":
            h.plotname = value
        elif k == "command":
            h.commands.append(value)
        elif k == "option":
            pass
        elif k == "flags":
            words = tuple(value.split())
            unknown = [w for w in words if w.lower() not in KNOWN_FLAGS]
            if unknown:
                raise RawFileError(
                    path,
                    f"{where}: unknown flag {unknown[0]!r} in Flags line "
                    f"(known: {', '.join(sorted(KNOWN_FLAGS))})",
                )
            low = {w.lower() for w in words}
            if ("real" in low) == ("complex" in low):
                raise RawFileError(path, f"{where}: Flags must hold exactly one of 'real' and 'complex': {_show(line)}")
            if {"padded", "unpadded"} <= low:
                raise RawFileError(path, f"{where}: Flags holds both 'padded' and 'unpadded'")
            h.flags = words
        elif k == "no. variables":
            h.nvars = _parse_int(path, "No. Variables:", value, where)
        elif k == "no. points":
            h.points = _parse_int(path, "No. Points:", value, where)
        elif k == "dimensions":
            h.dimensions = _parse_dims(path, value, where)
        elif k == "variables":
            in_vars = True
            if value:  # first variable on the same line
                var_lines.append((this_line, value))

    for what, val in (("Plotname:", h.plotname), ("Flags:", h.flags),
                      ("No. Variables:", h.nvars), ("No. Points:", h.points)):
        if val is None:
            raise RawFileError(path, f"{where_plot}: header has no {what} line")
    if h.nvars == 0:
        raise RawFileError(path, f"{where_plot}: No. Variables: is 0")
    if len(var_lines) != h.nvars:
        raise RawFileError(
            path,
            f"{where_plot}: No. Variables: {h.nvars} but {len(var_lines)} "
            f"variable line(s) before the data",
        )
    if h.dimensions is not None and int(np.prod(h.dimensions)) != h.points:
        raise RawFileError(
            path,
            f"{where_plot}: Dimensions: {','.join(map(str, h.dimensions))} "
            f"disagrees with No. Points: {h.points}",
        )

    seen: dict[str, str] = {}
    for i, (ln, vline) in enumerate(var_lines):
        where = f"{where_plot}, line {ln}"
        parts = vline.split()
        if len(parts) < 3:
            raise RawFileError(path, f"{where}: variable line cannot be parsed: {_show(vline)}")
        if not parts[0].isdigit() or int(parts[0]) != i:
            raise RawFileError(path, f"{where}: variable line has index {parts[0]!r}, expected {i}")
        name, vtype = parts[1], parts[2]
        if name.lower() in seen:
            raise RawFileError(path, f"{where}: vector {name!r} appears twice (also as {seen[name.lower()]!r})")
        seen[name.lower()] = name
        length = h.points
        for param in parts[3:]:
            pkey, psep, pval = param.partition("=")
            if not psep:
                raise RawFileError(path, f"{where}: variable parameter {param!r} cannot be parsed")
            if pkey.lower() == "dims":
                dims = _parse_dims(path, pval, where)
                length = int(np.prod(dims))
                if length > h.points:
                    raise RawFileError(
                        path,
                        f"{where}: vector {name!r} has dims={pval} "
                        f"({length} values), more than No. Points: {h.points}",
                    )
        h.names.append(name)
        h.types.append(vtype)
        h.lengths.append(length)
    return h, pos


# ----------------------------------------------------------------------------
# data
# ----------------------------------------------------------------------------

def _layout(h: _Header) -> np.ndarray | None:
    """Mask (points x vars) of the values present in the file, or None
    when every point holds every vector (padded, or no short vector)."""
    lengths = np.asarray(h.lengths)
    padded = "unpadded" not in {f.lower() for f in h.flags}
    if padded or np.all(lengths == h.points):
        return None
    return np.arange(h.points)[:, None] < lengths[None, :]


def _check_finite(path, plot_no: int, h: _Header, table: np.ndarray, mask) -> None:
    if mask is None:
        ok = np.isfinite(table)
    else:
        ok = np.isfinite(table) | ~mask
    if ok.all():
        return
    point, var = (int(x) for x in np.argwhere(~ok)[0])
    raise RawFileError(
        path,
        f"plot {plot_no + 1} ({h.plotname}): non-finite value {table[point, var]} "
        f"in vector {h.names[var]!r} at point {point}",
    )


def _split_vectors(h: _Header, table: np.ndarray, complex_: bool) -> dict[str, np.ndarray]:
    dtype = np.complex128 if complex_ else np.float64
    return {
        name: np.ascontiguousarray(table[:n, j], dtype=dtype)
        for j, (name, n) in enumerate(zip(h.names, h.lengths))
    }


def _read_binary(path: Path, data: bytes, pos: int, h: _Header, plot_no: int):
    complex_ = "complex" in {f.lower() for f in h.flags}
    nvars, points = len(h.names), h.points
    mask = _layout(h)
    count = points * nvars if mask is None else int(mask.sum())
    itemsize = 16 if complex_ else 8
    need = count * itemsize
    have = len(data) - pos
    what = f"plot {plot_no + 1} ({h.plotname})"
    row = nvars * itemsize
    if have < need:
        raise RawFileError(
            path,
            f"{what}: binary data truncated or No. Points too large: "
            f"No. Points: {points} x No. Variables: {nvars} "
            f"({'complex' if complex_ else 'real'}) needs {need} bytes, "
            f"the file holds {have} ({have / row:.3f} points)",
        )
    region = data[pos:pos + need]
    # A next plot's header inside the bytes this plot claims means the
    # header states more points than its data holds.
    inside = [k for k in (region.find(b"Title: "), region.find(b"Plotname: ")) if k >= 0]
    if inside:
        raise RawFileError(
            path,
            f"{what}: No. Points: {points} is more than the data holds: "
            f"the next plot's header begins {min(inside)} bytes into the "
            f"{need} bytes the header calls for",
        )
    values = np.frombuffer(data, dtype="<c16" if complex_ else "<f8", count=count, offset=pos)
    if mask is None:
        table = values.reshape(points, nvars)
    else:
        table = np.zeros((points, nvars), dtype=values.dtype)
        table[mask] = values
    end = pos + need
    rest = data[end:]
    if rest:
        m = _HEADER_LINE_RE.match(rest)
        if m is None:
            raise RawFileError(
                path,
                f"{what}: No. Points: {points} is fewer than the data holds: "
                f"{len(rest)} bytes ({len(rest) / row:.3f} points) follow the "
                f"stated points and are not the start of a next plot",
            )
    _check_finite(path, plot_no, h, table, mask)
    return _split_vectors(h, table, complex_), end


def _read_ascii(path: Path, data: bytes, pos: int, h: _Header, plot_no: int):
    complex_ = "complex" in {f.lower() for f in h.flags}
    nvars, points = len(h.names), h.points
    what = f"plot {plot_no + 1} ({h.plotname})"
    # Values never hold ':'; the first ':' after them is in the next
    # plot's header (a plain find: a regex scan is slow on ~1e6 values).
    colon = data.find(b":", pos)
    if colon < 0:
        end = len(data)
    else:
        end = data.rfind(b"\n", pos, colon) + 1 or pos
        if not _HEADER_LINE_RE.match(data, end):
            stop = data.find(b"\n", colon)
            line = data[end:len(data) if stop < 0 else stop].decode("utf-8", errors="replace")
            line_no = data.count(b"\n", 0, end) + 1
            raise RawFileError(
                path,
                f"{what}: line {line_no} in the ASCII values cannot be parsed: {_show(line)}",
            )
    tokens = np.array(data[pos:end].split(), dtype=bytes)

    mask = _layout(h)
    per_point = np.full(points, nvars) if mask is None else mask.sum(axis=1)
    need = int(points + per_point.sum())
    if len(tokens) != need:
        lack = "missing values (file truncated, or No. Points too large)" if len(tokens) < need \
            else "more values than No. Points states"
        raise RawFileError(
            path,
            f"{what}: ASCII data holds {len(tokens)} fields where No. Points: "
            f"{points} x No. Variables: {nvars} needs {need}: {lack}",
        )
    starts = np.concatenate(([0], np.cumsum(per_point + 1)[:-1])).astype(np.intp) \
        if points else np.zeros(0, dtype=np.intp)
    idx_tok = tokens[starts]
    try:
        idx = idx_tok.astype(np.int64)
    except ValueError:
        idx = None
    if idx is None or not np.array_equal(idx, np.arange(points)):
        bad = 0 if idx is None else int(np.argmax(idx != np.arange(points)))
        if idx is None:
            bad = next(i for i, t in enumerate(idx_tok) if not t.isdigit())
        raise RawFileError(
            path,
            f"{what}: ASCII point {bad} starts with {idx_tok[bad].decode(errors='replace')!r} "
            f"where its index {bad} belongs: values missing or extra before it",
        )
    val_tok = np.delete(tokens, starts)
    try:
        if complex_:
            re_part, sep, im_part = np.char.partition(val_tok, b",").T
            if not np.all(sep == b","):
                k = int(np.argmax(sep != b","))
                raise RawFileError(path, f"{what}: ASCII complex value {val_tok[k].decode(errors='replace')!r} is not 're,im'")
            values = re_part.astype(np.float64) + 1j * im_part.astype(np.float64)
        else:
            values = val_tok.astype(np.float64)
    except ValueError as e:
        if isinstance(e, RawFileError):
            raise
        raise RawFileError(path, f"{what}: ASCII value cannot be read as a number ({e})") from None

    dtype = np.complex128 if complex_ else np.float64
    if mask is None:
        table = values.reshape(points, nvars)
    else:
        table = np.zeros((points, nvars), dtype=dtype)
        table[mask] = values
    _check_finite(path, plot_no, h, table, mask)
    return _split_vectors(h, table, complex_), end


# ----------------------------------------------------------------------------
# public API
# ----------------------------------------------------------------------------

def read_raw(path: os.PathLike | str) -> list[Plot]:
    """Read every plot of an ngspice raw file (binary or ASCII, or both)."""
    p = Path(path)
    try:
        data = p.read_bytes()
    except FileNotFoundError:
        raise RawFileError(p, "no such file") from None
    except OSError as e:
        raise RawFileError(p, f"cannot read: {e.strerror or e}") from None
    if not data:
        raise RawFileError(p, "empty file")
    if not data.strip():
        raise RawFileError(p, "file holds only white space, no plot")

    plots: list[Plot] = []
    pos = 0
    while pos < len(data):
        if not data[pos:].strip():
            break  # trailing white space after ASCII values
        h, pos = _read_header(p, data, pos, len(plots))
        reader = _read_binary if h.binary else _read_ascii
        vectors, pos = reader(p, data, pos, h, len(plots))
        plots.append(Plot(
            path=p, title=h.title, date=h.date, plotname=h.plotname or "",
            flags=h.flags or (), names=list(h.names), types=list(h.types),
            vectors=vectors, points=h.points or 0, commands=h.commands,
        ))
    return plots


def read_plot(path: os.PathLike | str, required: Iterable[str] = ()) -> Plot:
    """Read a raw file that must hold exactly one plot with every vector in
    ``required`` (names matched case-insensitively)."""
    plots = read_raw(path)
    if len(plots) != 1:
        raise RawFileError(
            path,
            f"expected exactly one plot, found {len(plots)}: "
            + ", ".join(repr(pl.plotname) for pl in plots),
        )
    plot = plots[0]
    if isinstance(required, str):
        required = (required,)
    for name in required:
        plot[name]
    return plot
