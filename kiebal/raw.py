"""Reader for ngspice raw files, binary or ASCII, real or complex."""

import difflib
import itertools
import os
import re
from dataclasses import dataclass, field

import numpy as np

GROUND = ("0", "gnd")

NON_BLANK = re.compile(rb"\S")

PLOT_KINDS = {
    "transient analysis": "transient",
    "ac analysis": "ac",
    "dc transfer characteristic": "dc",
    "operating point": "op",
    "noise spectral density curves": "noise",
    "integrated noise": "noise_total",
}


class RawError(Exception):
    pass


@dataclass
class Plot:
    vectors: dict
    kind: str = "transient"
    name: str = ""
    title: str = ""
    types: dict = field(default_factory=dict)
    source: str = ""

    def __post_init__(self):
        self.vectors = {key.strip().lower(): value for key, value in self.vectors.items()}

    @property
    def time(self):
        return self.vector("time")

    @property
    def length(self):
        return len(next(iter(self.vectors.values()))) if self.vectors else 0

    def vector(self, name):
        key = name.strip().lower()
        if key not in self.vectors:
            self._absent(name, [key])
        return self.vectors[key]

    def voltage(self, node):
        """Node voltage as v(node) (ngspice 45) or as the bare node name."""
        key = node.strip().lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        if key in GROUND:
            return np.zeros(self.length)
        for candidate in (f"v({key})", key):
            if candidate in self.vectors:
                return self.vectors[candidate]
        self._absent(node, [f"v({key})", key])

    def current(self, source):
        """Source current as i(source) (ngspice 45) or source#branch."""
        key = source.strip().lower()
        if key.startswith("i(") and key.endswith(")"):
            key = key[2:-1]
        if key.endswith("#branch"):
            key = key[: -len("#branch")]
        for candidate in (f"i({key})", f"{key}#branch"):
            if candidate in self.vectors:
                return self.vectors[candidate]
        self._absent(source, [f"i({key})", f"{key}#branch"])

    def nodes(self):
        """Names of every node voltage, without the v( ) wrapper."""
        names = []
        for key in self.vectors:
            if key.startswith("v(") and key.endswith(")"):
                names.append(key[2:-1])
            elif self.types.get(key) == "voltage":
                names.append(key)
        return names

    def _absent(self, asked, tried):
        pool = list(self.vectors)
        near = []
        for key in tried:
            near += [n for n in difflib.get_close_matches(key, pool, n=5, cutoff=0.5) if n not in near]
        where = f" in {self.source}" if self.source else ""
        hint = f"; similar names: {', '.join(near[:5])}" if near else ""
        raise RawError(f"vector {asked!r} is absent{where} (looked for {', '.join(tried)}){hint}")


def read(path, kind=None):
    """First plot of the file, or its first plot of the given kind (transient, ac, ...)."""
    plots = read_plots(path)
    if kind is None:
        return plots[0]
    for plot in plots:
        if plot.kind == kind:
            return plot
    found = ", ".join(plot.kind for plot in plots)
    raise RawError(f"{path}: no {kind} plot (the file holds: {found})")


def read_plots(path):
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise RawError(f"raw file {path} does not exist") from None
    except OSError as error:
        raise RawError(f"raw file {path} cannot be read: {error}") from None
    if not data:
        raise RawError(f"raw file {path} is empty")

    plots = []
    offset = 0
    while True:
        text = NON_BLANK.search(data, offset)
        if text is None:
            return plots
        plot, offset = _read_plot(data, text.start(), path)
        plots.append(plot)


def _read_plot(data, offset, path):
    header = {}
    names = []
    types = {}
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(
                f"{path}: header ends without Binary: or Values:, so the file is truncated or not an ngspice raw file")
        try:
            line = data[offset:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{path}: unreadable header near byte {offset}, not an ngspice raw file") from None
        offset = end + 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"{path}: unknown format, header line {line!r}")
        if not header and key != "title":
            raise RawError(f"{path}: unknown format, expected 'Title:' but found {line!r}")
        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for index in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: truncated in the variable list")
                fields = data[offset:end].decode("ascii", "replace").split()
                offset = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawError(f"{path}: garbled variable line {index}: {' '.join(fields)!r}")
                names.append(fields[1].lower())
                types[fields[1].lower()] = fields[2].lower()
            continue
        if key in ("binary", "values"):
            binary = key == "binary"
            break
        header[key] = value.strip()

    count = _header_int(header, "no. variables", path)
    points = _header_int(header, "no. points", path)
    flags = header.get("flags", "real").lower().split()
    if "unpadded" in flags:
        raise RawError(f"{path}: unpadded raw files are not supported")
    complex_values = "complex" in flags
    if not complex_values and "real" not in flags:
        raise RawError(f"{path}: unknown flags {header.get('flags')!r}")
    if len(names) != count:
        raise RawError(f"{path}: header lists {len(names)} variables but says {count}")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: repeated variable names")
    if points < 1:
        raise RawError(f"{path}: the plot holds no points")

    if binary:
        values, offset = _binary_values(data, offset, count, points, complex_values, path)
    else:
        values, offset = _ascii_values(data, offset, count, points, complex_values, path)

    plotname = header.get("plotname", "")
    plot = Plot(
        vectors={name: values[:, column] for column, name in enumerate(names)},
        kind=PLOT_KINDS.get(plotname.lower(), plotname.lower()),
        name=plotname,
        title=header.get("title", ""),
        types=types,
        source=path,
    )
    return plot, offset


def _header_int(header, key, path):
    if key not in header:
        raise RawError(f"{path}: header has no '{key}' line")
    try:
        return int(header[key])
    except ValueError:
        raise RawError(f"{path}: header line '{key}: {header[key]}' is not a count") from None


def _binary_values(data, offset, count, points, complex_values, path):
    width = 2 if complex_values else 1
    needed = points * count * width * 8
    available = len(data) - offset
    if available < needed:
        raise RawError(
            f"{path}: truncated, the header promises {points} points of {count} variables "
            f"({needed} bytes) but only {available} bytes follow"
        )
    rest = data[offset + needed:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise RawError(f"{path}: {len(rest)} bytes of unknown data after the last point")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=offset)
    if complex_values:
        values = values.view("<c16")
    return values.reshape(points, count), offset + needed


def _ascii_values(data, offset, count, points, complex_values, path):
    text = data[offset:].decode("latin-1")
    needed = points * (count + 1)
    tokens = []
    end = 0
    for match in itertools.islice(re.finditer(r"\S+", text), needed):
        tokens.append(match.group())
        end = match.end()
    if len(tokens) < needed:
        raise RawError(f"{path}: truncated, the header promises {points} points of {count} variables")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    try:
        numbers = table[:, 0].astype(float)
        if not np.array_equal(numbers, np.arange(points)):
            raise ValueError("the points are not numbered in order")
        if complex_values:
            pairs = np.char.partition(table[:, 1:].astype(str), ",")
            values = pairs[..., 0].astype(float) + 1j * pairs[..., 2].astype(float)
        else:
            values = table[:, 1:].astype(float)
    except ValueError as error:
        raise RawError(f"{path}: garbled value in the ASCII data ({error})") from None

    rest = text[end:]
    if rest.strip() and not rest.lstrip().startswith("Title:"):
        raise RawError(f"{path}: unknown data after the last point")
    return values, offset + end
