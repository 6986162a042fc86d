import pathlib

import numpy as np

from .waveform import MeasureError, MIN_ROWS


def load_raw(path):
    """Read a real ngspice raw file written with filetype=binary. Returns a dict of arrays keyed
    by the lower-case vector names, time included."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path}: raw file not found") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' section, not a binary ngspice raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    # header
    fields = {}
    variables = None
    for line in header:
        if variables is not None:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise MeasureError(f"{path}: garbled variable line '{line.strip()}'")
            variables.append(parts[1].lower())
        elif line.startswith("Variables:"):
            variables = []
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if fields.get("flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: flags '{fields.get('flags')}', only real data is read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable or point count") from None
    if variables is None or len(variables) != count:
        raise MeasureError(f"{path}: {count} variables announced, "
                           f"{0 if variables is None else len(variables)} listed")
    if not variables or variables[0] != "time":
        raise MeasureError(f"{path}: first vector is not time")

    # values
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected "
                           f"for {points} points of {count} vectors")
    if points < MIN_ROWS:
        raise MeasureError(f"{path}: {points} points, at least {MIN_ROWS} are needed")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: point {row}, vector '{variables[column]}' "
                           f"holds {table[row, column]}")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, index].copy() for index, name in enumerate(variables)}
