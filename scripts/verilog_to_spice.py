#!/usr/bin/env python3
"""Mapped netlist to SPICE

Turns a flat Yosys netlist of sky130_fd_sc_hd cells into one SPICE
subcircuit. Pins are mapped by name against the kit's own subcircuits,
because their pin order differs from the Verilog order, and the body pins
are tied to the supplies.
"""

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def read_cell_pins(spice_text):
    pins = {}
    lines = []
    for line in spice_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def spice_name(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:].strip()
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def check_names(names, kind):
    # Escaped Verilog names can fold onto one SPICE name and short two nets
    seen = {}
    for raw in names:
        original = raw.strip().lstrip("\\").strip()
        name = spice_name(raw)
        if seen.setdefault(name, original) != original:
            raise NetlistError(f"{kind} {seen[name]} and {original} both become {name}")


def parse_module(text):
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+([\w\\$]+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, port_text, body = modules[0]
    ports = [spice_name(p) for p in port_text.split(",") if p.strip()]

    directions = {}
    for kind, names in re.findall(r"\b(input|output|inout)\s+([^;]+);", body):
        if "[" in names:
            raise NetlistError("bus ports are not supported; run splitnets -ports")
        for n in names.split(","):
            directions[spice_name(n)] = kind
    for p in ports:
        if p not in directions:
            raise NetlistError(f"port {p} has no direction")

    aliases = []
    for left, right in re.findall(r"\bassign\s+(.+?)\s*=\s*(.+?)\s*;", body):
        if re.fullmatch(r"\d+'[bdh][0-9a-fA-F]+", right.strip()):
            raise NetlistError(f"constant assignment to {left.strip()}; map constants to tie cells")
        aliases.append((spice_name(left), spice_name(right)))

    instances = []
    pattern = re.compile(r"\b(sky130_fd_sc_hd__\w+)\s+([\w\\$\[\]\.]+\s*)\((.*?)\)\s*;", re.S)
    for cell, inst, connections in pattern.findall(body):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
            if not net:
                continue
            pins[pin] = spice_name(net)
        instances.append((cell, spice_name(inst), pins))
    declared = [re.sub(r"^\s*\[[^\]]*\]", "", n) for names in re.findall(r"\b(?:input|output|inout|wire)\s+([^;]+);", body)
                for n in names.split(",")]
    connected = re.findall(r"\.\w+\s*\(\s*([^()]*?)\s*\)", body)
    check_names([n for n in declared + connected if n.strip()], "nets")
    check_names([inst for _, inst, _ in pattern.findall(body)], "instances")
    leftover = pattern.sub("", body)
    leftover = re.sub(r"\b(input|output|inout|wire)\s+[^;]+;", "", leftover)
    leftover = re.sub(r"\bassign\s+[^;]+;", "", leftover)
    if leftover.strip():
        raise NetlistError(f"unread statement: {leftover.strip()[:60]}")
    if not instances:
        raise NetlistError("the module has no cell instance")
    return name, ports, aliases, instances


def resolve(aliases, ports):
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        # keep a port name as the representative
        if b in ports and a not in ports:
            a, b = b, a
        if a in ports and b in ports:
            raise NetlistError(f"ports {a} and {b} are joined; a zero-volt source would be needed")
        parent[b] = a
    return find


def convert(verilog_text, cell_pins, top=None, port_order=None):
    name, ports, aliases, instances = parse_module(verilog_text)
    top = top or name
    find = resolve(aliases, ports)
    # Place and route tools may sort the ports, while the decks connect them by position
    if port_order is not None:
        if sorted(port_order) != sorted(ports):
            raise NetlistError(f"ports {' '.join(port_order)} do not match the netlist's {' '.join(ports)}")
        ports = list(port_order)
    lines = [f"* {top}: generated by scripts/verilog_to_spice.py from the mapped netlist",
             f".subckt {top} {' '.join(ports)} vdd vss"]
    for index, (cell, inst, pins) in enumerate(instances):
        if cell not in cell_pins:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        nodes = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in pins:
                nodes.append(find(pins[pin]))
            else:
                nodes.append(f"open_{inst}_{pin}")
        unknown = set(pins) - set(cell_pins[cell])
        if unknown:
            raise NetlistError(f"{inst} ({cell}) has pins the kit cell lacks: {sorted(unknown)}")
        lines.append(f"X{inst} {' '.join(nodes)} {cell}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top")
    parser.add_argument("--ports", help="the subcircuit's port order, separated by spaces")
    args = parser.parse_args(argv)
    try:
        verilog_text = Path(args.verilog).read_text()
        cell_pins = read_cell_pins(Path(args.kit_spice).read_text())
        if not cell_pins:
            raise NetlistError(f"no subcircuit in {args.kit_spice}")
        spice = convert(verilog_text, cell_pins, args.top, args.ports.split() if args.ports else None)
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(spice)
    print(f"verilog_to_spice: wrote {args.output} ({spice.count(chr(10)) - 3} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
