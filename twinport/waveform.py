"""Figures taken from ngspice waveforms written with wrdata."""

import numpy as np


class WaveformError(ValueError):
    """A waveform file or a crossing that a figure needs is missing or garbled."""


def load_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    names are the vectors expected after the time column, in order; any other
    header, a short row or a non-numeric entry fails.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    expected = ["time"] + [name.lower() for name in names]
    if [word.lower() for word in header] != expected:
        raise WaveformError(f"{path}: header {header} is not {expected}")
    if not rows:
        raise WaveformError(f"{path}: no samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: rows are not all numeric with {len(expected)} columns") from None
    if data.ndim != 2 or data.shape[1] != len(expected):
        raise WaveformError(f"{path}: rows are not all {len(expected)} columns")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {"time": time} | {name: data[:, index + 1] for index, name in enumerate(names)}


def crossing(time, signal, level, rising, after, before):
    """First time in (after, before) where signal crosses level in the given direction."""
    inside = (time >= after) & (time <= before)
    indices = np.nonzero(inside)[0]
    if len(indices) < 2:
        raise WaveformError(f"no samples between {after:g} and {before:g}")
    first, last = indices[0], indices[-1]
    segment = signal[first:last + 1] - level
    if rising:
        hits = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
    else:
        hits = np.nonzero((segment[:-1] > 0) & (segment[1:] <= 0))[0]
    if len(hits) == 0:
        edge = "rising" if rising else "falling"
        raise WaveformError(f"no {edge} crossing of {level:g} between {after:g} and {before:g}")
    k = first + hits[0]
    t0, t1, v0, v1 = time[k], time[k + 1], signal[k], signal[k + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"{when:g} lies outside the waveform")
    return float(np.interp(when, time, signal))


def worst_split(splits):
    """Lowest split and the balance of the four bitlines.

    splits maps each bitline (bl_a, blb_a, bl_b, blb_b) to its split; the
    balance is the lowest over the highest.
    """
    needed = ("bl_a", "blb_a", "bl_b", "blb_b")
    missing = [name for name in needed if name not in splits]
    if missing:
        raise WaveformError(f"no split for {', '.join(missing)}")
    values = np.array([splits[name] for name in needed], dtype=float)
    if np.any(~np.isfinite(values)):
        raise WaveformError(f"splits must be finite, got {values}")
    if values.max() <= 0:
        raise WaveformError(f"no bitline split the right way, got {values}")
    # a wrong-way split stays negative, so both figures fail their rows
    return float(values.min()), float(values.min() / values.max())
