#!/usr/bin/env python3
"""Long records on the channel model: recovery from 10 pA to 100 nA, and a long four-channel scan."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from indmux.model import OSDI_MODEL, ROOT, ModelError, card, run  # noqa: E402
from indmux.recovery import WINDOW, dark_slope, lit_slope  # noqa: E402
from indmux.traces import TraceError, read, window_slope  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot", "fast_warm")
TEMPS = {"tt": 27, "slow_cold": -40, "fast_hot": 125, "fast_warm": 85}
CURRENTS = {"10p": 10e-12, "30p": 30e-12, "100p": 100e-12, "300p": 300e-12, "1n": 1e-9,
            "3n": 3e-9, "10n": 10e-9, "30n": 30e-9, "100n": 100e-9}
CALIBRATION = "1n"
LIMIT_PCT = 10.0
RELEASE = 20e-6

# four-channel scan: each round selects the channels in turn, and the currents rotate by one
# channel from round to round
SCAN_ROUNDS = 32
SCAN_LEVELS = (10e-9, 5e-9, 2.5e-9, 7.5e-9)
SCAN_RESET = 16e-6
SCAN_SLOT = 200e-6
SCAN_OFFSET = 1e-6


def parameters(folder, corner):
    path = Path(folder) / corner / "spec/model" / corner / "model.json"
    if not path.is_file():
        raise ModelError(f"{path}: no fitted parameters; run the model bench at {corner} first")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not readable ({error})") from None
    needed = ("v_az", "out_az", "gain", "gain_drain", "c_node", "c_gd", "out_max", "sharpness", "g_reset", "v_on")
    missing = [name for name in needed if name not in found]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return found


def span(current):
    """Run length: about 0.55 pC over the current, as in the recovery bench, and at least 100 us."""
    return RELEASE + max(0.55e-12 / current, 100e-6)


def recovery_deck(model, temp):
    """A lit run at each current, and a dark run of the same length and step beside it."""
    vdd = 2 * model["v_on"]
    runs = []
    for name, value in CURRENTS.items():
        runs += [(f"dark_{name}", 0.0, span(value)), (name, value, span(value))]
    control = []
    for name, value, length in runs:
        step = length / 4000
        control += [f"alter iphoto dc = {value:.6g}", f"tran {step:.6g} {length:.6g} 0 {step:.6g}",
                    f"wrdata out_{name}.txt v(out) v(rst)", "destroy all"]
    return f"""model record: recovery from 10 pA to 100 nA
.include {ROOT}/benches/photodiode.spice
.options abstol=1e-15
.temp {temp}
{card(model)}
vrow row 0 {vdd:.6g}
vrst rst 0 pwl(0 {vdd:.6g} {RELEASE:.6g} {vdd:.6g} {RELEASE + 2e-9:.9g} 0)
iphoto node 0 dc 0
xpd node 0 photodiode
nchannel node rst row out 0 channel
cload out 0 10p
.control
pre_osdi {OSDI_MODEL}
{chr(10).join(control)}
.endc
.end
"""


def recovery(folder):
    """{current: error_pct} and the dark method, from the runs in folder."""
    lit, spans = {}, {}
    for name in CURRENTS:
        time, (out, reset) = read(folder / f"out_{name}.txt", 2)
        lit[name], *spans[name] = lit_slope(time, out, reset)
    errors, methods, darks = {}, {}, {}
    for name in CURRENTS:
        time, (out, reset) = read(folder / f"out_dark_{name}.txt", 2)
        darks[name] = dark_slope(time, out, reset, spans[name])
    gain = (lit[CALIBRATION] - darks[CALIBRATION][0]) / CURRENTS[CALIBRATION]
    if not gain > 0:
        raise TraceError(f"volts per charge is {gain:.4g}, not positive")
    for name, value in CURRENTS.items():
        dark, methods[name] = darks[name]
        errors[name] = 100 * abs((lit[name] - dark) / gain - value) / value
    return errors, methods


def scan_sources(vdd):
    """PWL text for each channel's rst, row and photocurrent, and the window starts."""
    times = {f"{kind}{channel}": [(0.0, 0.0)] for kind in ("rst", "row", "i") for channel in range(4)}
    starts, expected = [], []
    slot = SCAN_RESET + SCAN_SLOT
    edge = 2e-9
    for round_ in range(SCAN_ROUNDS):
        begin = SCAN_OFFSET + round_ * 4 * slot
        currents = [SCAN_LEVELS[(channel + round_) % 4] for channel in range(4)]
        for channel in range(4):
            # new currents while channel 0 is reset, so each window sees a constant current
            times[f"i{channel}"] += [(begin + edge, times[f"i{channel}"][-1][1]), (begin + 2 * edge, currents[channel])]
        for channel in range(4):
            on = begin + channel * slot
            release = on + SCAN_RESET
            off = on + slot
            times[f"row{channel}"] += [(on, 0.0), (on + edge, vdd), (off, vdd), (off + edge, 0.0)]
            times[f"rst{channel}"] += [(on, 0.0), (on + edge, vdd), (release, vdd), (release + edge, 0.0)]
            starts.append(release)
            expected.append(currents[channel])
    text = {}
    for name, points in times.items():
        text[name] = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    return text, starts, expected, SCAN_OFFSET + SCAN_ROUNDS * 4 * slot


