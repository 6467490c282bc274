import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def _key(name):
    key = name.strip().lower()
    voltage = re.fullmatch(r"v\((.+)\)", key)
    if voltage:
        return voltage.group(1)
    branch = re.fullmatch(r"(.+)#branch", key)
    if branch:
        return f"i({branch.group(1)})"
    return key


@dataclass
class Waveforms:
    """Vectors of one ngspice plot, looked up by name without regard to case.

    A node voltage answers to both v(refp) and refp, and a branch current to
    both i(vdd) and vdd#branch.
    """

    path: Path
    plotname: str
    names: list[str]
    columns: np.ndarray  # one row per point
    _index: dict = field(init=False, repr=False)

    def __post_init__(self):
        self._index = {}
        for position, name in enumerate(self.names):
            self._index.setdefault(_key(name), position)

        if len(self.columns) == 0:
            raise WaveformError(f"{self.path}: {self.plotname} holds no points")

        bad = ~np.isfinite(self.columns)
        if bad.any():
            point, vector = np.argwhere(bad)[0]
            raise WaveformError(
                f"{self.path}: {self.names[vector]} is {self.columns[point, vector]} "
                f"at point {point} of {self.plotname}")

        if _key(self.names[0]) == "time":
            steps = np.diff(self.columns[:, 0])
            if np.any(steps <= 0):
                point = int(np.flatnonzero(steps <= 0)[0]) + 1
                raise WaveformError(
                    f"{self.path}: time does not increase at point {point} "
                    f"({self.columns[point - 1, 0]:.6g} s, then {self.columns[point, 0]:.6g} s)")

    def __contains__(self, name):
        return _key(name) in self._index

    def __getitem__(self, name):
        if name not in self:
            listed = ", ".join(self.names[:12]) + (", ..." if len(self.names) > 12 else "")
            raise WaveformError(f"{self.path}: no vector {name} in {self.plotname} (it holds {listed})")
        return self.columns[:, self._index[_key(name)]].copy()

    def __len__(self):
        return len(self.columns)

    @property
    def time(self):
        if _key(self.names[0]) != "time":
            raise WaveformError(f"{self.path}: {self.plotname} has {self.names[0]} as its scale, not time")
        return self.columns[:, 0].copy()


def _read_bytes(path):
    try:
        data = path.read_bytes()
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None
    if not data.strip():
        raise WaveformError(f"{path}: file is empty")
    return data


# RAW FILES

def read_raw_plots(path):
    """Every plot of an ngspice raw file, binary or ASCII, in file order."""
    path = Path(path)
    data = _read_bytes(path)
    plots = []
    position = 0
    while True:
        while position < len(data) and data[position] in b" \t\r\n":
            position += 1
        if position == len(data):
            break
        plot, position = _read_plot(path, data, position, len(plots))
        plots.append(plot)
    return plots


def read_raw(path):
    """The one transient plot of an ngspice raw file."""
    path = Path(path)
    plots = [plot for plot in read_raw_plots(path) if _key(plot.names[0]) == "time"]
    if len(plots) != 1:
        raise WaveformError(f"{path}: holds {len(plots)} transient plots, one was expected")
    return plots[0]


