#!/usr/bin/env python3
"""Coupling capacitance between the integration nodes of the extracted core, against the layout budget."""

import argparse
import itertools
import re
import sys
from collections import defaultdict
from pathlib import Path

BUDGET_FF = 4.0
CHANNELS = 4
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?[a-z]*", re.I)


class NetlistError(Exception):
    pass


def value(word, where):
    found = NUMBER.fullmatch(word.lower())
    if not found:
        raise NetlistError(f"{where}: cannot read the value '{word}'")
    return float(found[1]) * SUFFIXES.get(found[2] or "", 1.0)


# element lines as (line number, words), continuations joined
def statements(path):
    joined = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            joined[-1][1].extend(text[1:].split())
            continue
        joined.append((number, text.split()))
    return joined


# {pair of nets: farads}, summed over parallel capacitors
def capacitances(path):
    if not Path(path).is_file():
        raise NetlistError(f"{path}: no such file")
    found = defaultdict(float)
    for number, words in statements(path):
        first = words[0]
        if first.startswith("."):
            continue
        if not re.fullmatch(r"[A-Za-z]\w*", first):
            raise NetlistError(f"{path}:{number}: cannot parse '{' '.join(words)[:60]}'")
        if first[0] not in "Cc":
            continue
        if len(words) < 4:
            raise NetlistError(f"{path}:{number}: a capacitor needs two nets and a value")
        a, b = words[1].lower(), words[2].lower()
        farads = value(words[3].split("=")[-1], f"{path}:{number}")
        if a != b:
            found[frozenset((a, b))] += farads
    return found


def nets(path):
    named = set()
    for _, words in statements(path):
        if words[0].lower() == ".subckt":
            named.update(word.lower() for word in words[2:] if "=" not in word)
        elif not words[0].startswith("."):
            named.update(word.lower() for word in words[1:] if "=" not in word)
    return named


# node0 or xch0_node, as the extraction names it
def node_names(path):
    present, names = nets(path), []
    for channel in range(CHANNELS):
        choices = [f"node{channel}", f"xch{channel}_node"]
        name = next((choice for choice in choices if choice in present), None)
        if name is None:
            raise NetlistError(f"{path}: no net {' or '.join(choices)}")
        names.append(name)
    for needed in ["drain", *(f"in{channel}" for channel in range(CHANNELS))]:
        if needed not in present:
            raise NetlistError(f"{path}: no net {needed}")
    return names


def groups(path):
    caps, nodes = capacitances(path), node_names(path)

    def between(a, b):
        return caps.get(frozenset((a, b)), 0.0) * 1e15

    return {
        "between integration nodes": [(a, b, between(a, b)) for a, b in itertools.combinations(nodes, 2)],
        "node to drain": [(node, "drain", between(node, "drain")) for node in nodes],
        "input to another channel's node": [(f"in{pin}", node, between(f"in{pin}", node))
                                            for pin in range(CHANNELS) for channel, node in enumerate(nodes) if channel != pin],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/indmux_core.spice")
    args = parser.parse_args()
    try:
        found = groups(args.netlist)
    except (NetlistError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    over = False
    for title, pairs in found.items():
        print(f"{title} (fF)")
        for a, b, farads in pairs:
            print(f"  {a:<10} {b:<10} {farads:8.3f}")
        a, b, worst = max(pairs, key=lambda pair: pair[2])
        verdict = "within" if worst <= BUDGET_FF else "over"
        over |= worst > BUDGET_FF
        print(f"  worst {a}-{b}: {worst:.3f} fF, {verdict} the {BUDGET_FF:g} fF budget")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