def scan_deck(model, temp):
    vdd = 2 * model["v_on"]
    sources, _, _, length = scan_sources(vdd)
    lines = []
    for channel in range(4):
        lines += [
            f"vrst{channel} rst{channel} 0 pwl({sources[f'rst{channel}']})",
            f"vrow{channel} row{channel} 0 pwl({sources[f'row{channel}']})",
            f"iphoto{channel} node{channel} 0 pwl({sources[f'i{channel}']})",
            f"xpd{channel} node{channel} 0 photodiode",
            f"nchannel{channel} node{channel} rst{channel} row{channel} out 0 channel",
        ]
    return f"""model record: four channels read in turn over {SCAN_ROUNDS} rounds
.include {ROOT}/benches/photodiode.spice
.options abstol=1e-15
.temp {temp}
{card(model)}
{chr(10).join(lines)}
cload out 0 10p
.control
pre_osdi {OSDI_MODEL}
tran 0.2u {length:.6g} 0 0.2u
wrdata out_scan.txt v(out)
.endc
.end
"""


def scan(folder, vdd):
    """Worst error of the slope ratios to channel 0 of the same round against the current ratios."""
    _, starts, expected, _ = scan_sources(vdd)
    time, (out,) = read(folder / "out_scan.txt", 1)
    slopes = []
    for start in starts:
        level = float(np.interp(start - 0.5e-6, time, out))
        slope, _, stop = window_slope(time, out, level + WINDOW[0], level + WINDOW[1], start)
        if stop > start + SCAN_SLOT:
            raise TraceError(f"the window from {start * 1e6:.1f} us ends after its slot")
        slopes.append(slope)
    errors = []
    for round_ in range(SCAN_ROUNDS):
        first = 4 * round_
        for channel in range(1, 4):
            index = first + channel
            ratio = (slopes[index] / slopes[first]) / (expected[index] / expected[first])
            errors.append(100 * abs(ratio - 1))
    return errors


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    def line(cells):
        return " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    lines = [rule, line(header), rule] + [line(row) for row in rows]
    return "\n".join(lines + [rule])


