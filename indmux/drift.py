"""Volts per charge of channel 0 at four temperatures of one corner's process and supply, from one run."""

import os
import re
import sys
from pathlib import Path

from .recovery import dark_slope, lit_slope
from .traces import TraceError, read

TEMPERATURES = (-40, 27, 85, 125)
REFERENCE = 27
PHOTOCURRENT = 1e-9


def label(temperature):
    return f"minus_{-temperature}" if temperature < 0 else f"{temperature}"


def analysis_temperatures(log):
    """Every temperature that ngspice reports in its 'Doing analysis at TEMP' lines, in order."""
    log = Path(log)
    if not log.is_file():
        raise TraceError(f"{log}: no such log")
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log.read_text(errors="replace"))
    try:
        return [float(value) for value in found]
    except ValueError:
        raise TraceError(f"{log}: unreadable analysis temperature in {found}") from None


def check_temperatures(found, temperatures=TEMPERATURES):
    """Each temperature must lead exactly its dark run and its 1 nA run, in the deck's order."""
    expected = [float(value) for value in temperatures for _ in range(2)]
    if [round(value, 6) for value in found] != expected:
        shown = ", ".join(f"{value:g}" for value in found) or "none"
        raise TraceError(f"analyses ran at {shown} C, not two each at {', '.join(map(str, temperatures))} C")


def volts_per_charge(lit, dark, current=PHOTOCURRENT):
    """(V/C, dark slope, how the dark slope was taken) from the 1 nA and dark traces of one temperature."""
    slope, start, stop = lit_slope(lit[0], *lit[1])
    dark_value, method = dark_slope(dark[0], *dark[1], (start, stop))
    gain = (slope - dark_value) / current
    if not gain > 0:
        raise TraceError(f"volts per charge is {gain:.4g} V/C, not positive")
    return gain, dark_value, method


def drift_pct(gains, reference=REFERENCE):
    """(temperature, |gain / gain at the reference - 1| in %) of the worst temperature."""
    if reference not in gains:
        raise TraceError(f"no volts per charge at the reference, {reference} C")
    others = [temperature for temperature in gains if temperature != reference]
    if not others:
        raise TraceError("no temperature beside the reference")
    shifts = {temperature: 100 * abs(gains[temperature] / gains[reference] - 1) for temperature in others}
    worst = max(others, key=lambda temperature: shifts[temperature])
    return worst, shifts[worst]


def measure(folder, temperatures=TEMPERATURES):
    folder = Path(folder)
    check_temperatures(analysis_temperatures(folder / "run.log"), temperatures)
    found = {}
    for temperature in temperatures:
        lit = read(folder / f"out_1n_{temperature}c.txt", 2)
        dark = read(folder / f"out_dark_{temperature}c.txt", 2)
        found[temperature] = volts_per_charge(lit, dark)
    return found


def main():
    try:
        found = measure(os.environ.get("SIGNOFF_DIR", "."))
        worst, shift = drift_pct({temperature: values[0] for temperature, values in found.items()})
    except TraceError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    for temperature, (gain, dark, method) in found.items():
        how = "its own crossing of the window" if method == "window" else "a linear fit over the 1 nA span"
        print(f"dark slope at {temperature} C taken by {how}")
        print(f"dark_slope_{label(temperature)}_v_per_s = {dark:.6g}")
        print(f"vpq_{label(temperature)}_v_per_pc = {gain * 1e-12:.6g}")
    print(f"worst drift at {worst} C")
    print(f"vpq_drift_pct = {shift:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
