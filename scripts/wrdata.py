import os
import re
import sys

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class InputError(Exception):
    pass


def resolve(path):
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(path):
        return os.path.join(base, path)
    return path


def fail(tool, message):
    print(f"{tool}: {' '.join(str(message).split())}", file=sys.stderr)
    return 1


def load(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise InputError("file not found") from None
    except UnicodeDecodeError:
        raise InputError("not a text file") from None
    except OSError as error:
        raise InputError(f"cannot read file ({error.strerror})") from None


def _group(names, header_line):
    groups = []
    for index, name in enumerate(names):
        key = name.lower()
        if groups and groups[-1][0] == key:
            groups[-1][2] += 1
        else:
            groups.append([key, index, 1])

    seen = set()
    for key, _, width in groups:
        if key in seen:
            raise InputError(f"column '{key}' appears twice in line {header_line}")
        if width > 2:
            raise InputError(f"column '{key}' is repeated {width} times in line {header_line}")
        seen.add(key)
    return groups


def _find(data, name):
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in data:
            return candidate
    return None


def read(path, real_columns=(), complex_columns=(), min_rows=2):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict from lower-case column name to a numpy array, complex where
    the name is doubled. The first entry is the sweep scale, which must be real
    and strictly increasing. Requested columns are also reachable under their
    bare name when the file calls them v(name).
    """
    text = load(path)
    if not text.strip():
        raise InputError("file is empty")

    # ngspice ends every row with a line end, so a missing one means the write was cut short
    if not text.endswith("\n"):
        raise InputError("last row has no line end, file is truncated")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    (header_line, names), rows = lines[0], lines[1:]
    if any(NUMBER.fullmatch(name) for name in names):
        raise InputError(f"line {header_line} is not a row of column names")
    groups = _group(names, header_line)
    if not rows:
        raise InputError("header only, no data rows")

    # numbers
    values = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise InputError(f"line {number}: field count {len(fields)}, the header has {len(names)} columns")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise InputError(f"line {number}: '{field}' is not a number")
        values[row] = [float(field) for field in fields]

    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        row, column = bad[0]
        raise InputError(f"line {rows[row][0]}: non-finite value in column '{names[column].lower()}'")
    if len(rows) < min_rows:
        raise InputError(f"{len(rows)} data rows, at least {min_rows} needed")

    # columns
    data = {}
    for key, start, width in groups:
        column = values[:, start]
        data[key] = column + 1j * values[:, start + 1] if width == 2 else column.copy()

    scale_name = groups[0][0]
    scale = data[scale_name]
    if np.iscomplexobj(scale):
        if np.any(scale.imag != 0):
            raise InputError(f"scale '{scale_name}' has an imaginary part")
        data[scale_name] = scale = scale.real.copy()
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise InputError(f"scale '{scale_name}' does not increase at line {rows[row][0]}")

    # requested columns
    wanted = [(name, False) for name in real_columns] + [(name, True) for name in complex_columns]
    missing = [name for name, _ in wanted if _find(data, name) is None]
    if missing:
        listed = ", ".join(f"'{name}'" for name in missing)
        raise InputError(f"missing column{'s' if len(missing) > 1 else ''} {listed}")

    for name, is_complex in wanted:
        column = data[_find(data, name)]
        if is_complex:
            column = column.astype(complex)
        elif np.iscomplexobj(column):
            if np.any(column.imag != 0):
                raise InputError(f"column '{name}' is complex, a real column is expected")
            column = column.real.copy()
        data[name.lower()] = column
    return data
