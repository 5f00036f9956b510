"""Reading what the benches write with ngspice's wrdata (set wr_vecnames, set wr_singlescale)."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give a figure: missing, empty, truncated or garbled."""


def read_table(path, columns):
    """The named columns of a wrdata file, as float arrays; the first column is the scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header[:12])}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line[:80]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        row = int(np.nonzero(step < 0)[0][0]) + 3
        raise MeasureError(f"{path}:{row}: the scale runs backwards")
    # wrdata prints numdgt digits, so steps far below the last digit repeat a time; the last sample of each
    # repeated time is kept
    data = data[np.append(step > 0, True)]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    return {name: data[:, header.index(name)] for name in columns}


def check_time(t, name="time"):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"{name}: holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return t


def check_series(t, values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != np.shape(t):
        raise MeasureError(f"{name}: {values.shape} points against {np.shape(t)} times")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: holds nan or inf")
    return values


def window(t, values, start, stop, points):
    """The series resampled on `points` equal steps over [start, stop), which the data must cover."""
    t = check_time(t)
    values = check_series(t, values, "signal")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or not stop > start:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is not inside the data's {t[0]:.6g} to {t[-1]:.6g} s")
    inside = (t >= start) & (t <= stop)
    needed = max(16, points // 64)
    if np.count_nonzero(inside) < needed:
        raise MeasureError(f"only {np.count_nonzero(inside)} samples in the window, {needed} needed")
    largest_gap = np.max(np.diff(t[inside])) if np.count_nonzero(inside) > 1 else math.inf
    if largest_gap > 16 * (stop - start) / points:
        raise MeasureError(f"a gap of {largest_gap:.3g} s between samples in the window")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, t, values)


def guarded(body):
    """Runs a measurement's printing body: 0 when it ran, 1 with an 'error:' line when it could not."""
    try:
        body()
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0
