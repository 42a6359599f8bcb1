"""Volts per charge in each gain mode, and the ratio of adjacent modes against the ratio of their segments."""

import os
import sys
from pathlib import Path

import numpy as np

from .recovery import errors_pct, lit_slope, recover
from .traces import TraceError, read

MODES = ("low", "mid", "high")
# R_L is one segment, two and four of like segments
NOMINAL = 2.0
PHOTOCURRENT = 1e-9
# the current at the far end of each outer mode, as bench recovery_modes drives it
EDGE = {0: 40e-9, 2: 25e-12}


def net_slope(lit, dark):
    """Slope of the lit run over its window less the dark run's rise between the same two times, as a host
    subtracts a dark frame read at the same instants. The release transient, which both runs share, drops out."""
    slope, start, stop = lit_slope(lit[0], *lit[1])
    time, (out, _) = dark
    if not time[0] <= start < stop <= time[-1]:
        raise TraceError(f"the dark run ({time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us) does not span the window "
                         f"({start * 1e6:.4g} to {stop * 1e6:.4g} us)")
    dark_rise = float(np.interp(stop, time, out) - np.interp(start, time, out))
    return slope - dark_rise / (stop - start)


def volts_per_nc(lit, dark, current=PHOTOCURRENT):
    """Volts per nC from a lit and a dark run."""
    value = net_slope(lit, dark) / current * 1e-9
    if not value > 0:
        raise TraceError(f"volts per charge is {value:.4g}, not positive")
    return value


def ratios(values, nominal=NOMINAL):
    """{name: (ratio, error %)} of each mode against the one below it."""
    found = {}
    for lower, upper in zip(MODES, MODES[1:]):
        ratio = values[upper] / values[lower]
        found[f"{upper}_{lower}"] = (ratio, 100 * (ratio / nominal - 1))
    return found


def measure(folder):
    folder = Path(folder)
    values = {}
    for index, mode in enumerate(MODES):
        lit = read(folder / f"out_1n_m{index}.txt", 2)
        dark = read(folder / f"out_dark_m{index}.txt", 2)
        values[mode] = volts_per_nc(lit, dark)
    return values


def edge_error(folder, mode):
    """(recovered current, error %) of the edge current of a mode, from its dark, 1 nA and edge runs."""
    if mode not in EDGE:
        raise TraceError(f"mode {mode} has no edge current (only {', '.join(map(str, EDGE))})")
    folder = Path(folder)
    traces = {name: read(folder / f"out_{name}.txt", 2) for name in ("dark", "1n", "edge")}
    slopes = {name: net_slope(traces[name], traces["dark"]) for name in ("1n", "edge")}
    currents = {"1n": PHOTOCURRENT, "edge": EDGE[mode]}
    recovered = recover(slopes, 0.0, "1n", currents)
    return recovered["edge"], errors_pct(recovered, currents)["edge"]


def edge_main():
    text = os.environ.get("SIGNOFF_MODE", "")
    try:
        mode = int(float(text))
    except ValueError:
        print(f"modes: SIGNOFF_MODE {text!r} names no gain mode", file=sys.stderr)
        return 1
    try:
        recovered, error = edge_error(os.environ.get("SIGNOFF_DIR", "."), mode)
    except TraceError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1
    print(f"edge_applied_a = {EDGE[mode]:.6g}")
    print(f"edge_recovered_a = {recovered:.6g}")
    print(f"error_pct = {error:.4g}")
    return 0


def main():
    if sys.argv[1:] == ["edge"]:
        return edge_main()
    try:
        values = measure(os.environ.get("SIGNOFF_DIR", "."))
    except TraceError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1
    for mode in MODES:
        print(f"volts_per_nc_{mode} = {values[mode]:.6g}")
    found = ratios(values)
    for name, (ratio, error) in found.items():
        print(f"ratio_{name} = {ratio:.6g}")
        print(f"ratio_{name}_error_pct = {error:.4g}")
    print(f"ratio_error_pct = {max(abs(error) for _, error in found.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
