# ngspice raw file reading

import os
import re

import numpy as np

from mallard.errors import MallardError

try:
    from spicelib import RawRead
except ImportError:
    RawRead = None

REQUIRED_KEYS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")
MARKERS = {b"Binary:\n": "binary", b"Values:\n": "ascii"}


def resolve_path(path):
    """Resolve a relative raw path against SIGNOFF_DIR when it is set."""
    if os.path.isabs(path):
        return path
    base = os.environ.get("SIGNOFF_DIR")
    return os.path.join(base, path) if base else os.path.abspath(path)


def canonical_name(name):
    """Lower-case a vector name and spell branch currents as i(source)."""
    name = name.strip().lower()
    match = re.fullmatch(r"(.+)#branch", name)
    if match:
        return f"i({match.group(1)})"
    return name


class RawPlot:
    """One checked plot of an ngspice raw file."""

    def __init__(self, path, header, names, vectors):
        self.path = path
        self.title = header["Title"]
        self.plotname = header["Plotname"]
        self.complex = "complex" in header["Flags"].lower().split()
        self.names = names
        self.points = int(header["No. Points"])
        self._vectors = {canonical_name(name): vectors[name] for name in names}

    @property
    def axis(self):
        return self.vector(self.names[0])

    def vector(self, name):
        key = canonical_name(name)
        if key not in self._vectors and "(" not in key:
            key = f"v({key})"
        if key not in self._vectors:
            raise MallardError(
                f"{self.path}: no vector '{name}' (has {', '.join(self.names)})"
            )
        return self._vectors[key]

    def signal(self, plus, minus=None):
        """Return one vector or the difference plus - minus."""
        if minus is None:
            return self.vector(plus)
        return self.vector(plus) - self.vector(minus)


def _parse_header(path, blob):
    # find the data marker that ends the header
    found = []
    for marker, kind in MARKERS.items():
        index = blob.find(b"\n" + marker)
        if index >= 0:
            found.append((index, marker, kind))
    if not found:
        raise MallardError(f"{path}: no Binary: or Values: section, file is not a raw file")
    index, marker, kind = min(found)
    lines = blob[:index].decode("latin-1").split("\n")
    data = blob[index + 1 + len(marker):]

    # read the key lines up to Variables:
    if "Variables:" not in lines:
        raise MallardError(f"{path}: header has no Variables: line")
    split = lines.index("Variables:")
    header = {}
    for line in lines[:split]:
        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise MallardError(f"{path}: garbled header line {line!r}")
        header[key.strip()] = value.strip()
    for key in REQUIRED_KEYS:
        if key not in header:
            raise MallardError(f"{path}: header has no '{key}:' line")
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise MallardError(f"{path}: garbled variable or point count in header") from None
    if variables < 1 or points < 1:
        raise MallardError(f"{path}: header gives {variables} variables and {points} points")
    flags = header["Flags"].lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise MallardError(f"{path}: header flags '{header['Flags']}' are neither real nor complex")

    # check the variable list against the count
    names = []
    for number, line in enumerate(lines[split + 1:]):
        fields = line.strip().split()
        if len(fields) < 3 or fields[0] != str(number):
            raise MallardError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    if len(names) != variables:
        raise MallardError(f"{path}: header promises {variables} variables but lists {len(names)}")
    if len({canonical_name(name) for name in names}) != len(names):
        raise MallardError(f"{path}: duplicate vector names in header")
    return header, names, kind, data


def _check_data_size(path, header, names, kind, data):
    points = int(header["No. Points"])
    width = 16 if "complex" in header["Flags"].lower().split() else 8

    # The size checks catch a cut file and a second plot, which spicelib
    # would otherwise return short or ignore.
    if kind == "binary":
        expected = points * len(names) * width
        if len(data) != expected:
            raise MallardError(
                f"{path}: binary section holds {len(data)} bytes, header promises {expected}"
                f" ({points} points of {len(names)} vectors)"
            )
        return
    tokens = data.split()
    stride = len(names) + 1
    if len(tokens) != points * stride:
        raise MallardError(
            f"{path}: ascii section holds {len(tokens)} fields, header promises {points} points"
            f" of {stride} fields"
        )
    indices = tokens[0::stride]
    if indices != [str(number).encode() for number in range(points)]:
        raise MallardError(f"{path}: ascii point numbers out of sequence")


def read_raw(path):
    """Read and check a one-plot ngspice raw file, binary or ascii."""
    path = resolve_path(os.fspath(path))
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except FileNotFoundError:
        raise MallardError(f"{path}: raw file not found") from None
    except OSError as error:
        raise MallardError(f"{path}: cannot read raw file ({error.strerror})") from None

    header, names, kind, data = _parse_header(path, blob)
    _check_data_size(path, header, names, kind, data)

    # let spicelib decode the values
    if RawRead is None:
        raise MallardError("spicelib is not installed (pip install spicelib)")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        traces = raw.get_trace_names()
        vectors = {name: np.asarray(raw.get_trace(name).data) for name in traces}
    except Exception as error:
        message = " ".join(str(error).split())
        raise MallardError(f"{path}: spicelib cannot read the file ({message})") from None
    if traces != names:
        raise MallardError(f"{path}: spicelib found vectors {traces}, header lists {names}")

    # check every vector for length and finite values
    points = int(header["No. Points"])
    for name in names:
        if len(vectors[name]) != points:
            raise MallardError(
                f"{path}: vector '{name}' has {len(vectors[name])} points, header promises {points}"
            )
        if not np.all(np.isfinite(vectors[name])):
            raise MallardError(f"{path}: vector '{name}' contains NaN or infinite values")

    # check the sweep axis
    axis_name = canonical_name(names[0])
    if axis_name in ("time", "frequency"):
        axis = vectors[names[0]]
        if np.iscomplexobj(axis):
            if np.any(axis.imag != 0):
                raise MallardError(f"{path}: {axis_name} axis has an imaginary part")
            axis = axis.real.copy()
        vectors[names[0]] = axis
        steps = np.diff(axis)
        if axis_name == "time" and np.any(steps < 0):
            raise MallardError(f"{path}: time axis goes backwards at point {int(np.argmax(steps < 0)) + 1}")
        if axis_name == "frequency" and (np.any(steps <= 0) or axis[0] <= 0):
            raise MallardError(f"{path}: frequency axis is not positive and increasing")

    return RawPlot(path, header, names, vectors)
