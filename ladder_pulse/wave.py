# ----------------------------------------------------------------------------
# wave.py  Readers for the files that the decks write
# ----------------------------------------------------------------------------
import math
import re

import numpy as np

from ladder_pulse import MeasurementError


def read_table(path, least_rows):
    """Header names and the numeric rows of an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if len(lines) < 1 + least_rows:
        raise MeasurementError(f"{path}: fewer than {least_rows} data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    return names, table


def read_columns(path, required):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    names, table = read_table(path, 2)
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    scale = columns[names[0]]
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: {names[0]} does not rise")
    keep = np.append(np.diff(scale) > 0, True)
    return {name: column[keep] for name, column in columns.items()}


SETTING = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_settings(path, required):
    """`name = number` lines that a deck echoes for its post script."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    settings = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SETTING.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {match.group(1)} is not finite")
        settings[match.group(1)] = value
    missing = [name for name in required if name not in settings]
    if missing:
        raise MeasurementError(f"{path}: no setting {', '.join(missing)}")
    return settings
