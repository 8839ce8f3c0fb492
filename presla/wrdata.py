import math
import re
from pathlib import Path

import numpy as np

# Python's float() also takes "nan", "inf" and "1_0", so fields are matched against
# the plain decimal form that ngspice prints before they are converted.
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class DataError(ValueError):
    pass


def parse_number(text, where):
    if not NUMBER.fullmatch(text):
        if text.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise DataError(f"{where}: '{text}' is not a finite number")
        raise DataError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DataError(f"{where}: '{text}' is not a finite number")
    return value


class Table:
    def __init__(self, path, names, rows):
        self.path = path
        self.names = names
        self.data = np.array(rows, dtype=float).reshape(len(rows), len(names))

    def __len__(self):
        return self.data.shape[0]

    def column(self, name):
        count = self.names.count(name)
        if count == 0:
            raise DataError(f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})")
        # ngspice writes a complex vector as two columns under one name.
        if count > 1:
            raise DataError(f"{self.path}: column '{name}' appears {count} times (complex vector?)")
        return self.data[:, self.names.index(name)].copy()


def read_text(path):
    if not path.is_file():
        raise DataError(f"{path}: file not found")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read: {error}") from None


def read_wrdata(path):
    path = Path(path)
    text = read_text(path)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise DataError(f"{path}: empty file")

    header_number, names = lines[0]
    if all(NUMBER.fullmatch(name) for name in names):
        raise DataError(
            f"{path}: line {header_number} has no vector names (set wr_vecnames in the bench)"
        )

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise DataError(
                f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}"
            )
        rows.append([parse_number(field, f"{path}: line {number}") for field in fields])
    if not rows:
        raise DataError(f"{path}: no data rows")
    return Table(path, names, rows)


def read_params(path, required, optional=()):
    path = Path(path)
    text = read_text(path)

    known = set(required) | set(optional)
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, equals, value = line.partition("=")
        key, value = key.strip(), value.strip()
        where = f"{path}: line {number}"
        if not equals or not key or not value or len(value.split()) != 1:
            raise DataError(f"{where}: expected 'key = value', got '{line}'")
        if key not in known:
            raise DataError(f"{where}: unknown key '{key}' (known: {' '.join(sorted(known))})")
        if key in values:
            raise DataError(f"{where}: key '{key}' given twice")
        values[key] = parse_number(value, where)

    missing = [key for key in required if key not in values]
    if missing:
        raise DataError(f"{path}: missing keys: {' '.join(missing)}")
    return values
