#!/usr/bin/env python3
"""Gate-level Verilog of the sequencer to a SPICE subcircuit on the kit's standard cells."""

import argparse
import os
import re
import sys

PORTS = ["clk", "rst_n", "pd", "bias_on", "hold", "fast", "ready"]
SUPPLIES = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "dvss", "VNB": "dvss"}
CONSTANTS = {"1'b0": "dvss", "1'b1": "dvdd"}

# Cells with no logic function, left out of the SPICE netlist
PHYSICAL_ONLY = re.compile(r"__(tapvpwrvgnd|tap|fill|decap)(_|$)")

# Output pins that the flow may leave unconnected; any other pin must be wired
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "COUT_N", "SUM", "GCLK"}

DEFAULT_LIBRARY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


# STANDARD CELLS
def read_cells(path):
    """Pin order and transistor count of every .subckt in a SPICE library."""
    cells = {}
    current = None
    with open(path) as library:
        for line in library:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                cells[current] = {"pins": words[2:], "transistors": 0}
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] in "xm" and any("fet" in word for word in words):
                cells[current]["transistors"] += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# VERILOG
TOKEN = re.compile(r"\\\S+|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|[()\[\],;.=:]|\S")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    result = []
    for token in TOKEN.findall(text):
        if token.startswith("\\"):
            token = token[1:]
        result.append(token)
    return result


def parse_verilog(text):
    """Ports, instances and assigned aliases of the single module in a netlist."""
    words = tokens(text)
    if "module" not in words:
        raise NetlistError("no module in the netlist")
    if "endmodule" not in words:
        raise NetlistError("the netlist ends before endmodule")
    position = words.index("module")
    name = words[position + 1]
    body = words[words.index(";", position) + 1:words.index("endmodule")]

    ports = {}
    instances = []
    aliases = []
    index = 0
    while index < len(body):
        word = body[index]
        end = body.index(";", index) if ";" in body[index:] else None
        if end is None:
            raise NetlistError(f"statement without ';' after {word}")
        statement = body[index:end]
        index = end + 1
        if word in ("input", "output", "inout"):
            if "[" in statement:
                raise NetlistError(f"bus port in '{' '.join(statement)}'")
            for port in statement[1:]:
                if port != ",":
                    ports[port] = word
        elif word in ("wire", "supply0", "supply1"):
            continue
        elif word == "assign":
            if len(statement) != 4 or statement[2] != "=":
                raise NetlistError(f"assign not understood: {' '.join(statement)}")
            aliases.append((statement[1], statement[3]))
        else:
            instances.append(parse_instance(statement))
    return name, ports, instances, aliases


def parse_instance(statement):
    if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
        raise NetlistError(f"instance not understood: {' '.join(statement)}")
    cell, name = statement[0], statement[1]
    pins = {}
    inner = statement[3:-1]
    position = 0
    while position < len(inner):
        if inner[position] == ",":
            position += 1
            continue
        if inner[position] != "." or inner[position + 2] != "(":
            raise NetlistError(f"{name}: connection not understood near {' '.join(inner[position:position + 4])}")
        pin = inner[position + 1]
        close = inner.index(")", position + 2)
        net = inner[position + 3:close]
        if len(net) > 1:
            raise NetlistError(f"{name}.{pin}: connection not understood: {' '.join(net)}")
        pins[pin] = net[0] if net else None
        position = close + 1
    return cell, name, pins


# NET NAMES
def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nets:
    """Union of nets joined by assign, with ports and supplies as the preferred names."""

    def __init__(self, preferred):
        self.parent = {}
        self.preferred = set(preferred)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.preferred and second in self.preferred:
            raise NetlistError(f"ports {first} and {second} are joined")
        if second in self.preferred:
            first, second = second, first
        self.parent[second] = first


def convert(text, cells, wire_load="1f", source="6_final.v"):
    name, ports, instances, aliases = parse_verilog(text)
    if name != "iritia_seq":
        raise NetlistError(f"module {name}, not iritia_seq")
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports {sorted(ports)} differ from {sorted(PORTS)}")

    nets = Nets(PORTS + ["dvdd", "dvss"])
    for constant, supply in CONSTANTS.items():
        nets.join(supply, constant)
    for left, right in aliases:
        nets.join(left, right)

    lines = []
    used = set()
    kept = 0
    dropped = 0
    transistors = 0
    floating = 0
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{instance}: cell {cell} is not in the SPICE library")
        if PHYSICAL_ONLY.search(cell):
            dropped += 1
            continue
        unknown = set(pins) - set(cells[cell]["pins"])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(unknown)}")
        nodes = []
        for pin in cells[cell]["pins"]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            net = pins.get(pin)
            if net is None:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
                floating += 1
                nodes.append(f"open_{floating}")
                continue
            node = spice_name(nets.find(net))
            used.add(node)
            nodes.append(node)
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell}")
        kept += 1
        transistors += cells[cell]["transistors"]
    if kept == 0:
        raise NetlistError("no logic cell in the netlist")

    signals = sorted(used - {"dvdd", "dvss"})
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise NetlistError(f"ports {missing} reach no cell")

    out = [
        f"* Generated by tools/seq_spice.py from the flow's {source}; regenerate with make seq-netlist.",
        f"* {kept} cells, {transistors} transistors. Physical-only cells (taps, fills and decaps) are left out.",
        f"* Every signal net carries an estimated {wire_load}F wire load to dvss.",
        f".subckt iritia_seq {' '.join(PORTS)} dvdd dvss",
        "",
        "* CELLS",
        *lines,
        "",
        "* ESTIMATED WIRE LOADS",
        *[f"cw_{net} {net} dvss {wire_load}" for net in signals],
        ".ends iritia_seq",
        "",
    ]
    return "\n".join(out), {"cells": kept, "transistors": transistors, "dropped": dropped, "nets": len(signals)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the flow's final gate-level Verilog")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--library", default=DEFAULT_LIBRARY, help="standard-cell SPICE")
    parser.add_argument("--wire-load", default="1f")
    args = parser.parse_args(argv)

    try:
        cells = read_cells(os.path.expandvars(args.library))
        with open(args.netlist) as netlist:
            text, counts = convert(netlist.read(), cells, args.wire_load, os.path.basename(args.netlist))
    except (OSError, NetlistError, ValueError) as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as output:
        output.write(text)
    for key, value in counts.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
