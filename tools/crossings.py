#!/usr/bin/env python3
"""Shortest block benches at process, supply and temperature crossings that no locked corner holds."""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from indmux import kit  # noqa: E402

CELLS = ROOT / "cells"
SCHEMATIC_CORE = CELLS / "indmux_core.spice"
EXTRACTED_CORE = ROOT / "build" / "extracted" / "indmux_core.spice"
STDCELLS = kit.KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
REPORT = ROOT / "doc" / "crossings.rst"
JOBS = 3


@dataclass(frozen=True)
class Crossing:
    process: str
    temp: int
    vdd: float
    vdd_d: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def name(self):
        passives = "" if self.res == self.cap == "typ" else f"_{self.res}"
        return f"{self.process}{passives}_{self.temp}C_{self.vdd}V_{self.vdd_d}V"


# every block
CROSSINGS = [
    Crossing("ss", -40, 3.6, 1.08, "wcs", "wcs"),
    Crossing("ff", 125, 3.0, 1.32, "bcs", "bcs"),
    *(Crossing("ss", temp, 3.3, 1.2, "bcs", "bcs") for temp in (27, -40, 125)),
    *(Crossing("ff", temp, 3.3, 1.2, "wcs", "wcs") for temp in (27, -40, 125)),
]

# level shifter alone: skewed devices with the weakest pull-down against the strongest load,
# and its slowest edges
SHIFTER_CROSSINGS = [
    Crossing("sf", -40, 3.6, 1.08),
    Crossing("fs", -40, 3.6, 1.08),
    Crossing("sf", 125, 3.6, 1.08),
    Crossing("fs", 125, 3.6, 1.08),
    Crossing("ss", 125, 3.0, 1.08),
]

BLOCKS = {
    "gain": "channel and core",
    "gain_low": "core, low-gain mode",
    "gain_high": "core, high-gain mode",
    "loop": "channel and core",
    "startup": "bias",
    "follower": "follower",
    "ls": "level shifter",
}

# runs of a bench with parameters of its own: (deck, {parameter: value})
VARIANTS = {
    "gain_low": ("gain", {"mode": 0}),
    "gain_high": ("gain", {"mode": 2}),
}

# swing that the function row needs above the auto-zeroed OUT
SWING_V = 0.7


@dataclass(frozen=True)
class Row:
    bench: str
    figure: str
    unit: str
    low: float = None
    high: float = None


ROWS = [
    Row("gain", "gain_db", "dB", 24, 40),
    Row("gain_low", "gain_db", "dB", 24, 40),
    Row("gain_high", "gain_db", "dB", 24, 40),
    Row("loop", "phase_margin_deg", "deg", low=60),
    Row("startup", "time_us", "us", high=10),
    Row("startup", "residual_na", "nA", high=10),
    Row("ls", "flips", "", 1, 1),
]

# printed beside the judged figures
EXTRA = {
    "gain": ["v(out)", "zeroed"],
    "gain_low": ["v(out)", "zeroed"],
    "gain_high": ["v(out)", "zeroed"],
    "loop": ["crossover_hz"],
    "startup": ["active_ua"],
    "follower": ["gain_db", "bandwidth_hz", "linear_top_v"],
    "ls": ["delay_rise_ns", "delay_fall_ns"],
}


def runs():
    planned = [(crossing, bench) for crossing in CROSSINGS for bench in BLOCKS]
    return planned + [(crossing, "ls") for crossing in SHIFTER_CROSSINGS]


def expand(path, seen, includes_only=False):
    """Deck lines with every .include pulled in once."""
    lines = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include"):
            lines += pull((path.parent / line.split()[1]).resolve(), seen)
        elif not includes_only:
            lines.append(line)
    return lines


def pull(path, seen):
    """One included file, where the extracted core takes the place of its schematic."""
    if path in seen:
        return []
    seen.add(path)
    if path != SCHEMATIC_CORE:
        return expand(path, seen)
    # the schematic's own includes still define indmux_tswitch, which the loop bench copies
    return expand(path, seen, includes_only=True) + EXTRACTED_CORE.read_text().splitlines()


