"""Cathode of a deselected channel driven to 1 uA, and the shift that it leaves on the selected channel's OUT."""

import os
import sys
from pathlib import Path

import numpy as np

from .recovery import WINDOW, release_and_level
from .traces import TraceError, read, window_slope

STEP_TOLERANCE_S = 1e-6


def window(run):
    """(start, stop) of the window that a run's OUT crosses after the release of reset."""
    time, (out, reset, *_) = run
    release, level = release_and_level(time, out, reset)
    return window_slope(time, out, level + WINDOW[0], level + WINDOW[1], release)[1:]


def step_time(run):
    """The step time that the deck holds on node at, constant over the run."""
    time, (*_, held) = run
    if float(np.ptp(held)) > 1e-12:
        raise TraceError("the step time changes during the run")
    return float(held[0])


def overload(base, stepped):
    """(lowest cathode after the step in V, OUT shift at the end of the window in % of the window's swing,
    OUT shift in V, step time in s)."""
    time, (out, _, _, _) = base
    start, stop = window(base)
    if step_time(base) <= time[-1]:
        raise TraceError(f"the run without the step holds a step at {step_time(base) * 1e6:.4g} us")

    step_time_s = step_time(stepped)
    if abs(step_time_s - start) > STEP_TOLERANCE_S:
        raise TraceError(f"the step comes at {step_time_s * 1e6:.4g} us, not at the window's start, {start * 1e6:.4g} us")
    step_time_axis, (step_out, _, cathode, _) = stepped
    if step_time_axis[-1] < stop:
        raise TraceError("the stepped run ends before the window does")

    after = step_time_axis >= step_time_s
    lowest = float(np.min(cathode[after]))
    swing = float(np.interp(stop, time, out) - np.interp(start, time, out))
    difference = float(np.interp(stop, step_time_axis, step_out) - np.interp(stop, time, out))
    return lowest, 100 * abs(difference) / swing, difference, step_time_s


def measure(folder):
    folder = Path(folder)
    return overload(read(folder / "out_base.txt", 4), read(folder / "out_step.txt", 4))


def main():
    try:
        lowest, shift_pct, difference, step_time_s = measure(os.environ.get("SIGNOFF_DIR", "."))
    except TraceError as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    print(f"step_us = {step_time_s * 1e6:.5g}")
    print(f"cathode_min_v = {lowest:.4g}")
    print(f"shift_mv = {difference * 1e3:.4g}")
    print(f"shift_pct = {shift_pct:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
