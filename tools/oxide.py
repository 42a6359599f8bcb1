#!/usr/bin/env python3
"""Oxide and junction stress of every hv device over bench oxide, written as doc/oxide.rst."""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from indmux import oxide  # noqa: E402

LIMITS = ROOT / "signoff" / "indmux.limits.toml"

# name, corner, and the settings of signoff sim --at
# in power-down the clamp is off and an overloaded cathode rests on its junction, whose forward
# voltage is highest cold, so the overload run is placed at slow_cold with avdd at 3.6 V
RUNS = [
    ("fast_hot", "fast_hot", {}),
    ("slow_cold", "slow_cold", {"vdd": 3.6}),
    ("overload", "slow_cold", {"vdd": 3.6, "overload": 1}),
]
NETLISTS = ["benches/indmux_cosim.spice", "cells/indmux_afe.spice", "cells/indmux_core.spice",
            "cells/indmux_channel.spice", "cells/indmux_bias.spice", "cells/indmux_follower.spice",
            "cells/indmux_ls.spice"]


def corner_supply(corner, limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            return float(entry["vdd"])
    raise oxide.OxideError(f"{limits}: no corner {corner}")


def sim_command(name, corner, settings):
    """signoff sim for one run, run from the project's root, so its folder is named relative to it."""
    command = ["signoff", "sim", "signoff/indmux.toml", "oxide", "--schematic", "--corner", corner,
               "--out", f"build/oxide/{name}"]
    for key, value in settings.items():
        command += ["--at", f"{key}={value:g}"]
    return command


def simulate(run):
    name, corner, settings = run
    out = ROOT / "build" / "oxide" / name
    command = sim_command(name, corner, settings)
    out.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{name}.log").write_text(done.stdout + done.stderr)
    raws = sorted(out.glob("**/oxide.raw"))
    if done.returncode != 0 or len(raws) != 1:
        raise oxide.OxideError(f"bench oxide run {name} gave no waveform:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return " ".join(command[1:]), raws[0]


def devices():
    subcircuits = oxide.read_subcircuits(ROOT / name for name in NETLISTS)
    deck = oxide.logical_lines((ROOT / "benches/oxide.sp").read_text())
    words = next(line.split() for line in deck if line.lower().startswith("xdut "))
    return oxide.flatten(subcircuits, words[-1].lower(), "xdut", [word.lower() for word in words[1:-1]])


def table(rows):
    head = ("device", "type", "W (um)", "L (um)", "run", "Vgs (V)", "Vgd (V)", "Vgb (V)", "Vds (V)", "Vdb (V)",
            "Vsb (V)", "peak (V)", "rules")
    body = [head] + rows
    widths = [max(len(str(row[column])) for row in body) for column in range(len(head))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(text).ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += [" ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def listed(run, stresses, avdd):
    """Table rows of the devices above the rating in one run, and how many of them break the rules."""
    rows, broken = [], 0
    for row in stresses:
        name, kind, width, length, levels, peak = row
        if max(levels.values()) <= oxide.RATED_V:
            continue
        reasons = oxide.judge(row, avdd)
        broken += bool(reasons)
        rows.append((name, kind, f"{width:g}", f"{length:g}", run, *[f"{levels[pair]:.3f}" for pair, *_ in oxide.PAIRS],
                     f"{peak:.3f}", "; ".join(reasons) or "met"))
    return rows, broken


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/oxide.rst")
    parser.add_argument("--only", nargs="+", choices=[run[0] for run in RUNS], help="these runs alone")
    parser.add_argument("--corner", help="the chosen runs at this corner and its own supply")
    args = parser.parse_args()

    runs = [run for run in RUNS if not args.only or run[0] in args.only]
    if args.corner:
        runs = [(name, args.corner, {key: value for key, value in settings.items() if key != "vdd"})
                for name, _, settings in runs]

    try:
        found = devices()
        with ThreadPoolExecutor(2) as pool:
            results = list(pool.map(simulate, runs))

        rows, broken, commands, highest = [], 0, [], []
        for (run, corner, settings), (command, raw) in zip(runs, results):
            commands.append(command)
            avdd = settings.get("vdd", corner_supply(corner))
            names, values = oxide.read_raw(raw)
            stresses = oxide.stress(found, names, values)
            device, pair, level = oxide.worst(stresses)
            highest.append(f"- {run}: {level:.3f} V {pair} on {device}")
            run_rows, run_broken = listed(run, stresses, avdd)
            rows += run_rows
            broken += run_broken
    except oxide.OxideError as error:
        sys.exit(f"oxide: {error}")

    text = page(len(found), commands, rows, broken, highest)
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    return int(bool(broken))


def page(count, commands, rows, broken, highest):
    pairs = [pair for pair, *_ in oxide.PAIRS]
    named = ", ".join(pairs[:-1]) + f" and {pairs[-1]}"
    text = [
        "Oxide stress",
        "============",
        "",
        "Generated by ``make oxide`` (tools/oxide.py), do not edit. It lists every hv MOS of the",
        f"schematic with more than {oxide.RATED_V} V between any two of its terminals at any time of bench oxide,",
        f"among the {count} hv MOS of the analog front end. The runs were:",
        "",
        *[f"- ``signoff {command}``" for command in commands],
        "",
        f"Each voltage is the highest level held for {oxide.HELD_S * 1e9:g} ns or longer. The peak column gives the",
        "highest instantaneous value over every pair, which switching edges can raise above avdd for a",
        "fraction of a nanosecond. Peaks are listed and not judged.",
        "",
        "The bench passes through OFF, WAKE, INTEGRATE with OUT at the rail, RESET after start, a change",
        "to channel 1 and OFF again, with every input lit and the deselected channels at their clamps.",
        "In the overload run (overload=1), channel 3 is never selected and carries 1 uA throughout.",
        "",
        f"A device meets the rules when its L is at least {oxide.LEAST_L_UM['nmos']} um (NMOS) or"
        f" {oxide.LEAST_L_UM['pmos']} um (PMOS) and no pair",
        f"of its terminals exceeds avdd of its run by more than {oxide.ROUNDING_V * 1e3:g} mV,"
        " the resolution of a run at reltol 1e-3 (bench oxide runs at 1e-4).",
        f"The pairs judged are {named},",
        "and a row that breaks a rule names the pair and its voltage.",
        "",
        *table(rows),
        "",
        f"{len(rows) - broken} rows meet the rules, {broken} do not. The highest held voltage of each run is:",
        "",
        *highest,
        "",
    ]
    return "\n".join(text)


if __name__ == "__main__":
    sys.exit(main())
