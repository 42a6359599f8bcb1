#!/usr/bin/env python3
"""Write a SPICE subcircuit from a flat Yosys gate netlist of kit standard cells."""

import argparse
import os
import re
import shlex
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "power", "VSS": "ground"}

# output pins of the kit cells; these may be left open, every other pin must be connected
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}

TOKEN = re.compile(
    r"""(?P<space>\s+)
      | (?P<escaped>\\\S+)
      | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
      | (?P<punct>[()\[\]{},;:.=\#])""",
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return f"{self.text!r} (line {self.line})"


def strip_comments(text):
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    return re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.DOTALL)


def tokenize(text, source):
    tokens = []
    line = 1
    position = 0
    text = strip_comments(text)
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:].split("\n", 1)[0].strip()
            raise NetlistError(f"{source}:{line}: cannot read '{snippet}'")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            if kind == "escaped":
                value = value[1:]
            tokens.append(Token(kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def error(self, message, token=None):
        token = token or self.peek()
        where = token.line if token else "end"
        raise NetlistError(f"{self.source}:{where}: {message}")

    def peek(self, offset=0):
        position = self.index + offset
        return self.tokens[position] if position < len(self.tokens) else None

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            self.error(f"unexpected end of file, expected {text or kind}")
        if text is not None and token.text != text:
            self.error(f"expected '{text}', found '{token.text}'")
        if kind is not None and token.kind not in kind:
            self.error(f"expected a name, found '{token.text}'")
        self.index += 1
        return token

    def accept(self, text):
        token = self.peek()
        if token is not None and token.text == text and token.kind == "punct":
            self.index += 1
            return True
        return False

    def name(self):
        return self.take(kind=("ident", "escaped")).text

    def integer(self):
        token = self.take(kind=("number",))
        if not token.text.isdigit():
            self.error(f"expected an index, found '{token.text}'", token)
        return int(token.text)

    # module structure
    def modules(self):
        modules = []
        while self.peek() is not None:
            modules.append(self.module())
        if not modules:
            raise NetlistError(f"{self.source}: no module found")
        return modules

    def module(self):
        keyword = self.take(kind=("ident",))
        if keyword.text != "module":
            self.error(f"expected 'module', found '{keyword.text}'", keyword)
        module = {"name": self.name(), "ports": [], "widths": {}, "directions": {},
                  "assigns": [], "cells": []}
        self.take("(")
        if not self.accept(")"):
            module["ports"].append(self.name())
            while self.accept(","):
                module["ports"].append(self.name())
            self.take(")")
        self.take(";")

        while True:
            token = self.peek()
            if token is None:
                self.error(f"module {module['name']} has no endmodule")
            if token.kind not in ("ident", "escaped"):
                self.error(f"unexpected '{token.text}'")
            if token.kind == "ident" and token.text == "endmodule":
                self.index += 1
                return module
            if token.kind == "ident" and token.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token.kind == "ident" and token.text == "assign":
                self.assign(module)
            elif token.kind == "ident" and token.text in ("reg", "always", "initial", "parameter",
                                                         "localparam", "generate", "function"):
                self.error(f"'{token.text}' is not a gate netlist construct")
            else:
                self.instance(module)

    def declaration(self, module):
        kind = self.take().text
        width = None
        if self.accept("["):
            msb = self.integer()
            self.take(":")
            lsb = self.integer()
            self.take("]")
            width = (msb, lsb)
        names = [self.name()]
        while self.accept(","):
            names.append(self.name())
        self.take(";")
        for name in names:
            if width is not None or name not in module["widths"]:
                module["widths"][name] = width
            if kind != "wire":
                module["directions"][name] = kind

    def assign(self, module):
        line = self.take().line
        target = self.expression()
        self.take("=")
        value = self.expression()
        self.take(";")
        module["assigns"].append((target, value, line))

    def instance(self, module):
        cell = self.take()
        if self.peek() is not None and self.peek().text == "#":
            self.error(f"parameters on cell {cell.text} are not supported")
        name = self.name()
        pins = {}
        self.take("(")
        if not self.accept(")"):
            while True:
                self.take(".")
                pin = self.name()
                self.take("(")
                expression = None if self.peek() and self.peek().text == ")" else self.expression()
                self.take(")")
                if pin in pins:
                    self.error(f"pin {pin} of {name} connected twice")
                pins[pin] = expression
                if self.accept(")"):
                    break
                self.take(",")
        self.take(";")
        module["cells"].append({"cell": cell.text, "name": name, "pins": pins, "line": cell.line})

    # expressions: name, name[i], name[m:l], constant, {a, b}
    def expression(self):
        token = self.peek()
        if token is None:
            self.error("unexpected end of file in an expression")
        if token.text == "{":
            self.index += 1
            parts = [self.expression()]
            while self.accept(","):
                parts.append(self.expression())
            self.take("}")
            return ("concat", parts, token.line)
        if token.kind == "number":
            self.index += 1
            return ("const", token.text, token.line)
        name = self.name()
        if self.accept("["):
            msb = self.integer()
            lsb = msb
            if self.accept(":"):
                lsb = self.integer()
            self.take("]")
            return ("select", (name, msb, lsb), token.line)
        return ("net", name, token.line)


def bits(module, expression, source):
    """Expand an expression to its bits, most significant first."""
    kind, value, line = expression
    widths = module["widths"]
    if kind == "const":
        raise NetlistError(f"{source}:{line}: constant {value} found, tie it with "
                           "sg13g2_tiehi/sg13g2_tielo (hilomap) before conversion")
    if kind == "concat":
        return [bit for part in value for bit in bits(module, part, source)]
    if kind == "net":
        if value not in widths:
            raise NetlistError(f"{source}:{line}: net {value} is not declared")
        width = widths[value]
        if width is None:
            return [(value, None)]
        msb, lsb = width
        step = -1 if msb >= lsb else 1
        return [(value, index) for index in range(msb, lsb + step, step)]
    name, msb, lsb = value
    if name not in widths:
        raise NetlistError(f"{source}:{line}: net {name} is not declared")
    if widths[name] is None:
        raise NetlistError(f"{source}:{line}: net {name} is not a vector")
    low, high = sorted(widths[name])
    for index in (msb, lsb):
        if not low <= index <= high:
            raise NetlistError(f"{source}:{line}: {name}[{index}] is out of range")
    step = -1 if msb >= lsb else 1
    return [(name, index) for index in range(msb, lsb + step, step)]


def spice_name(name, index=None):
    text = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if index is not None:
        text += str(index)
    if not text or text[0].isdigit():
        text = "n" + text
    return text


def read_cell_ports(path):
    ports = {}
    current = None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            ports[current] = [word for word in words[2:] if "=" not in word]
        elif words[0].startswith("+") and current is not None:
            words = line.split("+", 1)[1].split()
            ports[current].extend(word for word in words if "=" not in word)
        else:
            current = None
    return ports


class Nets:
    """Union of nets joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        root_first, root_second = self.find(first), self.find(second)
        if root_first != root_second:
            self.parent[root_second] = root_first


def convert(netlist_path, spice_path, power="dvdd", ground="avss", command=None):
    source = str(netlist_path)
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {netlist_path}: {error.strerror}")
    modules = Parser(tokenize(text, source), source).modules()
    if len(modules) != 1:
        names = ", ".join(module["name"] for module in modules)
        raise NetlistError(f"{source}: netlist is not flat, it holds modules {names}")
    module = modules[0]

    cell_ports = read_cell_ports(spice_path)
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"{source}: port {port} has no direction")

    # port bits, lowest index first
    port_bits = []
    for port in module["ports"]:
        bit_list = bits(module, ("net", port, 0), source)
        port_bits.extend(reversed(bit_list))

    nets = Nets()
    for target, value, line in module["assigns"]:
        target_bits = bits(module, target, source)
        value_bits = bits(module, value, source)
        if len(target_bits) != len(value_bits):
            raise NetlistError(f"{source}:{line}: assign of {len(value_bits)} bits to "
                               f"{len(target_bits)} bits")
        for target_bit, value_bit in zip(target_bits, value_bits):
            nets.join(target_bit, value_bit)

    # names: a port names its net, two ports on one net cannot share a node
    names = {}
    for bit in port_bits:
        root = nets.find(bit)
        if root in names:
            raise NetlistError(f"{source}: ports {names[root]} and {spice_name(*bit)} are "
                               "the same net, which a subcircuit cannot express without a "
                               "device between them")
        names[root] = spice_name(*bit)
    used = {name.lower(): name for name in names.values()}
    for supply in (power, ground):
        if supply.lower() in used:
            raise NetlistError(f"{source}: port {used[supply.lower()]} clashes with supply "
                               f"{supply}")
        used[supply.lower()] = supply

    def net_name(bit):
        root = nets.find(bit)
        if root not in names:
            base = spice_name(*root)
            candidate = base
            suffix = 1
            while candidate.lower() in used:
                candidate = f"{base}_{suffix}"
                suffix += 1
            names[root] = candidate
            used[candidate.lower()] = candidate
        return names[root]

    lines = []
    instance_names = set()
    for instance in module["cells"]:
        cell, name, line = instance["cell"], instance["name"], instance["line"]
        if cell not in cell_ports:
            raise NetlistError(f"{source}:{line}: cell {cell} (instance {name}) is not in "
                               f"{spice_path}")
        order = cell_ports[cell]
        unknown = set(instance["pins"]) - set(order)
        if unknown:
            raise NetlistError(f"{source}:{line}: {name} connects pin(s) "
                               f"{', '.join(sorted(unknown))} that {cell} does not have")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(power if SUPPLY_PINS[pin] == "power" else ground)
                continue
            expression = instance["pins"].get(pin)
            if expression is None:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(f"{source}:{line}: input {pin} of {name} ({cell}) is "
                                       "not connected")
                nodes.append(net_name((f"{name}_{pin}_open", None)))
                continue
            pin_bits = bits(module, expression, source)
            if len(pin_bits) != 1:
                raise NetlistError(f"{source}:{line}: pin {pin} of {name} takes "
                                   f"{len(pin_bits)} bits")
            nodes.append(net_name(pin_bits[0]))
        instance_name = "x" + spice_name(name)
        while instance_name.lower() in instance_names:
            instance_name += "_"
        instance_names.add(instance_name.lower())
        lines.append(f"{instance_name} {' '.join(nodes)} {cell}")

    header = [spice_name(*bit) for bit in port_bits] + [power, ground]
    output = [f"* generated by {command or 'tools/verilog_to_spice.py'}, do not edit",
              f"* from {source}, {len(lines)} cells, supplies {power} and {ground}",
              "",
              f".subckt {module['name']} {' '.join(header)}"]
    output.extend(lines)
    output.append(f".ends {module['name']}")
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_verilog -noattr netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="standard-cell SPICE library (default: the kit's, "
                        "under $PDK_ROOT)")
    parser.add_argument("--power", default="dvdd")
    parser.add_argument("--ground", default="avss")
    arguments = parser.parse_args(argv)

    cells = arguments.cells
    if cells is None:
        if not os.environ.get("PDK_ROOT"):
            print("verilog_to_spice: error: PDK_ROOT is not set and no --cells was given",
                  file=sys.stderr)
            return 1
        cells = str(Path(os.environ["PDK_ROOT"]) / KIT_SPICE)

    command = " ".join(shlex.quote(word) for word in
                       ["python3", "tools/verilog_to_spice.py"] + list(argv or sys.argv[1:]))
    try:
        text = convert(arguments.netlist, cells, arguments.power,
                       arguments.ground, command)
    except NetlistError as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
