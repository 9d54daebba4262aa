"""Static noise margin from the two transfer curves of a cell."""

from pathlib import Path

import numpy as np


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames, by vector name."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too short for a sweep")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} in {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    return [table[:, header.index(name)] for name in names]


def check_sweep(sweep, forced, supply, tolerance=1e-3):
    """Refuse a forced-node sweep that is not the one named, or that stops short.

    The forced node must follow the swept source within tolerance, and the sweep
    must run from 0 V to the supply.
    """
    sweep = np.asarray(sweep, dtype=float)
    forced = np.asarray(forced, dtype=float)
    if sweep.ndim != 1 or sweep.shape != forced.shape or sweep.size < 2:
        raise ValueError("a sweep needs two equal one-dimensional arrays of two points or more")
    if not supply > 0:
        raise ValueError(f"supply of {supply} V")
    if abs(sweep[0]) > tolerance or abs(sweep[-1] - supply) > tolerance:
        raise ValueError(f"sweep runs from {sweep[0]:.4g} to {sweep[-1]:.4g} V, not from 0 to {supply:.4g} V")
    error = np.max(np.abs(forced - sweep))
    if not error <= tolerance:
        raise ValueError(f"forced node is up to {error:.3g} V off its sweep")


def _transfer_curve(forced, read, tolerance):
    forced = np.asarray(forced, dtype=float)
    read = np.asarray(read, dtype=float)
    if forced.ndim != 1 or forced.shape != read.shape or forced.size < 2:
        raise ValueError("a transfer curve needs two equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(read))):
        raise ValueError("a transfer curve holds values that are not finite")
    if np.any(np.diff(forced) <= 0):
        raise ValueError("the forced node must rise strictly along the sweep")

    # a forced node gives a single-valued curve, and only solver noise may rise against the slope
    rise = np.max(read - np.minimum.accumulate(read))
    if rise > tolerance:
        raise ValueError(f"transfer curve is not monotonic: rises by {rise:.3g} V")
    return forced, np.minimum.accumulate(read)


def butterfly_lobes(q_forced, qb_read, qb_forced, q_read, tolerance=1e-3):
    """Sides of the largest squares in the two lobes of the butterfly, in volts.

    The first curve is qb against a forced q, the second q against a forced qb.
    The first lobe is the state q = 0, the second q = 1. Along each diagonal
    y = x - c the two curves cut the line once each, and the x distance
    between the cuts is the side of the square whose opposite corners sit on
    them. The curves meet at every stable point, so a lobe that has closed
    gives a side of zero, not a negative one.
    """
    x_first, y_first = _transfer_curve(q_forced, qb_read, tolerance)
    y_second, x_second = _transfer_curve(qb_forced, q_read, tolerance)

    # diagonal offset c = x - y along each curve
    offset_first = x_first - y_first
    offset_second = (x_second - y_second)[::-1]
    x_second = x_second[::-1]

    low = max(offset_first[0], offset_second[0])
    high = min(offset_first[-1], offset_second[-1])
    if not low < high:
        raise ValueError("the two transfer curves share no diagonal")

    # both cuts are piecewise linear in c, so the extremes lie on the breakpoints
    offsets = np.concatenate((offset_first, offset_second, [low, high]))
    offsets = np.unique(offsets[(offsets >= low) & (offsets <= high)])
    side = np.interp(offsets, offset_first, x_first) - np.interp(offsets, offset_second, x_second)
    return float(np.max(side)), float(np.max(-side))


def read_snm(q_forced, qb_read, qb_forced, q_read, tolerance=1e-3):
    """Largest-square static noise margin, the smaller lobe, in volts."""
    return min(butterfly_lobes(q_forced, qb_read, qb_forced, q_read, tolerance))
