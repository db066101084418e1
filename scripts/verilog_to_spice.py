#!/usr/bin/env python3
"""Yosys gate-level Verilog to a SPICE subcircuit of sg13g2_stdcell instances."""

import argparse
import re
import sys

PORTS = (
    ["clk", "en", "test", "cmp", "sample", "dacrst", "flip", "latch"]
    + [f"sel_rh[{i}]" for i in range(6, -1, -1)]
    + [f"sel_rl[{i}]" for i in range(6, -1, -1)]
    + [f"dout[{i}]" for i in range(7, -1, -1)]
    + ["dvalid", "dtest"]
)
SUPPLY = {"VDD": "VDDD", "VSS": "VSSD"}


def read_cell_pins(path):
    pins = {}
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    if not pins:
        sys.exit(f"verilog_to_spice: no .subckt lines in {path}")
    return pins


def net_name(token):
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    token = token.strip()
    if re.fullmatch(r"\d+'[bh][0-9a-fA-F]+", token):
        sys.exit(f"verilog_to_spice: constant {token} left in the netlist")
    return token


def spice_node(name):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if match:
        name = match.group(1) + match.group(2)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if name[0].isalpha() else "n" + name


def parse(path):
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    body = re.search(r"\bmodule\s+sar_ctrl\b(.*?)\bendmodule\b", text, re.S)
    if not body:
        sys.exit(f"verilog_to_spice: no module sar_ctrl in {path}")
    body = body.group(1)

    aliases = [
        (net_name(a), net_name(b))
        for a, b in re.findall(r"\bassign\s+(\\\S+\s|[\w\[\]]+)\s*=\s*(\\\S+\s|[\w\[\]]+)\s*;", body)
    ]
    instances = []
    pattern = r"\b(sg13g2_\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\)\s*;"
    for cell, name, connections in re.findall(pattern, body, re.S):
        pins = dict(
            (pin, net_name(net))
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^)\s]+)\s*\)", connections)
        )
        instances.append((cell, net_name(name), pins))
    if not instances:
        sys.exit(f"verilog_to_spice: no sg13g2 cells in {path}")
    return aliases, instances


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("cells_spice")
    parser.add_argument("output")
    args = parser.parse_args()

    cell_pins = read_cell_pins(args.cells_spice)
    aliases, instances = parse(args.verilog)

    # Merge assign aliases, keeping port names
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for a, b in aliases:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in PORTS and rb in PORTS:
            sys.exit(f"verilog_to_spice: ports {ra} and {rb} are one net, buffer them")
        if rb in PORTS:
            ra, rb = rb, ra
        parent[rb] = ra

    lines = [
        "* sar_ctrl as sg13g2_stdcell instances, written by scripts/verilog_to_spice.py",
        ".subckt sar_ctrl_cells VDDD VSSD " + " ".join(spice_node(p) for p in PORTS),
    ]
    used = set()
    for cell, name, pins in instances:
        if cell not in cell_pins:
            sys.exit(f"verilog_to_spice: {cell} is not in {args.cells_spice}")
        nodes = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in pins:
                net = find(pins[pin])
                used.add(net)
                nodes.append(spice_node(net))
            else:
                sys.exit(f"verilog_to_spice: {name} ({cell}) leaves pin {pin} open")
        lines.append(f"X{spice_node(name)} {' '.join(nodes)} {cell}")
    missing = [p for p in PORTS if p not in used]
    if missing:
        sys.exit("verilog_to_spice: ports not connected: " + " ".join(missing))
    lines.append(".ends sar_ctrl_cells")
    with open(args.output, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"verilog_to_spice: {len(instances)} cells written to {args.output}")


if __name__ == "__main__":
    main()
