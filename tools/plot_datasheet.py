#!/usr/bin/env python3
"""Datasheet plots of benches recovery, gain and wake, each from the folder of its own sign-off run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from indmux.recovery import WINDOW, release_and_level  # noqa: E402
from indmux.traces import TraceError, falling_crossing, read, window_slope  # noqa: E402

CURRENTS = {"100p": "100 pA", "1n": "1 nA", "10n": "10 nA"}
TEMPERATURES = (-40, 0, 27, 85, 125)
GAIN_CORNERS = ("tt", "slow_cold", "fast_hot")
LIMITS = ROOT / "signoff" / "indmux.limits.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SETTLE_BAND = 0.01


class RunError(ValueError):
    """A sign-off run whose files are missing or cannot be read."""


def bench_folder(run, bench, corner):
    return Path(run) / "spec" / bench / corner


# recovery

def recovery_traces(folder):
    """{current: (seconds after the release of reset, OUT, auto-zeroed level, window start and stop)}."""
    traces = {}
    for name in CURRENTS:
        time, (out, reset) = read(Path(folder) / f"out_{name}.txt", 2)
        release, level = release_and_level(time, out, reset)
        _, start, stop = window_slope(time, out, level + WINDOW[0], level + WINDOW[1], release)
        traces[name] = (time - release, out, level, (start - release, stop - release))
    return traces


# gain

# the rows of bench gain in each gain mode, drawn in one colour a corner
GAIN_MODES = (("gain_high", "high-gain mode", "o:"), ("gain", "default mode", "o-"), ("gain_low", "low-gain mode", "o--"))


def read_gain(path, temperatures=TEMPERATURES, name="gain"):
    """(corner, {temperature: gain in dB}) of one row (gain, or gain_low or gain_high for a gain mode) from the
    values.csv of one gain run over temperature."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise RunError(f"{path}: not a values table, header {rows[0] if rows else 'missing'}")

    corners, gains = set(), {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_HEADER):
            raise RunError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, found {len(row)}")
        row_name, where, value, unit, _ = row
        if row_name != name:
            continue
        match = re.fullmatch(r"(\w+)(?: mode=\S+)? temp=(-?\d+(?:\.\d*)?)", where)
        if not match or unit != "dB":
            raise RunError(f"{path}:{number}: unparsed row {','.join(row)}")
        try:
            gain = float(value)
        except ValueError:
            raise RunError(f"{path}:{number}: gain {value!r} is not a number") from None
        if not math.isfinite(gain):
            raise RunError(f"{path}:{number}: gain {value!r} is not finite")
        temperature = float(match[2])
        if temperature in gains:
            raise RunError(f"{path}:{number}: a second gain at {temperature:g} C")
        corners.add(match[1])
        gains[temperature] = gain

    if len(corners) != 1:
        raise RunError(f"{path}: expected gains at one corner, found {sorted(corners) or 'none'}")
    missing = [temperature for temperature in temperatures if float(temperature) not in gains]
    if missing:
        raise RunError(f"{path}: no gain at {', '.join(f'{value:g}' for value in missing)} C")
    extra = sorted(set(gains) - {float(temperature) for temperature in temperatures})
    if extra:
        raise RunError(f"{path}: gain at {', '.join(f'{value:g}' for value in extra)} C, which was not asked for")
    return corners.pop(), {temperature: gains[float(temperature)] for temperature in temperatures}


def gain_band(limits=LIMITS):
    """(min, max) in dB of the specification's gain row."""
    with open(limits, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == "gain"]
    if len(rows) != 1:
        raise RunError(f"{limits}: expected one gain row, found {len(rows)}")
    try:
        low, high = float(rows[0]["min"]), float(rows[0]["max"])
    except (KeyError, TypeError, ValueError):
        raise RunError(f"{limits}: the gain row needs a numeric min and max") from None
    if not low < high:
        raise RunError(f"{limits}: gain min {low:g} dB is not below its max {high:g} dB")
    return low, high


def corner_label(corner, limits=LIMITS):
    """Process and supply of a corner, as "ss, 3.0 V"."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            return f"{entry['process']}, {float(entry['vdd']):.1f} V"
    raise RunError(f"{limits}: no corner {corner}")


# wake

def printed(path, name):
    """The number that a run's log prints as "name = number"; every such line must agree."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such log")
    values = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != name or words[1] != "=":
            continue
        try:
            values.append(float(words[2]))
        except (IndexError, ValueError):
            raise RunError(f"{path}: unparsed line {line.strip()!r}") from None
    if not values:
        raise RunError(f"{path}: prints no {name}")
    if not all(math.isfinite(value) for value in values) or len(set(values)) > 1:
        raise RunError(f"{path}: {name} printed as {', '.join(f'{value:g}' for value in values)}")
    return values[0]


def wake_traces(folder):
    """(seconds after the release of pd, OUT, node 0) from the wrdata file of bench wake."""
    time, (out, node, pd) = read(Path(folder) / "out_wake.txt", 3)
    release = falling_crossing(time, pd, 0.5 * (max(pd) + min(pd)))
    return time - release, out, node


