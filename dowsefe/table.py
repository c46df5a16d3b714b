# ------------------------------------------------------------------------------
# table.py: reader for ngspice wrdata files
# ------------------------------------------------------------------------------
import numpy as np

from dowsefe import MeasureError


def read_table(path, columns):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames).

    Returns name -> array for each requested name. A name printed twice in
    adjacent columns (ngspice's real and imaginary parts) gives a complex array.
    Repeated scale points keep the last row.
    """
    if isinstance(columns, str):
        columns = [columns]
    columns = list(columns)
    if not columns:
        raise MeasureError("no columns requested")
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header, rows = lines[0], lines[1:]
    if all(_is_number(name) for name in header):
        raise MeasureError(f"{path}: first line holds no vector names (set wr_vecnames)")
    places = {}
    for name in columns:
        found = [index for index, field in enumerate(header) if field == name]
        if not found:
            raise MeasureError(f"{path}: no column {name!r} in {header}")
        if len(found) > 2 or (len(found) == 2 and found[1] != found[0] + 1):
            raise MeasureError(f"{path}: column {name!r} is ambiguous")
        places[name] = found

    data = np.empty((len(rows), len(header)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            data[number - 2] = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, need at least 3")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    scale = data[:, 0]
    step = np.diff(scale)
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 3
        raise MeasureError(f"{path} line {row}: {header[0]} decreases")
    data = data[np.append(step > 0, True)]
    if len(data) < 3:
        raise MeasureError(f"{path}: fewer than 3 distinct {header[0]} points")

    result = {}
    for name, found in places.items():
        if len(found) == 2:
            result[name] = data[:, found[0]] + 1j * data[:, found[1]]
        else:
            result[name] = data[:, found[0]].copy()
    return result


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_point(path, columns):
    """Read an ngspice wrdata file of one operating point: name -> value for each requested name."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.split()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) != 2:
        raise MeasureError(f"{path}: {len(lines)} lines, an operating point has a header and one row")
    header, row = lines
    if len(row) != len(header):
        raise MeasureError(f"{path}: {len(row)} fields, header has {len(header)}")
    result = {}
    for name in columns:
        found = [index for index, field in enumerate(header) if field == name]
        if len(found) != 1:
            raise MeasureError(f"{path}: {'no' if not found else 'more than one'} column {name!r}")
        try:
            result[name] = float(row[found[0]])
        except ValueError as error:
            raise MeasureError(f"{path}: {name}: {error}") from error
        if not np.isfinite(result[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    return result


def read_params(path, names):
    """Read `name = value` lines (a deck's echo): name -> value for every line; each of names must be there."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for line in lines:
        name, equals, value = line.partition("=")
        if not equals:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        name = name.strip()
        if name in values:
            raise MeasureError(f"{path}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}: {name}: {value.strip()!r} is not a number") from error
        if not np.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no " + ", ".join(missing))
    return values
