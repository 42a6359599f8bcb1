"""Four channels read in turn: slope ratios against photocurrent ratios."""

import os
import sys
from pathlib import Path

import numpy as np

from .recovery import WINDOW
from .traces import TraceError, falling_crossing, read, window_slope

CURRENTS = (10e-9, 5e-9, 2.5e-9, 7.5e-9)
# bench scan drives the currents scaled by the gain mode, so that every window keeps its length
SCALES = {0: 2.0, 1: 1.0, 2: 0.5}


def scale(text):
    """The current scale of a gain mode, from SIGNOFF_MODE's text (unset is the default mode)."""
    try:
        mode = int(float(text)) if text else 1
    except ValueError:
        raise TraceError(f"SIGNOFF_MODE {text!r} names no gain mode") from None
    if mode not in SCALES:
        raise TraceError(f"SIGNOFF_MODE {mode} names no gain mode (0, 1 or 2)")
    return SCALES[mode]


def releases(time, busy):
    """Times at which busy falls, which is when each integration starts."""
    level = 0.5 * (float(np.max(busy)) + float(np.min(busy)))
    found, after = [], -np.inf
    while True:
        try:
            found.append(falling_crossing(time, busy, level, after))
        except TraceError:
            return found
        after = found[-1] + 1e-9
        rising = np.nonzero((time > after) & (busy > level))[0]
        if not len(rising):
            return found
        after = float(time[rising[0]])


def slopes(time, out, busy, count):
    starts = releases(time, busy)
    if len(starts) != count:
        raise TraceError(f"found {len(starts)} integrations, expected {count}")
    found = []
    for start, end in zip(starts, starts[1:] + [float(time[-1])]):
        level = float(np.interp(start - 0.5e-6, time, out))
        slope, _, stop = window_slope(time, out, level + WINDOW[0], level + WINDOW[1], start)
        if stop > end:
            raise TraceError(f"the integration from {start * 1e6:.1f} us ends before it crosses its window")
        found.append(slope)
    return found


def ratio_errors_pct(measured, currents=CURRENTS):
    """Error of each slope ratio to the first channel against its current ratio."""
    return [100 * abs((slope / measured[0]) / (current / currents[0]) - 1) for slope, current in zip(measured[1:], currents[1:])]


def main():
    try:
        time, (out, busy) = read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "out_scan.txt", 2)
        measured = slopes(time, out, busy, len(CURRENTS))
        currents = [current * scale(os.environ.get("SIGNOFF_MODE", "")) for current in CURRENTS]
    except TraceError as error:
        print(f"scan: {error}", file=sys.stderr)
        return 1
    errors = ratio_errors_pct(measured)
    recovered = [currents[0] * slope / measured[0] for slope in measured]
    print("channel 0 is the calibration: its slope sets volts per charge, so it recovers its applied current exactly")
    for channel, (current, value) in enumerate(zip(currents, recovered)):
        print(f"channel {channel}: applied {current * 1e9:g} nA, recovered {value * 1e9:.4g} nA")
    for channel, (slope, value) in enumerate(zip(measured, recovered)):
        print(f"slope_{channel}_v_per_ms = {slope * 1e-3:.5g}")
        print(f"recovered_{channel}_na = {value * 1e9:.4g}")
    for channel, error in enumerate(errors, 1):
        print(f"error_{channel}_pct = {error:.4g}")
    print(f"error_pct = {max(errors):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
