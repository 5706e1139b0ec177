"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""
import numpy as np

from .measure import MeasureError


def read_wrdata(path, names):
    """Columns of a wrdata file by vector name; the first column is the scale.

    Every name asked for must be in the header, and every row must be complete
    and numeric.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a row is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header's {len(header)} columns")
    columns = {"scale": rows[:, 0]}
    for name in names:
        if name not in header[1:]:
            raise MeasureError(f"{path}: no vector {name}")
        columns[name] = rows[:, header.index(name)]
    return columns

