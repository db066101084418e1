#!/usr/bin/env python3
"""Gather the fingers of an extracted netlist back into the schematic's transistors.

    merge_fingers.py EXTRACTED.spice SCHEMATIC.spice CELL OUT.spice

Magic's extraction of the comparator lists every finger as a transistor of
its own (373 of them), where the schematic draws 24 um switches as one
transistor of twelve fingers. Each finger then draws its own mismatch, and the
simulation evaluates the model 373 times a step.

This script flattens the schematic's CELL (nets inside a subcircuit instance
x1 are named x1_net, as the extraction names them), sorts both netlists'
transistors into groups of one model, gate, bulk, finger width and length whose
drain and source join the same two nets, and checks that each group holds as
many fingers in both. It then writes each schematic transistor of the group
as one extracted transistor with the schematic's finger count (w = fingers x
finger width, ng = fingers), its diffusion areas and perimeters the sums of
as many extracted fingers. A transistor then draws the kit's mismatch once,
as it does in the schematic. Transistors that the schematic writes apart stay
apart. Dummies with all four terminals on one net, which the schematic does not
hold, become one transistor for each size. Capacitors and all other lines are copied unchanged.

Exits 1 when the two netlists do not hold the same fingers or a line can't be
read, 2 on a missing file or wrong arguments.
"""

import re
import sys

AREA = ("ad", "as", "pd", "ps")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale letter."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]?)", text.lower())
    if not match or (match.group(2) and match.group(2) not in scale):
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def params_of(fields, line):
    params = {}
    for field in fields:
        key, sep, val = field.partition("=")
        if not sep or not key or not val:
            raise NetlistError(f"a parameter that is not KEY=VALUE in: {line.strip()}")
        if key.lower() in params:
            raise NetlistError(f"parameter {key} twice in: {line.strip()}")
        params[key.lower()] = val
    return params