def missing_cells(lines, seen):
    """Cells under cells/ that a deck instantiates without including them, as signoff adds them."""
    added = []
    while True:
        known = lines + added
        defined = {line.split()[1].lower() for line in known if line.lower().startswith(".subckt")}
        used = {line.split()[-1].lower() for line in known if line[:1] in "xX" and len(line.split()) > 2}
        missing = sorted(name for name in used - defined if (CELLS / f"{name}.spice").is_file())
        if not missing:
            return added
        for name in missing:
            added += pull((CELLS / f"{name}.spice").resolve(), seen)


def with_parameters(lines, values):
    """Deck lines with each named .param line set to its value; every name must be there."""
    out, found = [], set()
    for line in lines:
        words = re.match(r"(?i)\.param\s+(\w+)\s*=", line)
        if words and words[1] in values:
            out.append(f".param {words[1]} = {values[words[1]]}")
            found.add(words[1])
        else:
            out.append(line)
    missing = sorted(set(values) - found)
    if missing:
        raise ValueError(f"the deck sets no .param {', '.join(missing)}")
    return out


def deck(bench, crossing):
    seen = set()
    name, values = VARIANTS.get(bench, (bench, {}))
    title, *body = expand(ROOT / "benches" / f"{name}.sp", seen)
    body = with_parameters(body, values)
    return "\n".join([
        f"* {bench} at {crossing.name}: {title}",
        f".lib {kit.MODELS}/cornerMOSlv.lib mos_{crossing.process}",
        f".lib {kit.MODELS}/cornerMOShv.lib mos_{crossing.process}",
        f".lib {kit.MODELS}/cornerRES.lib res_{crossing.res}",
        f".lib {kit.MODELS}/cornerCAP.lib cap_{crossing.cap}",
        ".option method=gear reltol=1e-4",
        f".temp {crossing.temp}",
        f".param vdd={crossing.vdd}",
        f".param vdd_d={crossing.vdd_d}",
        f".include {STDCELLS}",
        *missing_cells(body, seen),
        *body,
    ]) + "\n"


def parse(text):
    """Figures printed as 'name = number'; a value that is not a finite number is left out."""
    values = {}
    for name, value in re.findall(r"(?m)^([\w().]+)\s+=\s+(\S+)\s*$", text):
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isfinite(number):
            values[name] = number
    return values


def simulate(item):
    crossing, bench = item
    folder = ROOT / "build" / "crossings" / f"{bench}_{crossing.name}"
    try:
        text = kit.run(deck(bench, crossing), folder)
    except (RuntimeError, OSError) as error:
        return crossing, bench, {}, str(error).splitlines()[0]
    return crossing, bench, parse(text), None


def judge(value, low=None, high=None):
    """'pass' or 'miss'; a missing figure is a miss."""
    if value is None:
        return "miss"
    if low is not None and value < low:
        return "miss"
    if high is not None and value > high:
        return "miss"
    return "pass"


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"exactly {low:g}" if low == high else f"{low:g} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def results(outcomes):
    """One line a judged figure: (crossing, block, figure, value, limit, verdict)."""
    found = {(crossing, bench): (values, error) for crossing, bench, values, error in outcomes}
    lines = []
    for crossing, bench in runs():
        values, error = found.get((crossing, bench), ({}, "not run"))
        for row in ROWS:
            if row.bench == bench:
                value = values.get(row.figure)
                lines.append((crossing, BLOCKS[bench], f"{bench}.{row.figure}", value,
                              limit_text(row.low, row.high, row.unit), judge(value, row.low, row.high)))
        if bench == "follower":
            lines.append(headroom(crossing, values, found.get((crossing, "gain"), ({}, None))[0]))
        if error:
            lines.append((crossing, BLOCKS[bench], f"{bench} run", None, "runs", "miss"))
    return lines


