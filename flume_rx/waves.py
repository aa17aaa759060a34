import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read(path, columns, until=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    columns is the expected number of columns, the scale included. Columns
    are returned by position, as one array each. With until, the record must
    reach that value of the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WaveError(f"{path}: empty file")

    # wrdata ends every row with a newline, so a missing one means a cut row
    if not text.endswith("\n"):
        raise WaveError(f"{path}: last line is cut short")

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    header = lines[0][1].split()
    if _is_number(header[0]):
        raise WaveError(f"{path}: no header line (was wr_vecnames set?)")
    if len(header) != columns:
        raise WaveError(f"{path}: header has {len(header)} columns, expected {columns}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != columns:
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: value is not finite: {line.strip()!r}")
        rows.append(values)

    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two data rows")
    data = np.array(rows)

    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        number = lines[int(np.argmax(steps <= 0)) + 2][0]
        raise WaveError(f"{path}:{number}: {header[0]} does not increase")

    # allow 1 ps (or 1 ppm of the scale) for the printed digits
    if until is not None and scale[-1] < until - max(1e-12, 1e-6 * abs(until)):
        raise WaveError(f"{path}: record ends at {header[0]} = {scale[-1]:.6g}, short of {until:.6g}")

    return tuple(data[:, k].copy() for k in range(columns))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
