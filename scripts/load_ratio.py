#!/usr/bin/env python3
"""Width of the preamplifier's cross-coupled loads against its diode loads.

    load_ratio.py NETLIST [CELL] [--pending FILE]

The specification asks for partial positive-feedback loads with W2 = 0.8 W1:
on each output the cross-coupled PMOS is 0.8 of the diode-connected PMOS.
This script reads CELL (default comparator) of a SPICE netlist and finds the
loads by their wiring, not their names: a pair of nets A and B, each with a
diode-connected PMOS (drain = gate), and a PMOS with drain on A and gate on B
and one with drain on B and gate on A. On each side W1 is the sum of the
diode PMOS widths (w times m) and W2 the sum of the cross-coupled ones. A side
passes when W2 is 0.8 W1 to within half the kit's 5 nm width grid (2.5 nm).

Prints one line a side, then LOADS PASS or LOADS FAIL. Exits 0 when both sides
pass, 1 when a side misses the ratio or the loads can't be found or read
(no pair, more than one pair, mixed lengths, an unreadable width), 2 on a
missing file or wrong arguments.

With --pending FILE, a missed ratio whose key load_ratio opens a line of FILE
is a listed miss: it prints LOADS MISS and exits 0. The ratio met while FILE
still lists load_ratio exits 1, and so do loads that can't be read.
"""

import argparse
import re
import sys

RATIO = 0.8
KEY = "load_ratio"
TOLERANCE_UM = 0.0025
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"unreadable number '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def lines_of(text):
    """Logical lines: comments dropped, continuations joined, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError("continuation line before any line")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return [line.lower() for line in out]


def pmos_of(text, cell):
    """The PMOS transistors of CELL: (drain, gate, width_um, length_um)."""
    inside, found, devices = False, False, []
    for line in lines_of(text):
        words = line.split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell.lower()
            found = found or inside
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or words[0][0] not in "xm":
            continue
        positional = [w for w in words if "=" not in w]
        params = dict(w.split("=", 1) for w in words if "=" in w)
        if len(positional) < 6 or "pmos" not in positional[5]:
            continue
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{words[0]}: no w or l")
        multiplier = value(params.get("m", "1"))
        devices.append((positional[1], positional[2],
                        value(params["w"]) * 1e6 * multiplier, value(params["l"]) * 1e6))
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    return devices


def sides(devices):
    """[(net, diode (width, length)s, cross-coupled (width, length)s)] for the one load pair."""
    diodes = {drain for drain, gate, _, _ in devices if drain == gate}
    couplings = {(drain, gate) for drain, gate, _, _ in devices if drain != gate}
    pairs = {tuple(sorted(pair)) for pair in couplings
             if pair[0] in diodes and pair[1] in diodes and pair[::-1] in couplings}
    if len(pairs) != 1:
        raise NetlistError(f"{len(pairs)} cross-coupled diode-load pairs, not one: {sorted(pairs)}")
    (left, right), = pairs
    out = []
    for net, other in ((left, right), (right, left)):
        diode = [(w, l) for d, g, w, l in devices if d == net and g == net]
        cross = [(w, l) for d, g, w, l in devices if d == net and g == other]
        out.append((net, diode, cross))
    return out


def check(text, cell="comparator"):
    """(report lines, passed) for the netlist text."""
    report, passed = [], True
    for net, diode, cross in sides(pmos_of(text, cell)):
        lengths = {round(l, 6) for _, l in diode + cross}
        if len(lengths) != 1:
            raise NetlistError(f"{net}: diode and cross-coupled loads have lengths {sorted(lengths)} um, not one")
        w1 = sum(w for w, _ in diode)
        w2 = sum(w for w, _ in cross)
        ok = abs(w2 - RATIO * w1) <= TOLERANCE_UM + 1e-9
        passed = passed and ok
        report.append(f"{net}: W1 (diode) {w1:.4g} um, W2 (cross-coupled) {w2:.4g} um, "
                      f"W2/W1 = {w2 / w1:.4f}, needs {RATIO}: {'pass' if ok else 'miss'}")
    return report, passed


def listed(path):
    """True when a line of the pending file at path opens with KEY, unindented."""
    with open(path) as handle:
        return any(re.match(rf"{KEY}(\s|$)", line) for line in handle)


def main(argv):
    parser = argparse.ArgumentParser(description="preamplifier load ratio W2/W1")
    parser.add_argument("netlist")
    parser.add_argument("cell", nargs="?", default="comparator")
    parser.add_argument("--pending", metavar="FILE")
    args = parser.parse_args(argv[1:])
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        known_miss = listed(args.pending) if args.pending else False
    except OSError as error:
        print(f"load_ratio: {error}", file=sys.stderr)
        return 2
    try:
        report, passed = check(text, args.cell)
    except NetlistError as error:
        print(f"load_ratio: {args.netlist}: {error}")
        print("LOADS FAIL")
        return 1
    print("\n".join(report))
    if passed and known_miss:
        print(f"LOADS FAIL: the ratio is met but {args.pending} still lists {KEY}")
        return 1
    if passed:
        print("LOADS PASS")
        return 0
    if known_miss:
        print(f"LOADS MISS, listed in {args.pending} as {KEY}")
        return 0
    print("LOADS FAIL")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
