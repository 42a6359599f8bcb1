#!/usr/bin/env python3
"""Shortest block benches at process, supply and temperature crossings that no locked corner holds."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from indmux import kit  # noqa: E402

# level shifter: weakest pull-down against the strongest cross-coupled load
CROSSINGS = [
    ("ls", "ss", -40, 3.6, 1.08),
    ("ls", "sf", -40, 3.6, 1.08),
    ("ls", "fs", -40, 3.6, 1.08),
    ("ls", "ss", 125, 3.0, 1.08),
    ("ls", "sf", 125, 3.6, 1.08),
]


def deck(bench, process, temp, vdd, vdd_d):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if not line.startswith(".include"))
    cell = (ROOT / "cells" / f"indmux_{bench}.spice").read_text()
    return "\n".join([
        f"* {bench} at {process} {temp} C {vdd} V {vdd_d} V",
        f".lib {kit.MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {kit.MODELS}/cornerMOShv.lib mos_{process}",
        ".option method=gear reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vdd_d={vdd_d}",
        f".include {kit.KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        cell,
        body,
    ])


def run(crossing):
    bench, process, temp, vdd, vdd_d = crossing
    name = f"{bench}_{process}_{temp}C_{vdd}V_{vdd_d}V"
    text = kit.run(deck(*crossing), ROOT / "build" / "crossings" / name)
    values = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", text))
    return name, values


def main():
    failed = 0
    with ThreadPoolExecutor(2) as pool:
        for name, values in pool.map(run, CROSSINGS):
            flips = values.get("flips")
            delays = [values.get(key) for key in ("delay_rise_ns", "delay_fall_ns")]
            good = flips is not None and float(flips) == 1 and None not in delays
            failed += not good
            print(f"{name}: flips = {flips}, delay_rise_ns = {delays[0]}, delay_fall_ns = {delays[1]}"
                  + ("" if good else "  MISSED"))
    print(f"{len(CROSSINGS) - failed} passed, {failed} failed")
    return int(bool(failed))


if __name__ == "__main__":
    sys.exit(main())
