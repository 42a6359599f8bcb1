"""Largest device shares of the output noise power, from the totals of ngspice's noise analysis."""

import os
import re
import sys
from pathlib import Path

TOTAL = "onoise_total"
PREFIX = "onoise_total_"
SHOWN = 5


class NoiseError(ValueError):
    """A totals file that is missing, garbled, or holds no device."""


def read_totals(path):
    """(total in V rms, {device: V rms}) from `print all` of ngspice's noise totals plot. A device's
    own line is the largest of its lines, since its parts add to it in power."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such totals file")
    total, devices = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, separator, value = line.partition(" = ")
        if not separator:
            raise NoiseError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        try:
            volts = float(value)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {value!r} is not a number") from None
        name = name.strip()
        if name == TOTAL:
            total = volts
        elif name.startswith(PREFIX):
            path_name = name[len(PREFIX):]
            device = path_name.rsplit(".", 1)[0] if "." in path_name else path_name
            if device.startswith("n."):
                device = device[2:]
            devices[device] = max(devices.get(device, 0.0), volts)
    if total is None or total <= 0:
        raise NoiseError(f"{path}: no positive {TOTAL}")
    if not devices:
        raise NoiseError(f"{path}: no device totals; the noise analysis needs its pts_per_summary argument")
    return total, devices


def shares(total, devices, count=SHOWN):
    """[(device, share of the output noise power in %)], largest first."""
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)[:count]
    return [(device, 100 * (volts / total) ** 2) for device, volts in ranked]


def describe(device, netlist):
    """The model and size of a device of the extracted core, which its renumbered name hides."""
    name = device.rsplit(".", 1)[-1]
    for line in netlist:
        words = line.split()
        if words and words[0].lower() == name:
            model = next((word for word in words if not word[0].isdigit() and "=" not in word and
                          (word.startswith("sg13") or word in ("rhigh", "rppd", "rsil"))), None)
            sizes = " ".join(word for word in words if word.split("=")[0] in ("w", "l", "b"))
            return f"{model} {sizes}" if model else ""
    return ""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        total, devices = read_totals(folder / "noise_totals.txt")
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    cells = folder / "cells.spice"
    netlist = cells.read_text().splitlines() if cells.is_file() else []
    for rank, (device, share) in enumerate(shares(total, devices), 1):
        kind = describe(device, netlist) if ".xcore.x" in device else ""
        print(f"noise share {rank}: {device}{f' ({kind})' if kind else ''}, {share:.1f} % of the output noise power")
        print(f"share_{rank}_pct = {share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
