"""Highest voltage between every two terminals of every hv MOS over a transient."""

import re
from pathlib import Path

import numpy as np

HV = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
RATED_V = 3.3
LEAST_L_UM = {"nmos": 0.6, "pmos": 0.5}
GROUNDS = {"0", "gnd"}
TERMINALS = ("drain", "gate", "source", "bulk")
PAIRS = (("gate-source", "gate", "source"), ("gate-drain", "gate", "drain"), ("gate-bulk", "gate", "bulk"),
         ("drain-source", "drain", "source"), ("drain-bulk", "drain", "bulk"), ("source-bulk", "source", "bulk"))
# edges shorter than this are switching overshoot, not oxide stress
HELD_S = 10e-9
# a run at reltol 1e-3 leaves a node at a 3.6 V rail uncertain by about 4 mV; bench oxide runs at 1e-4
# and keeps that allowance
ROUNDING_V = 5e-3


class OxideError(ValueError):
    """A netlist or waveform that cannot be read, or a device whose node is not in the run."""


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise OxideError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, model, parameters)])} from SPICE files."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise OxideError(f"{path}: no such netlist")
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = []
                for word in words[2:]:
                    if word.lower() == "params:" or "=" in word:
                        break
                    ports.append(word.lower())
                current = (ports, [])
                found[words[1].lower()] = current
            elif keyword.startswith(".ends"):
                current = None
            elif keyword.startswith("x") and current is not None:
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current[1].append((keyword, nodes[:-1], nodes[-1], parameters))
    return found


def flatten(subcircuits, top, path, connections):
    """Every hv MOS below one instance: (name, kind, d, g, s, b, w_um, l_um) with ngspice node names."""
    if top not in subcircuits:
        raise OxideError(f"subcircuit {top} is not defined")
    ports, instances = subcircuits[top]
    if len(ports) != len(connections):
        raise OxideError(f"{path}: {top} has {len(ports)} ports, {len(connections)} given")
    outside = dict(zip(ports, connections))

    def net(name):
        return outside.get(name, f"{path}.{name}")

    devices = []
    for instance, nodes, model, parameters in instances:
        if model in HV:
            if len(nodes) != 4:
                raise OxideError(f"{path}.{instance}: a MOS needs four nodes")
            width, length = (float(parameters[key].rstrip("u")) for key in ("w", "l"))
            devices.append((f"{path}.{instance}", HV[model], *[net(node) for node in nodes], width, length))
        elif model in subcircuits:
            devices += flatten(subcircuits, model, f"{path}.{instance}", [net(node) for node in nodes])
    return devices


def read_raw(path):
    """(names, table) from an ngspice binary raw file of one real transient."""
    path = Path(path)
    if not path.is_file():
        raise OxideError(f"{path}: no such waveform")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise OxideError(f"{path}: not a binary ngspice raw file")
    header = data[:marker].decode(errors="replace")
    counts = dict(re.findall(r"No\. (Variables|Points):\s*(\d+)", header))
    if len(counts) != 2 or "complex" in header.lower().split("flags:")[-1].split("\n")[0]:
        raise OxideError(f"{path}: header without real variables and points")
    variables, points = int(counts["Variables"]), int(counts["Points"])
    listing = header.split("\nVariables:")[1].strip().splitlines()
    names = [line.split()[1].lower() for line in listing[:variables]]
    table = np.frombuffer(data[marker + 8:], dtype="<f8")
    if table.size != variables * points:
        raise OxideError(f"{path}: {table.size} values for {variables} x {points}")
    return names, table.reshape(points, variables)


def sustained(time, volts, held):
    """Highest level that volts keeps for at least `held` seconds, on a grid of held / 4."""
    grid = np.arange(time[0], time[-1], held / 4)
    if len(grid) < 5:
        raise OxideError("the waveform is shorter than the hold time")
    sampled = np.interp(grid, time, volts)
    floor = sampled[:-4].copy()
    for shift in range(1, 5):
        np.minimum(floor, sampled[shift:len(sampled) - 4 + shift], out=floor)
    return float(np.max(floor))


def stress(devices, names, table, held=HELD_S):
    """[(device, kind, w, l, levels, peak)]: levels maps each pair of PAIRS to the highest magnitude
    held for `held` seconds, and peak is the highest instantaneous one over every pair."""
    columns = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        columns[match.group(1) if match else name] = index
    if "time" not in columns:
        raise OxideError("the waveform has no time")
    time = table[:, columns["time"]]

    def volts(node):
        if node in GROUNDS:
            return np.zeros(table.shape[0])
        if node not in columns:
            raise OxideError(f"node {node} is not in the waveform")
        return table[:, columns[node]]

    found = []
    for name, kind, *nodes, width, length in devices:
        if len(nodes) != len(TERMINALS):
            raise OxideError(f"{name}: {len(nodes)} nodes, a MOS needs four")
        waves = {terminal: volts(node) for terminal, node in zip(TERMINALS, nodes)}
        differences = {pair: np.abs(waves[first] - waves[second]) for pair, first, second in PAIRS}
        levels = {pair: sustained(time, difference, held) for pair, difference in differences.items()}
        peak = float(max(np.max(difference) for difference in differences.values()))
        found.append((name, kind, width, length, levels, peak))
    return found


def worst(rows):
    """(device, pair, volts) of the highest held level over every row and pair."""
    if not rows:
        raise OxideError("no hv MOS to judge")
    candidates = [(level, row[0], pair) for row in rows for pair, level in row[4].items()]
    level, device, pair = max(candidates, key=lambda candidate: candidate[0])
    return device, pair, level


def judge(row, avdd):
    """Reasons a device's stress breaks the rules: short channel above the rating, any pair above avdd."""
    _, kind, _, length, levels = row[:5]
    reasons = []
    if max(levels.values()) > RATED_V and length < LEAST_L_UM[kind]:
        reasons.append(f"l {length:g} um under {LEAST_L_UM[kind]:g} um")
    for pair, level in levels.items():
        if level > avdd + ROUNDING_V:
            reasons.append(f"{pair} {level:.3f} V above avdd {avdd:g} V")
    return reasons
