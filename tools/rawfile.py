"""ngspice raw file reader"""

import os
import re

import numpy as np

HEADER_LIMIT = 1 << 26
ASCII_BLOCK = 1 << 23
READ_VALUES = 1 << 21
REQUIRED_FIELDS = ("plotname", "flags", "no. variables", "no. points")


class RawFileError(ValueError):
    pass


def _key(name):
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", key)
    return match.group(1) if match else key


class RawFile:
    """One real transient plot of an ngspice raw file.

    Binary data stays on disk and is read in blocks of rows when a vector or
    row range is asked for, so memory use does not grow with the file.
    Ascii data is parsed into memory.
    """

    def __init__(self, path):
        self.path = str(path)
        self.fields = {}
        self.names = []
        self.types = []
        self._time = None

        with open(self.path, "rb") as handle:
            offset, binary = self._read_header(handle)
            self._check_header()
            if binary:
                self._check_size(offset)
                self._offset = offset
                self._data = None
            else:
                handle.seek(offset)
                self._data = self._parse_ascii(handle)

        self._build_index()

    # header

    def _read_header(self, handle):
        used = 0
        while True:
            line = handle.readline(HEADER_LIMIT)
            used += len(line)
            if not line:
                raise RawFileError(f"{self.path}: no Binary: or Values: line, header incomplete")
            if used > HEADER_LIMIT:
                raise RawFileError(f"{self.path}: header longer than {HEADER_LIMIT} bytes")
            text = line.decode("latin-1").rstrip("\r\n")
            if not text.strip():
                continue
            field, colon, value = text.partition(":")
            if not colon:
                raise RawFileError(f"{self.path}: cannot read header line {text!r}")
            field = field.strip().lower()

            if field == "binary":
                return handle.tell(), True
            if field == "values":
                return handle.tell(), False
            if field == "variables":
                self._read_variables(handle, value)
                continue
            self.fields[field] = value.strip()

    def _read_variables(self, handle, rest):
        if "no. variables" not in self.fields:
            raise RawFileError(f"{self.path}: header field 'no. variables' missing before Variables:")
        count = self._header_int("no. variables")
        lines = [rest] if rest.strip() else []
        while len(lines) < count:
            line = handle.readline(HEADER_LIMIT)
            if not line:
                raise RawFileError(f"{self.path}: variable list ends after {len(lines)} of {count}")
            lines.append(line.decode("latin-1"))

        for position, line in enumerate(lines):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(position):
                raise RawFileError(f"{self.path}: bad variable line {line.strip()!r}")
            self.names.append(parts[1])
            self.types.append(parts[2].lower())
        self.fields["variables"] = str(count)

    def _header_int(self, field):
        try:
            value = int(self.fields[field].split()[0])
        except (KeyError, IndexError, ValueError):
            raise RawFileError(f"{self.path}: header field {field!r} missing or not an integer") from None
        return value

    def _check_header(self):
        for field in REQUIRED_FIELDS + ("variables",):
            if field not in self.fields:
                raise RawFileError(f"{self.path}: header field {field!r} missing")

        plot = self.fields["plotname"]
        if "transient" not in plot.lower():
            raise RawFileError(f"{self.path}: plot {plot!r} is not a transient analysis")
        flags = self.fields["flags"].lower().split()
        if "complex" in flags or "real" not in flags:
            raise RawFileError(f"{self.path}: flags {self.fields['flags']!r}, only real data is read")

        self.nvars = self._header_int("no. variables")
        self.npoints = self._header_int("no. points")
        if self.nvars < 2 or len(self.names) != self.nvars:
            raise RawFileError(f"{self.path}: {len(self.names)} variables listed, header says {self.nvars}")
        if self.npoints < 1:
            raise RawFileError(f"{self.path}: no points")
        if self.names[0].lower() != "time":
            raise RawFileError(f"{self.path}: first variable is {self.names[0]!r}, not time")

    # data

    def _check_size(self, offset):
        expected = self.npoints * self.nvars * 8
        present = os.path.getsize(self.path) - offset
        if present < expected:
            raise RawFileError(
                f"{self.path}: truncated, {present} data bytes for {self.npoints} points, expected {expected}")
        if present > expected:
            raise RawFileError(
                f"{self.path}: {present - expected} bytes beyond {self.npoints} points "
                "(wrong point count or a second plot)")

    def _parse_ascii(self, handle):
        # Each point is its index followed by one value per variable.
        width = self.nvars + 1
        flat = np.empty(self.npoints * width)
        filled = 0
        tail = b""
        while True:
            block = handle.read(ASCII_BLOCK)
            text = tail + block
            if block:
                cut = max(text.rfind(b"\n"), text.rfind(b"\t"), text.rfind(b" "))
                if cut < 0:
                    tail = text
                    continue
                text, tail = text[:cut], text[cut:]
            tokens = text.split()
            if filled + len(tokens) > flat.size:
                raise RawFileError(f"{self.path}: more values than {self.npoints} points (wrong point count)")
            try:
                flat[filled:filled + len(tokens)] = np.array(tokens, dtype=float)
            except ValueError:
                raise RawFileError(f"{self.path}: unreadable value in the Values: section") from None
            filled += len(tokens)
            if not block:
                break

        if filled != flat.size:
            raise RawFileError(
                f"{self.path}: truncated, {filled} values for {self.npoints} points, expected {flat.size}")
        table = flat.reshape(self.npoints, width)
        if not np.array_equal(table[:, 0], np.arange(self.npoints)):
            raise RawFileError(f"{self.path}: point indices out of sequence")
        return np.ascontiguousarray(table[:, 1:])

    def _build_index(self):
        self._index = {}
        ambiguous = set()
        for column, name in enumerate(self.names):
            key = _key(name) if self.types[column] == "voltage" else name.lower()
            if key in self._index:
                ambiguous.add(key)
            self._index[key] = column
        for key in ambiguous:
            self._index[key] = None

    # access

    def index(self, name):
        key = _key(name)
        if key not in self._index:
            raise RawFileError(f"{self.path}: no vector {name!r}")
        column = self._index[key]
        if column is None:
            raise RawFileError(f"{self.path}: name {name!r} matches more than one vector")
        return column

    def has(self, name):
        return self._index.get(_key(name)) is not None

    def current_index(self, name):
        key = name.strip().lower()
        candidates = [key] if key.startswith("i(") or key.endswith("#branch") else [f"i({key})", f"{key}#branch"]
        for candidate in candidates:
            column = self._index.get(candidate)
            if column is not None and self.types[column] == "current":
                return column
        raise RawFileError(f"{self.path}: no source current {name!r}")

    def rows(self, start, stop, columns=None):
        start, stop = max(0, int(start)), min(self.npoints, int(stop))
        if self._data is not None:
            block = self._data[start:stop]
        else:
            count = max(0, stop - start) * self.nvars
            with open(self.path, "rb") as handle:
                handle.seek(self._offset + start * self.nvars * 8)
                block = np.fromfile(handle, dtype="<f8", count=count)
            if block.size != count:
                raise RawFileError(f"{self.path}: file shrank while reading")
            block = block.reshape(-1, self.nvars)
        if columns is not None:
            block = block[:, columns]
        return np.array(block, dtype=float)

    def columns(self, indices):
        """Several columns in one pass over the file."""
        table = np.empty((self.npoints, len(indices)))
        step = max(1, READ_VALUES // self.nvars)
        for start in range(0, self.npoints, step):
            table[start:start + step] = self.rows(start, start + step, list(indices))
        return table

    @property
    def time(self):
        if self._time is None:
            time = self.columns([0])[:, 0]
            if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
                raise RawFileError(f"{self.path}: time is not finite and non-decreasing")
            self._time = time
        return self._time

    def vector(self, name):
        return self.columns([self.index(name)])[:, 0]

    def current(self, name):
        return self.columns([self.current_index(name)])[:, 0]


def read_raw(path):
    return RawFile(path)


def write_raw(path, names, types, data, binary=True, title="synthetic",
              plotname="Transient Analysis"):
    """Write real data in ngspice layout, time first."""
    data = np.asarray(data, dtype=float)
    points, count = data.shape
    if count != len(names) or count != len(types):
        raise ValueError("names, types and data columns differ in number")

    header = [f"Title: {title}", "Date: none", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{column}\t{name}\t{kind}" for column, (name, kind) in enumerate(zip(names, types))]

    with open(path, "wb") as handle:
        if binary:
            header.append("Binary:")
            handle.write(("\n".join(header) + "\n").encode())
            handle.write(data.astype("<f8").tobytes())
            return
        header.append("Values:")
        handle.write(("\n".join(header) + "\n").encode())
        for point, row in enumerate(data):
            lines = [f" {point}\t{row[0]:.15e}"] + [f"\t{value:.15e}" for value in row[1:]]
            handle.write(("\n".join(lines) + "\n\n").encode())
