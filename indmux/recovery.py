"""Photocurrent recovered from the output slope, after dark subtraction, at one corner."""

import os
import sys
from pathlib import Path

import numpy as np

from .traces import TraceError, falling_crossing, fitted_slope, read, window_slope

RUNS = {"dark": 0.0, "1n": 1e-9, "100p": 100e-12, "300p": 300e-12, "3n": 3e-9, "10n": 10e-9}
CALIBRATION = "1n"
WINDOW = (0.05, 0.75)


def release_and_level(time, out, reset):
    """Time at which reset falls, and OUT just before it (the auto-zeroed level)."""
    release = falling_crossing(time, reset, 0.5 * (max(reset) + min(reset)))
    before = release - 0.5e-6
    if before <= time[0]:
        raise TraceError("reset falls too early to read the auto-zeroed level")
    return release, float(np.interp(before, time, out))


def lit_slope(time, out, reset):
    release, level = release_and_level(time, out, reset)
    slope, start, stop = window_slope(time, out, level + WINDOW[0], level + WINDOW[1], release)
    return slope, start, stop


def dark_slope(time, out, reset, span):
    """(slope, method): over the window where the dark run crosses it, else a fit over the span of the 100 pA window."""
    release, level = release_and_level(time, out, reset)
    try:
        return window_slope(time, out, level + WINDOW[0], level + WINDOW[1], release)[0], "window"
    except TraceError:
        return fitted_slope(time, out, *span), "fit"


def recover(slopes, dark, calibration=CALIBRATION, currents=RUNS):
    """{run: recovered current} from {run: slope} and the dark slope."""
    gain = (slopes[calibration] - dark) / currents[calibration]
    if not gain > 0:
        raise TraceError(f"volts per charge is {gain:.4g}, not positive")
    return {name: (slope - dark) / gain for name, slope in slopes.items()}


def errors_pct(recovered, currents=RUNS):
    return {name: 100 * abs(value - currents[name]) / currents[name] for name, value in recovered.items()}


def worst(errors, names):
    """(name, error) of the largest error among names; every name must be there."""
    missing = [name for name in names if name not in errors]
    if missing:
        raise TraceError(f"no error for {', '.join(missing)}")
    name = max(names, key=lambda one: errors[one])
    return name, errors[name]


def measure(folder):
    folder = Path(folder)
    traces = {name: read(folder / f"out_{name}.txt", 2) for name in RUNS}
    slopes, spans = {}, {}
    for name, (time, (out, reset)) in traces.items():
        if name != "dark":
            slopes[name], *spans[name] = lit_slope(time, out, reset)
    time, (out, reset) = traces["dark"]
    dark, method = dark_slope(time, out, reset, spans["100p"])
    recovered = recover(slopes, dark)
    errors = errors_pct(recovered)
    return slopes, dark, method, recovered, errors


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        slopes, dark, method, recovered, errors = measure(folder)
    except TraceError as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    print(f"dark slope taken by {'its own crossing of the window' if method == 'window' else 'a linear fit over the 100 pA span'}")
    print(f"dark_slope_v_per_s = {dark:.6g}")
    print(f"volts_per_nc = {(slopes[CALIBRATION] - dark) / RUNS[CALIBRATION] * 1e-9:.6g}")
    for name in slopes:
        print(f"recovered_{name}_a = {recovered[name]:.6g}")
        print(f"error_{name}_pct = {errors[name]:.4g}")
    print(f"error_pct = {worst(errors, ['300p', '3n', '10n'])[1]:.4g}")
    print(f"error_100p_pct = {errors['100p']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
