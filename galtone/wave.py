"""Readers for ngspice wrdata files and printed figures."""

import math
import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# ngspice writes each header name as " %-15s", so a name shorter than 15 characters may hold spaces
# ("v(a) - v(b)") and whitespace splitting would misread it.
_NAME_WIDTH = 15

_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)(?:\s.*)?$")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _split_header(line):
    names = []
    position = 0
    while line[position:].strip():
        if line[position] != " ":
            raise WaveformError(f"unexpected header layout at column {position}: {line!r}")
        start = position + 1
        end = start + _NAME_WIDTH
        if end < len(line) and line[end] != " ":
            following_space = line.find(" ", end)
            end = len(line) if following_space < 0 else following_space
        names.append(line[start:end].strip())
        position = end
    return names


def _read_table(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header = _split_header(lines[0])
    if any(_is_number(name) for name in header):
        raise WaveformError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(header) < 2:
        raise WaveformError(f"{path}: header holds no vector after the scale")
    if len(lines) < 2:
        raise WaveformError(f"{path}: header but no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns, header names {len(header)}"
                " (a name with spaces longer than 15 characters cannot be parsed: name it with let)"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric line {line.strip()!r}") from None

    data = np.array(rows, dtype=float)
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(f"{path}:{row + 2}: non-finite value in column {header[column]!r}")
    return header, data


def _find_column(header, name, path):
    exact = [i for i, field in enumerate(header) if field == name]
    if not exact:
        exact = [i for i, field in enumerate(header) if field.lower() == name.lower()]
    if not exact:
        raise WaveformError(f"{path}: no column {name!r} (columns: {', '.join(header)})")
    return exact


def read_wrdata(path, names=None):
    """Real columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict whose first key is the scale (time, frequency, v-sweep) followed by the
    requested vectors, or by all vectors when names is None.
    """
    header, data = _read_table(path)
    result = {header[0]: data[:, 0]}
    wanted = header[1:] if names is None else list(names)
    if not wanted:
        raise WaveformError(f"{path}: no vector requested")
    for name in wanted:
        columns = _find_column(header[1:], name, path)
        if len(columns) > 1:
            raise WaveformError(
                f"{path}: {name!r} appears {len(columns)} times; complex data needs read_wrdata_complex"
            )
        result[name] = data[:, columns[0] + 1]
    return result


def read_wrdata_complex(path, names=None):
    """Complex columns of a wrdata file from an .ac or .noise run.

    With wr_singlescale ngspice writes each complex vector as two columns under the same name, real
    part first. Returns the real scale first, then complex arrays.
    """
    header, data = _read_table(path)
    vectors = header[1:]
    if len(vectors) % 2 or vectors[0::2] != vectors[1::2]:
        raise WaveformError(f"{path}: columns are not real and imaginary pairs: {', '.join(vectors)}")

    pairs = vectors[0::2]
    result = {header[0]: data[:, 0]}
    wanted = pairs if names is None else list(names)
    if not wanted:
        raise WaveformError(f"{path}: no vector requested")
    for name in wanted:
        columns = _find_column(pairs, name, path)
        if len(columns) > 1:
            raise WaveformError(f"{path}: {name!r} appears {len(columns)} times")
        real = 1 + 2 * columns[0]
        result[name] = data[:, real] + 1j * data[:, real + 1]
    return result


def read_figures(text):
    """Figures from lines of the form 'name = number', as ngspice meas, print and echo write them.

    Text after the number (meas adds 'targ= ... trig= ...') is ignored. A name printed twice with
    different values, or a non-finite value, raises.
    """
    figures = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise WaveformError(f"figure {name} is {token}")
        if name in figures and figures[name] != value:
            raise WaveformError(f"figure {name} printed twice: {figures[name]!r} and {value!r}")
        figures[name] = value
    return figures


def peak(time, value):
    """Largest |value|, each local maximum refined by the parabola through it and its two neighbours.

    A transient's points are spaced by its time step, so the largest point of a tone of period T
    under-reads its peak by up to 1 - cos(pi dt / T) (0.45% for 300 kHz at 100 ns); the parabola's
    vertex recovers it to 0.01% at 100 ns. A vertex is taken only between the neighbours.
    """
    time = np.asarray(time, dtype=float)
    size = np.abs(np.asarray(value, dtype=float))
    if time.shape != size.shape or size.size == 0:
        raise WaveformError(f"peak of {size.size} values on {time.size} times")
    best = size.max()
    if size.size < 3:
        return float(best)
    middle = np.flatnonzero((size[1:-1] >= size[:-2]) & (size[1:-1] >= size[2:])) + 1
    if middle.size == 0:
        return float(best)
    x0, x1, x2 = time[middle - 1], time[middle], time[middle + 1]
    y0, y1, y2 = size[middle - 1], size[middle], size[middle + 1]
    slope = (y1 - y0) / (x1 - x0)
    curve = ((y2 - y1) / (x2 - x1) - slope) / (x2 - x0)
    bent = curve < 0
    vertex = np.where(bent, 0.5 * (x0 + x1) - slope / np.where(bent, 2 * curve, 1.0), x1)
    vertex = np.clip(vertex, x0, x2)
    refined = y0 + slope * (vertex - x0) + curve * (vertex - x0) * (vertex - x1)
    return float(max(best, refined[bent].max(initial=0.0)))
