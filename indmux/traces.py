"""Waveform files written by ngspice's wrdata, and the slopes taken from them."""

import math
from pathlib import Path

import numpy as np


class TraceError(ValueError):
    """A trace that is missing, garbled, or never does what a measurement needs."""


def read(path, columns=1):
    """(time, [values ...]) from a wrdata file with a time column before every vector."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such trace")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TraceError(f"{path}: not a wrdata table ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise TraceError(f"{path}: expected {2 * columns} columns and two rows or more, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise TraceError(f"{path}: holds a value that is not a finite number")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise TraceError(f"{path}: time runs backwards")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def rising_crossing(time, volts, level, after=-math.inf):
    """First time after `after` at which volts rises through level, by linear interpolation."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if volts[index - 1] < level <= volts[index]:
            share = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    raise TraceError(f"the trace never rises through {level:.4g} V after {after:.4g} s")


def falling_crossing(time, volts, level, after=-math.inf):
    return rising_crossing(time, -np.asarray(volts, float), -level, after)


def window_slope(time, volts, low, high, after=-math.inf):
    """Slope in V/s between the first rising crossings of low and then high."""
    if high <= low:
        raise TraceError(f"window top {high:.4g} V is not above its bottom {low:.4g} V")
    start = rising_crossing(time, volts, low, after)
    stop = rising_crossing(time, volts, high, start)
    return (high - low) / (stop - start), start, stop


def fitted_slope(time, volts, start, stop):
    """Least-squares slope in V/s of volts over [start, stop]."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3 or time[keep][-1] - time[keep][0] < 0.5 * (stop - start):
        raise TraceError(f"the trace does not cover {start:.4g} s to {stop:.4g} s")
    return float(np.polyfit(time[keep], volts[keep], 1)[0])