def logical_lines(lines):
    """Lines with continuations joined and comments dropped."""
    out = []
    for line in lines:
        text = line.rstrip("\n")
        if text.startswith("+"):
            if not out:
                raise NetlistError("a continuation line with nothing to continue")
            out[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            out.append(text)
    return out


def read_subcircuits(lines):
    """Subcircuit name -> (ports, instance lines)."""
    subcircuits = {}
    current = None
    for line in logical_lines(lines):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1]
            subcircuits[current] = ([f for f in fields[2:] if "=" not in f], [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            subcircuits[current][1].append(line)
    return subcircuits


def flatten(subcircuits, cell, prefix="", nets=None):
    """The schematic's transistors as (model, drain, gate, source, bulk, finger width, length, fingers)."""
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell} in the schematic")
    ports, lines = subcircuits[cell]
    nets = nets or {port: port for port in ports}

    def net(name):
        return nets.get(name, f"{prefix}{name}")

    found = []
    for line in lines:
        fields = line.split()
        positional = [f for f in fields[1:] if "=" not in f]
        target = positional[-1]
        if target in MODELS:
            if len(positional) != 5:
                raise NetlistError(f"a transistor without four terminals: {line}")
            params = params_of([f for f in fields[1:] if "=" in f], line)
            fingers = int(round(value(params.get("ng", "1"))))
            if "m" in params and value(params["m"]) != 1:
                raise NetlistError(f"m is not read: {line}")
            width = value(params["w"]) / fingers
            drain, gate, source, bulk = (net(n) for n in positional[:4])
            found.append((target, drain, gate, source, bulk, width, value(params["l"]), fingers))
        elif target in subcircuits:
            inner_ports = subcircuits[target][0]
            if len(positional) - 1 != len(inner_ports):
                raise NetlistError(f"{fields[0]} joins {len(positional) - 1} nets to {target}'s {len(inner_ports)} ports")
            mapping = dict(zip(inner_ports, (net(n) for n in positional[:-1])))
            found += flatten(subcircuits, target, f"{prefix}{fields[0]}_", mapping)
        else:
            raise NetlistError(f"{fields[0]} is of an unknown subcircuit or model {target}")
    return found


def key_of(model, drain, gate, source, bulk, width, length):
    return (model, gate, bulk, tuple(sorted((drain, source))), round(width * 1e9), round(length * 1e9))


def merge(extracted_lines, schematic_lines, cell):
    """The extracted netlist's lines with fingers gathered, and the counts before and after."""
    groups = {}
    for model, drain, gate, source, bulk, width, length, fingers in flatten(read_subcircuits(schematic_lines), cell):
        groups.setdefault(key_of(model, drain, gate, source, bulk, width, length), []).append(fingers)

    fingers_found = {}
    dummies = set()
    out = []
    before = 0
    for line in extracted_lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines in the extraction are not read")
        fields = line.split()
        if not fields or not line[0] in "xX":
            out.append(("line", line))
            continue
        before += 1
        if len(fields) < 6 or fields[5] not in MODELS:
            raise NetlistError(f"not a transistor of the kit: {line.strip()}")
        name, drain, gate, source, bulk, model = fields[:6]
        params = params_of(fields[6:], line)
        for key in AREA + ("w", "l"):
            if key not in params:
                raise NetlistError(f"{name} has no {key}")
        if "m" in params or value(params.get("ng", "1")) != 1:
            raise NetlistError(f"{name} is not a single finger: {line.strip()}")
        key = key_of(model, drain, gate, source, bulk, value(params["w"]), value(params["l"]))
        if len({drain, gate, source, bulk}) == 1 and key not in groups:
            # a dummy with all four terminals on one net, which the schematic
            # does not hold: the dummies of one size become one transistor
            groups[key] = [0]
            dummies.add(key)
        if key not in groups:
            raise NetlistError(f"{name} ({model} {drain} {gate} {source} {bulk} w={params['w']} l={params['l']}) is in no schematic transistor")
        if key not in fingers_found:
            fingers_found[key] = []
            out.append(("group", key))
        fingers_found[key].append((name, drain, gate, source, bulk, model, params))

    for key in dummies:
        groups[key] = [len(fingers_found[key])]
    for key, counts in groups.items():
        have = len(fingers_found.get(key, []))
        if have != sum(counts):
            model, gate, bulk, ends, width, length = key
            raise NetlistError(f"{model} gate {gate} between {' and '.join(ends)}, {width} nm by {length} nm: "
                               f"{sum(counts)} fingers in the schematic, {have} in the extraction")

    text = []
    after = 0
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        members = fingers_found[item]
        start = 0
        for fingers in groups[item]:
            part = members[start:start + fingers]
            start += fingers
            after += 1
            name, drain, gate, source, bulk, model, params = part[0]
            sums = dict.fromkeys(AREA, 0.0)
            for _, d, _, _, _, _, p in part:
                # a finger with drain and source the other way round brings
                # its source side to the transistor's drain side
                swap = d != drain
                sums["ad"] += value(p["as" if swap else "ad"])
                sums["as"] += value(p["ad" if swap else "as"])
                sums["pd"] += value(p["ps" if swap else "pd"])
                sums["ps"] += value(p["pd" if swap else "ps"])
            fields = [name, drain, gate, source, bulk, model]
            for key, val in params.items():
                if key in AREA:
                    fields.append(f"{key}={sums[key]:.6g}")
                elif key == "w":
                    fields.append(f"w={value(val) * fingers:.6g}")
                else:
                    fields.append(f"{key}={val}")
            if fingers > 1:
                fields.append(f"ng={fingers}")
            text.append(" ".join(fields) + "\n")
    return text, before, after


def main(argv):
    if len(argv) != 4:
        print("usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.spice CELL OUT.spice", file=sys.stderr)
        return 2
    extracted, schematic, cell, target = argv
    try:
        with open(extracted) as handle:
            extracted_lines = handle.readlines()
        with open(schematic) as handle:
            schematic_lines = handle.readlines()
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    try:
        text, before, after = merge(extracted_lines, schematic_lines, cell)
        if before == 0:
            raise NetlistError(f"{extracted} holds no transistor")
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* generated by scripts/merge_fingers.py from {extracted} and {schematic}:"
                     f" {before} extracted fingers gathered into the schematic's {after} transistors\n")
        handle.writelines(text)
    print(f"merge_fingers: {before} fingers into {after} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
