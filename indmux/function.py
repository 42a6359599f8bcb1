"""Linear swing of OUT in the whole-circuit function bench, read below the rail."""

import os
import sys
from pathlib import Path

import numpy as np

from .scan import releases
from .traces import TraceError, fitted_slope, read, window_slope

# bottom and top of the 0.7 V window above the auto-zeroed level, each 0.1 V tall
BOTTOM = (0.05, 0.15)
TOP = (0.65, 0.75)
STEP = 0.01
SPAN = 0.1
LINEAR = 0.9
TAIL = 10e-6


def swing(time, out, busy):
    """Swing and slopes of the first integration.

    The swing is the rise above the auto-zeroed level up to which the slope over every
    0.1 V span stays within 10% of the slope at the bottom of the window.
    """
    starts = releases(time, busy)
    if not starts:
        raise TraceError("busy never falls, so no integration starts")
    start = starts[0]
    zeroed = float(np.interp(start - 0.5e-6, time, out))
    bottom, _, _ = window_slope(time, out, zeroed + BOTTOM[0], zeroed + BOTTOM[1], start)
    if bottom <= 0:
        raise TraceError("OUT does not rise during integration")

    reached, at_end = BOTTOM[1], False
    while True:
        high = reached + STEP
        try:
            slope, _, _ = window_slope(time, out, zeroed + high - SPAN, zeroed + high, start)
        except TraceError:
            # never reached: a run that ends while OUT still rises, or OUT held at the rail
            tail = fitted_slope(time, out, float(time[-1]) - TAIL, float(time[-1]))
            at_end = tail >= LINEAR * bottom
            break
        if slope < LINEAR * bottom:
            break
        reached = high

    try:
        top, _, _ = window_slope(time, out, zeroed + TOP[0], zeroed + TOP[1], start)
        top_pct = 100 * top / bottom
    except TraceError:
        top_pct = None
    return {"zeroed_v": zeroed, "swing_v": reached, "at_end": at_end,
            "bottom_v_per_s": bottom, "top_pct": top_pct}


def main():
    try:
        time, (out, busy) = read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "out_function.txt", 2)
        found = swing(time, out, busy)
    except TraceError as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    print(f"zeroed_v = {found['zeroed_v']:.5g}")
    print(f"bottom_slope_v_per_ms = {found['bottom_v_per_s'] * 1e-3:.5g}")
    # the swing is only a lower bound where the run ends before the slope falls
    print(f"swing_at_run_end = {int(found['at_end'])}")
    print(f"swing_v = {found['swing_v']:.4g}")
    if found["top_pct"] is None:
        print("function: OUT never crosses the top of the 0.7 V window", file=sys.stderr)
        return 1
    print(f"top_slope_pct = {found['top_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
