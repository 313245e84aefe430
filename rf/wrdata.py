import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def vector_key(name):
    """Lookup key of a vector name: lower case without blanks, as ngspice writes it."""
    return "".join(str(name).split()).lower()


def _aliases(key):
    # "wrdata file all" writes node voltages bare and branch currents as x#branch
    if key.startswith("v(") and key.endswith(")") and "," not in key:
        return [key[2:-1]]
    if key.startswith("i(") and key.endswith(")"):
        return [key[2:-1] + "#branch"]
    if key.endswith("#branch"):
        return ["i(" + key[: -len("#branch")] + ")"]
    return ["v(" + key + ")"]


class Vectors(dict):
    """Vectors of one wrdata file by name; a name that is not there raises MeasurementError."""

    def __init__(self, source, scale_name, vectors):
        super().__init__(vectors)
        self.source = source
        self.scale_name = scale_name

    def find(self, name):
        """Stored key for a name or one of its aliases, or None."""
        key = vector_key(name)
        for candidate in [key] + _aliases(key):
            if dict.__contains__(self, candidate):
                return candidate
        return None

    def __contains__(self, name):
        return isinstance(name, str) and self.find(name) is not None

    def __getitem__(self, name):
        found = self.find(name) if isinstance(name, str) else None
        if found is None:
            known = ", ".join(sorted(self.keys())) or "none"
            raise MeasurementError(f"{self.source}: no vector {name!r} (vectors: {known})")
        return dict.__getitem__(self, found)

    def get(self, name, default=None):
        """Vector by name or alias, or default."""
        found = self.find(name) if isinstance(name, str) else None
        return default if found is None else dict.__getitem__(self, found)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_rows(source, names, rows):
    data = np.empty((len(rows), len(names)))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != len(names):
            raise MeasurementError(
                f"{source}:{number}: {len(tokens)} columns, header names {len(names)}")
        for column, token in enumerate(tokens):
            try:
                value = float(token)
            except ValueError:
                raise MeasurementError(
                    f"{source}:{number}: {token!r} in column {names[column]} is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{source}:{number}: {names[column]} is {token}")
            data[index, column] = value
    return data


def read_wrdata(path, required=()):
    """Read a wrdata file (wr_vecnames, wr_singlescale) and return (scale, Vectors)."""
    source = Path(path)
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{source}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{source}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise MeasurementError(f"{source}: empty file")
    names = lines[0][1]
    if _is_number(names[0]):
        raise MeasurementError(f"{source}: no header line, so the deck must set wr_vecnames")
    if len(lines) < 2:
        raise MeasurementError(f"{source}: header but no data rows")
    data = _parse_rows(source, names, lines[1:])

    # COLUMNS TO VECTORS
    # A complex vector is written as two columns under the same name. The scale
    # can come back as a vector of its own ("all", or no wr_singlescale), and
    # such a copy is dropped once it is seen to match the scale.
    scale_name = vector_key(names[0])
    scale = data[:, 0].copy()
    vectors = {}
    column = 1
    while column < len(names):
        key = vector_key(names[column])
        if column + 1 < len(names) and vector_key(names[column + 1]) == key:
            values = data[:, column] + 1j * data[:, column + 1]
            width = 2
        else:
            values = data[:, column].copy()
            width = 1
        if key == scale_name:
            if not np.allclose(values.real, scale, rtol=1e-9, atol=0.0):
                raise MeasurementError(f"{source}: a second {names[0]} column differs from the scale")
        elif key in vectors:
            raise MeasurementError(f"{source}: vector {names[column]} is written twice")
        else:
            vectors[key] = values
        column += width

    table = Vectors(source, scale_name, vectors)
    for name in required:
        table[name]
    return scale, table