def page(recovered, scanned, fitted):
    corners = list(recovered)
    rows = []
    for name in CURRENTS:
        cells = [name.replace("p", " pA").replace("n", " nA")]
        for corner in corners:
            error = recovered[corner][0][name]
            cells.append(f"{error:.2f}" + (" (miss)" if error > LIMIT_PCT else ""))
        rows.append(cells)
    misses = sum(1 for corner in corners for error in recovered[corner][0].values() if error > LIMIT_PCT)
    methods = sorted({f"{corner} {name}" for corner in corners for name, method in recovered[corner][1].items() if method == "window"})
    scan_rows = [[corner, str(len(errors)), f"{max(errors):.3f}", f"{np.mean(errors):.3f}"] for corner, errors in scanned.items()]
    model_rows = [[corner, f"{fitted[corner]['gain']:.2f}", f"{fitted[corner]['c_node'] * 1e12:.3f}",
                   f"{fitted[corner]['c_gd'] * 1e15:.2f}", f"{fitted[corner]['out_max']:.3f}"] for corner in corners]
    return f""".. generated by make model-records (tools/model_records.py); do not edit

Model records
=============

These records run the channel's Verilog-A model, not the transistors, so they can be far
longer than a sign-off bench. The parameters at each corner are the ones that bench model
fitted to the extracted core in the runs build/model_records/CORNER of ``make model-records``.
out_max is the asymptote of the model's bend. At the fast corners, where OUT bends early and
gently, it lies above avdd. The records read OUT only up to 0.75 V above its auto-zeroed level.

.. table:: Fitted parameters used

{indent(rst_table(['corner', 'gain', 'c_node (pF)', 'c_gd (fF)', 'out_max (V)'], model_rows))}

Recovery
--------

Each current is recovered from the OUT slope over the window from 0.05 V to 0.75 V above the
auto-zeroed level, less the dark slope, over the 1 nA slope less the dark slope at the same
corner. Each lit run has a dark run of the same length beside it. The dark slope is taken over
the same window where the dark run crosses it, and otherwise from a linear fit over the span of
the lit run's window. The photodiode carries its dark current of 20 fA x 2^((T - 27 C) / 8 C).
An error above {LIMIT_PCT:.0f} % is marked as a miss ({misses} of {len(CURRENTS) * len(corners)}).

.. table:: Recovery error (%) on the model

{indent(rst_table(['current'] + corners, rows))}

The dark slope came from its own crossing of the window for: {', '.join(methods) if methods else 'none'}.
All others used the linear fit.

Four-channel scan
-----------------

Four model channels share OUT and its 10 pF load. Over {SCAN_ROUNDS} rounds each channel is
selected in turn, reset for {SCAN_RESET * 1e6:.0f} us and left to integrate for
{SCAN_SLOT * 1e6:.0f} us. The currents {', '.join(f'{level * 1e9:g} nA' for level in SCAN_LEVELS)}
rotate by one channel from round to round, and deselected channels keep integrating until
they clamp. The error is that of each slope ratio to channel 0 of the same round against its
current ratio. The scan takes no dark run, so where the dark current is a few percent of the
smallest current (97 pA against 2.5 nA at 125 C) it appears as an error.

.. table:: Scan error (%) on the model

{indent(rst_table(['corner', 'windows', 'worst', 'mean'], scan_rows))}
"""


def indent(text):
    return "\n".join("   " + line if line else line for line in text.splitlines())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/model_records", help="folder of the model bench runs, one a corner")
    parser.add_argument("--out", default="doc/model_records.rst")
    args = parser.parse_args()
    if not OSDI_MODEL.is_file():
        print(f"model_records: {OSDI_MODEL} is missing: build it with make model", file=sys.stderr)
        return 1
    recovered, scanned, fitted = {}, {}, {}
    try:
        for corner in CORNERS:
            model = parameters(args.runs, corner)
            fitted[corner] = model
            folder = Path(args.runs) / "records" / corner
            folder.mkdir(parents=True, exist_ok=True)
            run(folder, "recovery", recovery_deck(model, TEMPS[corner]))
            recovered[corner] = recovery(folder)
            run(folder, "scan", scan_deck(model, TEMPS[corner]))
            scanned[corner] = scan(folder, 2 * model["v_on"])
    except (ModelError, TraceError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(page(recovered, scanned, fitted))
    for corner in CORNERS:
        worst = max(recovered[corner][0].items(), key=lambda item: item[1])
        print(f"{corner}: recovery worst {worst[1]:.3g} % at {worst[0]}, scan worst {max(scanned[corner]):.3g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