# plots

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(6, 4))


def finish(plot, axis, title, out, legend=None):
    axis.set_title(title, fontsize=8)
    axis.grid(True, which="major", linewidth=0.4, alpha=0.5)
    axis.legend(**({"fontsize": 8} | (legend or {})))
    plot.tight_layout()
    plot.savefig(out, dpi=100)


def plot_recovery(run, out):
    folder = bench_folder(run, "recovery", "tt")
    traces = recovery_traces(folder)
    plot, axis = figure()

    level = traces["1n"][2]
    axis.axhspan(level + WINDOW[0], level + WINDOW[1], color="0.9", label="recovery window")
    for name, (after, volts, _, window) in traces.items():
        keep = after > 0
        line, = axis.semilogx(after[keep] * 1e6, volts[keep], label=CURRENTS[name])
        axis.plot(np.array(window) * 1e6, [level + WINDOW[0], level + WINDOW[1]], "o", color=line.get_color(), markersize=4)

    axis.set_xlim(0.1, None)
    axis.set_xlabel("time after the release of reset (us)")
    axis.set_ylabel("OUT (V)")
    finish(plot, axis, f"make plots: signoff sim signoff/indmux.toml recovery --corner tt --out {run}\n"
           f"channel 0, the window is {WINDOW[0]} to {WINDOW[1]} V above OUT at the release", out)


def plot_gain(runs, out, limits=LIMITS):
    low, high = gain_band(limits)
    plot, axis = figure()
    plot.set_size_inches(9, 4)
    axis.axhspan(low, high, color="0.92", label=f"specification, {low:g} to {high:g} dB")
    axis.set_ylim(low - 2, high + 2)
    for index, run in enumerate(runs):
        for name, mode, style in GAIN_MODES:
            corner, gains = read_gain(Path(run) / "spec" / "values.csv", name=name)
            axis.plot(list(gains), list(gains.values()), style, color=f"C{index}",
                      label=f"{corner_label(corner, limits)} ({corner}), {mode}")

    axis.set_xticks(TEMPERATURES)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("gain from node to OUT (dB)")
    temperatures = ",".join(str(value) for value in TEMPERATURES)
    finish(plot, axis, f"make plots: signoff sim signoff/indmux.toml gain --corner C --at temp={temperatures}\n"
           f"--out build/plots/gain_C for C in {', '.join(GAIN_CORNERS)}\n"
           "small-signal gain at 10 Hz at the auto-zeroed point", out,
           {"loc": "upper left", "bbox_to_anchor": (1.01, 1.0), "fontsize": 7})


def plot_wake(run, out):
    folder = bench_folder(run, "wake", "tt")
    log = folder / "run.log"
    settle = printed(log, "settle_us")
    integrate = printed(log, "wake_us")
    final = printed(log, "final_v")
    after, volts, node = wake_traces(folder)
    plot, axis = figure()

    keep = after > -5e-6
    axis.axhspan(final * (1 - SETTLE_BAND), final * (1 + SETTLE_BAND), color="0.9", label="final OUT within 1%")
    axis.plot(after[keep] * 1e6, volts[keep], label="out")
    axis.plot(after[keep] * 1e6, node[keep], label="node 0")
    axis.axvline(settle, color="0.3", linestyle="--", linewidth=0.8)
    axis.annotate(f"settled, {settle:.1f} us", (settle, final), xytext=(6, -18), textcoords="offset points", fontsize=8)
    axis.axvline(integrate, color="0.3", linestyle=":", linewidth=0.8)
    axis.annotate(f"busy falls, {integrate:.1f} us", (integrate, 0.3 * final), xytext=(-6, 0), textcoords="offset points",
                  fontsize=8, ha="right")

    axis.set_xlabel("time after the release of pd (us)")
    axis.set_ylabel("V")
    finish(plot, axis, f"make plots: signoff sim signoff/indmux.toml wake --corner tt --out {run}\n"
           "10 nA on channel 0, OUT into 10 pF, reset held until busy falls", out)


def main():
    parser = argparse.ArgumentParser()
    plots = parser.add_subparsers(dest="plot", required=True)
    recovery = plots.add_parser("recovery")
    recovery.add_argument("--run", default="build/plots/recovery_tt")
    recovery.add_argument("--out", default="doc/plots/recovery_tt.png")
    gain = plots.add_parser("gain")
    gain.add_argument("--runs", nargs="+", default=[f"build/plots/gain_{corner}" for corner in GAIN_CORNERS])
    gain.add_argument("--out", default="doc/plots/gain_temperature.png")
    wake = plots.add_parser("wake")
    wake.add_argument("--run", default="build/plots/wake_tt")
    wake.add_argument("--out", default="doc/plots/wake_tt.png")
    args = parser.parse_args()

    try:
        if args.plot == "recovery":
            plot_recovery(args.run, args.out)
        elif args.plot == "gain":
            plot_gain(args.runs, args.out)
        else:
            plot_wake(args.run, args.out)
    except (RunError, TraceError) as error:
        sys.exit(f"plot_datasheet {args.plot}: {error}")


if __name__ == "__main__":
    main()
