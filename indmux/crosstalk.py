"""Shift of the selected output by a step on a deselected input, over the selected channel's window."""

import os
import sys
from pathlib import Path

import numpy as np

from .recovery import WINDOW, release_and_level
from .traces import TraceError, read, window_slope

CASES = ("reset", "clamp")


def shift_pct(base, stepped):
    """Largest |OUT difference| inside the base run's window, as a share of the base swing over it."""
    time, (out, reset) = base
    release, level = release_and_level(time, out, reset)
    _, start, stop = window_slope(time, out, level + WINDOW[0], level + WINDOW[1], release)
    swing = float(np.interp(stop, time, out) - np.interp(start, time, out))
    step_time, (step_out, _) = stepped
    if step_time[-1] < stop:
        raise TraceError("the stepped run ends before the window does")
    grid = np.linspace(start, stop, 2001)
    difference = np.interp(grid, step_time, step_out) - np.interp(grid, time, out)
    return 100 * float(np.max(np.abs(difference))) / swing


def measure(folder):
    folder = Path(folder)
    found = {}
    for case in CASES:
        base = read(folder / f"out_{case}_base.txt", 2)
        stepped = read(folder / f"out_{case}_step.txt", 2)
        found[case] = shift_pct(base, stepped)
    return found


def main():
    try:
        found = measure(os.environ.get("SIGNOFF_DIR", "."))
    except TraceError as error:
        print(f"crosstalk: {error}", file=sys.stderr)
        return 1
    for case, value in found.items():
        print(f"ratio_{case}_pct = {value:.4g}")
    print(f"ratio_pct = {max(found.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
