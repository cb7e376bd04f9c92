"""Reading ngspice wrdata files: one time column before each vector."""

import numpy as np


def load(path, names, min_rows):
    """(time, {name: values}) from a wrdata file of the named vectors, in order."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < min_rows:
        raise ValueError(f"{path}: expected {2 * len(names)} columns and at least {min_rows} rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