def headroom(crossing, follower, gain):
    """Linear top of the follower above the auto-zeroed OUT that the gain bench prints."""
    top, zeroed = follower.get("linear_top_v"), gain.get("v(out)")
    value = None if top is None or zeroed is None else top - zeroed
    return (crossing, BLOCKS["follower"], "follower.headroom_v", value,
            limit_text(SWING_V, None, "V"), judge(value, SWING_V))


def figure_text(value):
    return "none" if value is None else f"{value:.4g}"


def table(header, rows, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header, *rows]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


def report(lines, outcomes, wall_s):
    misses = sum(line[-1] == "miss" for line in lines)
    crossings = list(dict.fromkeys(crossing for crossing, _ in runs()))
    text = [
        "Process, supply and temperature crossings",
        "=========================================",
        "",
        "This page is generated by ``make crossings`` (tools/crossings.py) and is not edited by hand.",
        "It holds the shortest bench of each block at the crossings of process, supply, temperature and",
        "passives that the specification's ranges allow and no locked corner holds. The core is",
        "simulated from its extracted netlist (build/extracted/indmux_core.spice), and the bias,",
        "follower and level shifter from their schematics under cells/. CI does not run it.",
        "",
        f"The run of {time.strftime('%Y-%m-%d %H:%M %Z')} took {wall_s:.0f} s of wall time for {len(outcomes)}",
        f"simulations and gave {len(lines) - misses} passes and {misses} misses.",
        "",
        "Crossings run",
        "-------------",
        "",
        *table(["crossing", "MOS", "temperature (C)", "avdd (V)", "dvdd (V)", "res and cap", "benches"],
               [[crossing.name, crossing.process, crossing.temp, crossing.vdd, crossing.vdd_d,
                 crossing.res if crossing.res == crossing.cap else f"{crossing.res} and {crossing.cap}",
                 ", ".join(bench for cross, bench in runs() if cross == crossing)] for crossing in crossings],
               [24, 8, 12, 8, 8, 10, 30]),
        "",
        "Results",
        "-------",
        "",
        "A figure that a run did not print is shown as none and counts as a miss. The follower's",
        "headroom is its linear top (linear_top_v, the highest OUT at which its small-signal gain is",
        "within 10% of its value at mid-range) less the auto-zeroed OUT that the gain bench prints at",
        f"the same crossing (v(out)). The function row needs {SWING_V} V of it.",
        "",
        *table(["crossing", "block", "figure", "value", "limit", "result"],
               [[crossing.name, block, figure, figure_text(value), limit, verdict]
                for crossing, block, figure, value, limit, verdict in lines],
               [24, 14, 30, 10, 14, 8]),
        "",
        "Other figures",
        "-------------",
        "",
        *table(["crossing", "bench", "figures"],
               [[crossing.name, bench, ", ".join(f"{name} = {figure_text(values.get(name))}" for name in EXTRA[bench])
                 + (f" (run failed: {error})" if error else "")]
                for crossing, bench, values, error in outcomes],
               [24, 10, 66]),
        "",
    ]
    REPORT.write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help="simulations at once, one thread each")
    options = parser.parse_args(argv)
    if not EXTRACTED_CORE.is_file():
        print(f"{EXTRACTED_CORE} is missing: extract the core first", file=sys.stderr)
        return 1

    start = time.monotonic()
    with ThreadPoolExecutor(min(options.jobs, JOBS)) as pool:
        outcomes = list(pool.map(simulate, runs()))
    wall_s = time.monotonic() - start

    lines = results(outcomes)
    for crossing, block, figure, value, limit, verdict in lines:
        print(f"{crossing.name:28} {block:16} {figure:40} {figure_text(value):>10}  {limit:16} {verdict}")
    for crossing, bench, _, error in outcomes:
        if error:
            print(f"{crossing.name} {bench}: {error}", file=sys.stderr)
    report(lines, outcomes, wall_s)
    misses = sum(line[-1] == "miss" for line in lines)
    print(f"{len(lines) - misses} passed, {misses} missed, {wall_s:.0f} s; table in {REPORT.relative_to(ROOT)}")
    return int(bool(misses))


if __name__ == "__main__":
    sys.exit(main())