def _next_line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise WaveformError(f"{path}: truncated in a header")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(path, data, position, count):
    if not data.startswith(b"Title:", position):
        where = "is not an ngspice raw file" if count == 0 else f"has unreadable data after plot {count}"
        raise WaveformError(f"{path}: {where} (found {data[position:position + 40]!r})")
    line, position = _next_line(path, data, position)

    header = {}
    names = []
    while True:
        line, position = _next_line(path, data, position)
        if line in ("Binary:", "Values:"):
            break
        if line == "Variables:":
            variables = _header_int(path, header, "No. Variables")
            for number in range(variables):
                line, position = _next_line(path, data, position)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(number):
                    raise WaveformError(f"{path}: garbled variable line {line!r}")
                names.append(fields[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise WaveformError(f"{path}: garbled header line {line!r}")
        header[key.strip()] = value.strip()

    plotname = header.get("Plotname", "unnamed plot")
    flags = header.get("Flags", "").lower().split()
    if "complex" in flags:
        raise WaveformError(f"{path}: {plotname} holds complex data, only real data can be read")
    if "real" not in flags:
        raise WaveformError(f"{path}: {plotname} has flags {header.get('Flags')!r}, expected real")
    variables = _header_int(path, header, "No. Variables")
    points = _header_int(path, header, "No. Points")
    if len(names) != variables or variables == 0:
        raise WaveformError(f"{path}: {plotname} lists {len(names)} of {variables} variables")

    if line == "Binary:":
        size = 8 * points * variables
        if position + size > len(data):
            whole = (len(data) - position) // (8 * variables)
            raise WaveformError(
                f"{path}: truncated, {plotname} should hold {points} points but holds {whole}")
        columns = np.frombuffer(data, "<f8", points * variables, position).reshape(points, variables)
        position += size
    else:
        columns, position = _read_values(path, data, position, points, variables, plotname)

    return Waveforms(path, plotname, names, columns), position


def _header_int(path, header, key):
    try:
        return int(header[key])
    except KeyError:
        raise WaveformError(f"{path}: header has no {key!r} line") from None
    except ValueError:
        raise WaveformError(f"{path}: header has {key}: {header[key]!r}") from None


def _read_values(path, data, position, points, variables, plotname):
    columns = np.empty((points, variables))
    for point in range(points):
        for vector in range(variables):
            line = ""
            while not line.strip():
                if position >= len(data):
                    raise WaveformError(
                        f"{path}: truncated, {plotname} should hold {points} points but holds {point}")
                end = data.find(b"\n", position)
                end = len(data) if end < 0 else end
                line = data[position:end].decode("latin-1")
                position = end + 1

            fields = line.split()
            if vector == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise WaveformError(f"{path}: garbled line {line.strip()!r} at point {point}")
                fields = fields[1:]
            if len(fields) != 1:
                raise WaveformError(f"{path}: garbled line {line.strip()!r} at point {point}")
            if "," in fields[0]:
                raise WaveformError(f"{path}: {plotname} holds complex data, only real data can be read")
            try:
                columns[point, vector] = float(fields[0])
            except ValueError:
                raise WaveformError(f"{path}: cannot read {fields[0]!r} at point {point}") from None
    return columns, position


# WRDATA TEXT

def read_wrdata(path, names=None, scale="time"):
    """Vectors written by ngspice wrdata, with one scale column or one per vector.

    The names come from the header that wr_vecnames writes, or else from names,
    which then leaves out the scale. Lines starting with # are comments.
    """
    path = Path(path)
    text = _read_bytes(path).decode("latin-1")
    header = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if header is None and not rows and not _is_number(fields[0]):
            header = fields
            continue
        try:
            row = [float(value) for value in fields]
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not a row of numbers ({line.strip()[:40]!r})") from None
        if rows and len(row) != len(rows[0]):
            raise WaveformError(f"{path}: line {number} has {len(row)} columns, expected {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise WaveformError(f"{path}: holds no data")
    table = np.array(rows)
    width = table.shape[1]

    # Column layout
    if header is not None:
        if len(header) != width:
            raise WaveformError(f"{path}: header names {len(header)} columns, data has {width}")
        paired = width % 2 == 0 and all(_key(name) == _key(header[0]) for name in header[0::2])
        found = header[1::2] if paired else header[1:]
        if names is not None and [_key(name) for name in names] != [_key(name) for name in found]:
            raise WaveformError(f"{path}: holds {', '.join(found)}, not {', '.join(names)}")
        names, scale = found, header[0]
    elif names is None:
        raise WaveformError(f"{path}: has no header of vector names and none were given")
    elif width == len(names) + 1:
        paired = False
    elif width == 2 * len(names):
        paired = True
    else:
        raise WaveformError(f"{path}: {width} columns do not fit {len(names)} vectors")

    if paired:
        scales = table[:, 0::2]
        if np.any(scales != scales[:, :1]):
            raise WaveformError(f"{path}: the scale columns differ")
        table = np.column_stack([table[:, 0], table[:, 1::2]])

    return Waveforms(path, "wrdata", [scale, *names], table)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
