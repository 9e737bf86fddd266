"""Reader for ngspice raw files, binary and ascii, real and complex."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    plotname: str
    flags: str
    names: list
    types: list
    data: np.ndarray
    header: dict = field(default_factory=dict)

    @property
    def complex(self):
        return np.iscomplexobj(self.data)

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        # The scale of a complex plot (frequency) is stored with a zero
        # imaginary part, so we hand back its real part.
        return self.data[0].real if self.complex else self.data[0]

    def __getitem__(self, name):
        try:
            return self.data[self.names.index(name.lower())]
        except ValueError:
            raise KeyError(f"{name} is not in plot '{self.plotname}' "
                           f"(it has {', '.join(self.names)})") from None

    def __contains__(self, name):
        return name.lower() in self.names


HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables",
               "No. Points", "Command", "Option", "Dimensions")


def read(path):
    """All plots of a raw file, in file order."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not blob.strip():
        raise RawFileError(f"{path}: file is empty")

    plots = []
    offset = 0
    while offset < len(blob):
        plot, offset = _read_plot(blob, offset, path, len(plots) + 1)
        plots.append(plot)
        while offset < len(blob) and blob[offset:offset + 1] in (b"\n", b"\r", b" ", b"\t"):
            offset += 1
    return plots


def read_plot(path, plotname=None):
    """One plot: the only one in the file, or the first whose plotname starts with plotname."""
    plots = read(path)
    if plotname is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: holds {len(plots)} plots, name the one wanted")
        return plots[0]
    for plot in plots:
        if plot.plotname.lower().startswith(plotname.lower()):
            return plot
    found = ", ".join(f"'{plot.plotname}'" for plot in plots)
    raise RawFileError(f"{path}: no plot named '{plotname}' (found {found})")


def _next_line(blob, offset, path, where):
    end = blob.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{path}: {where}: header ends before its Binary: or Values: line")
    try:
        line = blob[offset:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: {where}: bad header, non-text bytes at byte {offset}") from None
    return line, end + 1


def _header_int(header, key, path, where):
    text = header.get(key)
    if text is None:
        raise RawFileError(f"{path}: {where}: bad header, no '{key}:' line")
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(f"{path}: {where}: bad header, '{key}: {text}' is not a count") from None
    if value < 1:
        raise RawFileError(f"{path}: {where}: bad header, '{key}: {text}' must be at least 1")
    return value


def _read_plot(blob, offset, path, number):
    where = f"plot {number}"

    # header lines up to Variables:
    header = {}
    while True:
        start = offset
        line, offset = _next_line(blob, offset, path, where)
        if not line.strip() and not header:
            continue
        key, colon, value = line.partition(":")
        if not colon or (key not in HEADER_KEYS and key != "Variables"):
            raise RawFileError(f"{path}: {where}: bad header line at byte {start}: {line[:60]!r}")
        if key == "Variables":
            break
        header[key] = value.strip()
    where = f"plot {number} ('{header.get('Plotname', '?')}')"
    if "Plotname" not in header or "Flags" not in header:
        raise RawFileError(f"{path}: {where}: bad header, Plotname: or Flags: missing")
    variable_count = _header_int(header, "No. Variables", path, where)
    point_count = _header_int(header, "No. Points", path, where)
    flags = header["Flags"].lower().split()
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawFileError(f"{path}: {where}: bad header, flags '{header['Flags']}' are neither real nor complex")

    # variable list
    names, types = [], []
    first = line.partition(":")[2].strip()
    pending = [first] if first else []
    while True:
        if pending:
            line = pending.pop()
        else:
            line, offset = _next_line(blob, offset, path, where)
        fields = line.split()
        if fields and fields[0] in ("Binary:", "Values:"):
            break
        if len(fields) < 2 or not fields[0].isdigit():
            raise RawFileError(f"{path}: {where}: bad variable line {line[:60]!r}")
        if int(fields[0]) != len(names):
            raise RawFileError(f"{path}: {where}: variable {fields[1]} has index {fields[0]}, expected {len(names)}")
        names.append(fields[1].lower())
        types.append(fields[2] if len(fields) > 2 else "")
    if len(names) != variable_count:
        raise RawFileError(f"{path}: {where}: wrong variable count, header says {variable_count}, "
                           f"list has {len(names)}")

    # data
    if fields[0] == "Binary:":
        data, offset = _binary_values(blob, offset, point_count, variable_count, is_complex, path, where)
    else:
        data, offset = _ascii_values(blob, offset, point_count, names, is_complex, path, where)
    return Plot(header["Plotname"], header["Flags"], names, types, data, header), offset


def _binary_values(blob, offset, point_count, variable_count, is_complex, path, where):
    width = 16 if is_complex else 8
    size = point_count * variable_count * width
    if len(blob) - offset < size:
        have = (len(blob) - offset) // (variable_count * width)
        raise RawFileError(f"{path}: {where}: binary data truncated, header says {point_count} points, "
                           f"file holds {have}")
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=offset)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    data = values.reshape(point_count, variable_count).T.copy()
    offset += size

    # Whatever follows must be the next plot. Anything else means the point
    # count in the header is short of the data.
    rest = blob[offset:offset + 64].lstrip(b"\r\n\t ")
    if rest and not rest.startswith((b"Title:", b"Plotname:", b"Date:")):
        raise RawFileError(f"{path}: {where}: wrong point count, data continues past the "
                           f"{point_count} points the header gives")
    return data, offset


def _ascii_values(blob, offset, point_count, names, is_complex, path, where):
    # values run up to the next header line or the end of the file
    end = offset
    while end < len(blob):
        line_end = blob.find(b"\n", end)
        line_end = len(blob) if line_end < 0 else line_end + 1
        if blob[end:end + 1].isalpha():
            break
        end = line_end
    try:
        tokens = blob[offset:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: {where}: non-text bytes among ascii values") from None

    stride = len(names) + 1
    if len(tokens) != point_count * stride:
        have = len(tokens) / stride
        raise RawFileError(f"{path}: {where}: wrong point count, header says {point_count} points "
                           f"of {len(names)} variables, file holds {have:g}")
    table = np.array(tokens, dtype=object).reshape(point_count, stride)

    indices = table[:, 0]
    for point, index in enumerate(indices):
        if index != str(point):
            raise RawFileError(f"{path}: {where}: point {point} is numbered {index!r}")

    data = np.empty((len(names), point_count), dtype=complex if is_complex else float)
    for column, name in enumerate(names):
        texts = table[:, column + 1]
        try:
            if is_complex:
                pairs = np.array([text.split(",") for text in texts], dtype=object)
                data[column] = pairs[:, 0].astype(float) + 1j * pairs[:, 1].astype(float)
            else:
                data[column] = texts.astype(float)
        except (ValueError, IndexError):
            point, text = _first_bad(texts, is_complex)
            raise RawFileError(f"{path}: {where}: unparsable value {text!r} of {name} "
                               f"at point {point}") from None
    return data, end


def _first_bad(texts, is_complex):
    for point, text in enumerate(texts):
        parts = text.split(",") if is_complex else [text]
        try:
            if len(parts) != (2 if is_complex else 1):
                raise ValueError
            [float(part) for part in parts]
        except ValueError:
            return point, text
    return -1, ""
