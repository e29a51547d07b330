"""Numeric text columns"""

import numpy as np

from elavo import MeasurementError


def read_rows(path, numbered_lines, width):
    """Rows of exactly width numbers each, from (line number, text) pairs, as a finite array."""
    rows = []
    for number, line in numbered_lines:
        fields = line.split()
        if len(fields) != width:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    return data
