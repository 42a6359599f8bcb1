"""Shift of OUT by an avdd step in the middle of the 1 nA window, against the same run without the step."""

import os
import sys
from pathlib import Path

import numpy as np

from .recovery import WINDOW, release_and_level
from .traces import TraceError, falling_crossing, read, rising_crossing, window_slope

SWING = WINDOW[1] - WINDOW[0]
FLAT_V = 1e-3
LEAST_STEP_V = 0.05
SETTLED_V = 1e-3
# a difference still moving in the second half of the stretch after the step has no settled value
SETTLED_SHARE = 0.5


def step_time(time, supply):
    """(time, size) of the avdd step, from its crossing of the level halfway between start and end."""
    size = float(supply[-1] - supply[0])
    if abs(size) < LEAST_STEP_V:
        raise TraceError(f"avdd moves {size * 1e3:.3g} mV over the run, so it holds no step")
    middle = 0.5 * (supply[0] + supply[-1])
    crossing = rising_crossing if size > 0 else falling_crossing
    return crossing(time, supply, middle), size


def settling(grid, difference):
    """Time from grid[0] after which difference stays within SETTLED_V of its last value."""
    away = np.nonzero(np.abs(difference - difference[-1]) > SETTLED_V)[0]
    if away.size == 0:
        return 0.0
    last = away[-1]
    before, after = abs(difference[last] - difference[-1]), abs(difference[last + 1] - difference[-1])
    share = (before - SETTLED_V) / (before - after)
    settle = float(grid[last] + share * (grid[last + 1] - grid[last]) - grid[0])
    if settle > SETTLED_SHARE * (grid[-1] - grid[0]):
        raise TraceError(f"OUT is still more than {SETTLED_V * 1e3:.3g} mV from its settled shift "
                         f"{settle * 1e6:.4g} us after the step, beyond the first half of the "
                         f"{(grid[-1] - grid[0]) * 1e6:.4g} us left in the window")
    return settle


def shift(flat, stepped):
    """(settled shift, jump, settling time, step time, step size) in V and s. Each shift is OUT of the stepped
    run less OUT of the flat one. The settled shift is read at the end of the flat run's window, the jump is
    the largest difference after the step, and the settling time runs from the step until the difference
    stays within SETTLED_V of the settled shift."""
    time, (out, reset, supply) = flat
    if float(np.ptp(supply)) > FLAT_V:
        raise TraceError(f"avdd moves {np.ptp(supply) * 1e3:.3g} mV in the run without the step")
    release, level = release_and_level(time, out, reset)
    _, start, stop = window_slope(time, out, level + WINDOW[0], level + WINDOW[1], release)

    step_time_s, size = step_time(stepped[0], stepped[1][2])
    quarter = 0.25 * (stop - start)
    if not start + quarter <= step_time_s <= stop - quarter:
        raise TraceError(f"avdd steps at {step_time_s * 1e6:.4g} us, outside the middle of the window "
                         f"({start * 1e6:.4g} us to {stop * 1e6:.4g} us)")
    if stepped[0][-1] < stop:
        raise TraceError("the stepped run ends before the window does")

    grid = np.linspace(step_time_s, stop, 2001)
    difference = np.interp(grid, stepped[0], stepped[1][0]) - np.interp(grid, time, out)
    jump = float(difference[np.argmax(np.abs(difference))])
    return float(difference[-1]), jump, settling(grid, difference), step_time_s, size


def measure(folder):
    folder = Path(folder)
    flat = read(folder / "out_flat.txt", 3)
    stepped = read(folder / "out_step.txt", 3)
    return shift(flat, stepped)


def main():
    try:
        settled, jump, settle_s, step_time_s, size = measure(os.environ.get("SIGNOFF_DIR", "."))
    except TraceError as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    print(f"step_mv = {size * 1e3:.4g}")
    print(f"step_us = {step_time_s * 1e6:.5g}")
    print(f"jump_mv = {jump * 1e3:.4g}")
    print(f"settle_us = {settle_s * 1e6:.4g}")
    print(f"shift_mv = {settled * 1e3:.4g}")
    print(f"shift_pct = {100 * abs(settled) / SWING:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
