"""Draws the comparator of analog/comparator.spice with the kit's PCells.

Usage: comparator.py OUT.gds [--png OUT.png]
"""

import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

HERE = os.path.dirname(os.path.abspath(__file__))
NETLIST = os.path.join(HERE, "..", "analog", "comparator.spice")
TOP = "comparator"
LIBRARY = "SG13_dev"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "metal4_pin": (50, 2), "nwell": (31, 0), "psd": (14, 0),
}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# geometry in nm
VIA = 190
PAD = 290
LINE = 290
PITCH = 600
CONT = 160
CHANNEL_MARGIN = 800
DEVICE_GAP = 1000
ROW_GAP = 1000
ROW_WIDTH = 52000
TAP_EVERY = 40000
TAP_ROOM = 2500
TRUNK_MARGIN = 2000
RING_SPACE = 600
RING_WIDTH = 360
RING_METAL = 260
RING_CORNER = 500
RING_CONT_PITCH = 600
WELL_OVER_RING = 500


# netlist

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError("unreadable value %r" % text)
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_subcircuits(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = {"ports": words[2:], "elements": []}
            subcircuits[words[1]] = current
        elif key == ".ends":
            current = None
        elif current is not None and key[0] == "x":
            params = {}
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    name, value = word.split("=", 1)
                    params[name.lower()] = value
                else:
                    nodes.append(word)
            current["elements"].append((words[0], nodes[:-1], nodes[-1], params))
    return subcircuits


class Device:
    def __init__(self, name, kind, drain, gate, source, bulk, width, length, fingers):
        self.name = name
        self.kind = kind
        self.nets = {"d": drain, "g": gate, "s": source, "b": bulk}
        self.width = width
        self.length = length
        self.fingers = fingers

    @property
    def top(self):
        return self.name.split("/")[0]


def flatten(subcircuits, cell, prefix="", mapping=None):
    devices = []
    for name, nodes, model, params in subcircuits[cell]["elements"]:
        path = prefix + name

        def net(node):
            if mapping is not None and node in mapping:
                return mapping[node]
            return node if mapping is None else prefix + node

        if model in MODELS:
            drain, gate, source, bulk = (net(node) for node in nodes)
            copies = int(spice_value(params.get("m", "1")))
            for copy in range(copies):
                devices.append(Device(path if copies == 1 else "%s.%d" % (path, copy), MODELS[model],
                                      drain, gate, source, bulk,
                                      spice_value(params["w"]) * 1e6, spice_value(params["l"]) * 1e6,
                                      int(spice_value(params.get("ng", "1")))))
        elif model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], (net(node) for node in nodes)))
            devices += flatten(subcircuits, model, path + "/", inner)
        else:
            raise ValueError("%s: no model or subcircuit %s" % (path, model))
    return devices


# placement items

def snap(value, grid=10):
    """Nearest multiple of grid towards zero, so that mirrored positions stay mirrored."""
    return int(value / grid) * grid


class Item:
    """One PCell instance: a device, a part of one, a dummy or a tap."""

    def __init__(self, kind, params, nets, label):
        self.kind = kind
        self.params = params
        self.nets = nets
        self.label = label
        self.column = None
        self.x = None
        self.mirror = False


def microns(value):
    return "%gu" % round(value, 3)


def device_item(device, width=None, fingers=None, nets=None, label=None):
    width = device.width if width is None else width
    fingers = device.fingers if fingers is None else fingers
    return Item(device.kind, {"w": microns(width), "l": microns(device.length), "ng": str(fingers)},
                nets or dict(device.nets), label or device.name)


def dummy_of(item, rail):
    return Item(item.kind, dict(item.params), {"d": rail, "g": rail, "s": rail, "b": rail}, "dummy")


def halves(device):
    if device.fingers % 2 == 0:
        return [device_item(device, device.width / 2, device.fingers // 2, label=device.name + ".%s" % side)
                for side in "ab"]
    return [device_item(device, device.width / 2, device.fingers, label=device.name + ".%s" % side)
            for side in "ab"]


def single_fingers(device):
    return [device_item(device, device.width / device.fingers, 1, label="%s.%d" % (device.name, finger))
            for finger in range(device.fingers)]


def rail_of(kind):
    return "VSSA" if kind == "nmos" else "VDDA"


def cross_quad(devices):
    """Two rows, each device's halves on opposite corners, dummies at the ends.

    The two devices of one output sit side by side, the right one mirrored,
    so their drains face each other and the output net stays short. Every
    device has one half in each orientation."""
    order = [device for name in ("xminp", "xmdacl", "xmdacr", "xminn")
             for device in devices if device.top == name]
    order += [device for device in devices if device not in order]
    parts = [halves(device) for device in order]
    upper = [pair[0] for pair in parts]
    lower = [pair[1] for pair in reversed(parts)]
    rows = []
    for row in (upper, lower):
        for index, item in enumerate(row):
            item.mirror = index % 2 == 1
        rail = rail_of(row[0].kind)
        rows.append([dummy_of(row[0], rail)] + row + [dummy_of(row[-1], rail)])
    return rows


def mirrored_row(devices):
    """Left devices, the unpaired ones, then right devices as their mirror image, dummies at the ends."""
    names = {device.top for device in devices}
    order = mirrored(devices)
    items = [device_item(device) for device in order]
    for item, device in zip(items, order):
        # an unpaired device between the halves turns its right-hand terminal to the left-hand side
        item.mirror = is_right(device, names) or device.nets["s"] in RIGHT_NETS
    ends = [dummy_of(single_fingers(device)[0], rail_of(device.kind)) for device in (order[0], order[-1])]
    ends[1].mirror = True
    return [[ends[0]] + items + [ends[1]]]


def wrap(items, dummies=False, limit=ROW_WIDTH):
    rows = []
    row = []
    width = 0
    for item in items:
        estimate = estimate_width(item)
        if row and width + estimate > limit:
            rows.append(row)
            row, width = [], 0
        row.append(item)
        width += estimate + DEVICE_GAP
    if row:
        rows.append(row)
    if dummies:
        rows = [[dummy_of(row[0], rail_of(row[0].kind))] + row + [dummy_of(row[-1], rail_of(row[-1].kind))]
                for row in rows]
    return rows


def estimate_width(item):
    length = float(item.params["l"][:-1]) * 1000
    fingers = int(item.params["ng"])
    return int(fingers * (length + 380) + 300)


def partner(device, names):
    base = device.top.rstrip("0123456789")
    digits = device.top[len(base):]
    if base[-1:] not in ("l", "r"):
        return None
    other = base[:-1] + ("r" if base[-1] == "l" else "l") + digits
    return other if other in names else None


def mirrored(devices):
    """Left-hand devices from the outside in, then the unpaired ones, then right-hand ones from the inside out."""
    names = {device.top for device in devices}
    left = [device for device in devices if partner(device, names) and device.top.rstrip("0123456789")[-1] == "l"]
    right = [device for device in devices if partner(device, names) and device not in left]
    centre = [device for device in devices if device not in left and device not in right]
    return list(reversed(left)) + centre + right


def is_right(device, names):
    return bool(partner(device, names)) and device.top.rstrip("0123456789")[-1] == "r"


def columns(devices, key, order=(), symmetric=False, limit=ROW_WIDTH):
    """NMOS and PMOS of one column sit above each other, so a gate's input and output stay local.

    A symmetric cluster is one row pair whose right half mirrors its left half
    about the middle column."""
    grouped = {}
    for device in devices:
        grouped.setdefault(key(device), []).append(device)
    keys = [name for name in order if name in grouped]
    keys += [name for name in grouped if name not in keys]
    pairs = []
    width = 0
    for position, name in enumerate(keys):
        members = mirrored(grouped[name])
        names = {device.top for device in members}
        column = {}
        for kind in ("nmos", "pmos"):
            items = []
            for device in members:
                if device.kind != kind:
                    continue
                item = device_item(device)
                item.mirror = is_right(device, names)
                items.append(item)
            if symmetric and position > len(keys) // 2:
                items.reverse()
                for item in items:
                    item.mirror = True
            column[kind] = items
        estimate = max(sum(estimate_width(item) + DEVICE_GAP for item in items) for items in column.values())
        if not pairs or (width and width + estimate > limit and not symmetric):
            pairs.append([])
            width = 0
        pairs[-1].append(column)
        width += estimate
    rows = []
    for pair in pairs:
        marker = Cluster(symmetric)
        for kind in ("nmos", "pmos"):
            row = []
            for index, column in enumerate(pair):
                for item in column[kind]:
                    item.column = (marker, index)
                    row.append(item)
            if row:
                rows.append((kind, row))
    return rows


class Cluster:
    def __init__(self, symmetric):
        self.symmetric = symmetric


def logic_key(device):
    return "strongarm" if device.top.startswith("xml") else device.top


# Each half of the StrongARM has its own set-reset gate and output stage on
# its own side, mirrored about the tail.
LATCH_ORDER = ["xout", "xnorq", "xresetinv", "strongarm", "xsetinv", "xnorqb", "xoutdummy"]


def logic_order(devices):
    """The enable inverter, then the equaliser in signal order, however many delay stages it has."""
    stages = sorted({device.top for device in devices if re.match(r"xeqd\d+$", device.top)},
                    key=lambda name: int(name[len("xeqd"):]))
    return ["xenb", "xeqlb"] + stages + ["xeqnand"]


def switch_key(device):
    if device.top.startswith("xsw"):
        return "/".join(device.name.split("/")[:2])
    return device.top


# The two switches of each input side by side, and the DAC switches in the
# order of the hold switches two columns to the right, so that every gate
# net spans four columns and each hold net meets the same neighbours as its
# DAC counterpart. The crossbar's control gates flank them, the straight
# pair's on the left and the cross pair's on the right.
INTERCHANGE_ORDER = ["xflipb", "xstraightnor", "xstraightoff", "xstraighton",
                     "xswhold/xstraighta", "xswhold/xcrossa", "xswdac/xstraighta", "xswdac/xcrossa",
                     "xswhold/xcrossb", "xswhold/xstraightb", "xswdac/xcrossb", "xswdac/xstraightb",
                     "xcrosson", "xcrossoff", "xcrossnor"]

GROUPS = [
    ("input", re.compile(r"^xm(inp|inn|dacl|dacr)$"), cross_quad),
    ("interchange", re.compile(r"^x(sw(hold|dac)|flipb|(straight|cross)(nor|off|on))$"),
     lambda devices: columns(devices, switch_key, INTERCHANGE_ORDER, limit=2 * ROW_WIDTH)),
    ("tail", re.compile(r"^xm(tail|bleedref|trimref)"), None),
    ("load", re.compile(r"^xm(diode[lr]|cross[lr]|bleed[lr]|eq)$"), mirrored_row),
    ("trimbias", re.compile(r"^xm(trimdiode|trimmirror|trimoff|cascoff|unitoff)$"),
     lambda devices: columns(devices, lambda device: device.top)),
    ("trim", re.compile(r"^xu"), None),
    ("cascode", re.compile(r"^xcasc"), None),
    ("steer", re.compile(r"^xsteer"), mirrored_row),
    ("switch", re.compile(r"^x(trimb|testb|flipd)"), lambda devices: columns(devices, lambda device: device.top)),
    ("latch", re.compile(r"^x(ml|set|reset|nor|out)"),
     lambda devices: columns(devices, logic_key, LATCH_ORDER, symmetric=True)),
    ("logic", re.compile(r""), lambda devices: columns(devices, logic_key, logic_order(devices))),
]

MIXED = ("interchange", "trimbias", "switch", "latch", "logic")

# bottom to top, so that the preamplifier outputs cross the fewest rows
STACK = ["switch", "tail", "trimbias", "trim", "cascode", "steer", "interchange", "input", "load", "latch", "logic"]


def plan_rows(devices):
    rows = []
    for name, pattern, rule in GROUPS:
        members = [device for device in devices if pattern.search(device.top) and not device.placed]
        for device in members:
            device.placed = True
        if name in MIXED:
            rows += [(name, kind, row) for kind, row in rule(members)]
            continue
        for kind in ("nmos", "pmos"):
            group = [device for device in members if device.kind == kind]
            if not group:
                continue
            if rule is not None:
                rows += [(name, kind, row) for row in rule(group)]
            else:
                dummies = name in ("trim", "tail", "cascode")
                rows += [(name, kind, row) for row in wrap([device_item(device) for device in group], dummies)]
    return sorted(rows, key=lambda row: STACK.index(row[0]))


def align(drawing, rows):
    """Gives every column the same place in each row of its pair, its content centred in it.

    Returns the width of each cluster from its first tap to its last."""
    used = {}
    widths = {}
    for _, kind, row in rows:
        for item in row:
            if item.column is None:
                continue
            cell, _ = drawing.pcell(item.kind, item.params)
            key = (item.column, kind)
            used[key] = used.get(key, -DEVICE_GAP) + cell.bbox().width() + DEVICE_GAP
            widths[item.column] = max(widths.get(item.column, 0), used[key])
    count = {}
    for marker, index in widths:
        count[marker] = max(count.get(marker, 0), index + 1)
    for marker, index in list(widths):
        if marker.symmetric:
            other = (marker, count[marker] - 1 - index)
            widths[(marker, index)] = widths[other] = max(widths[(marker, index)], widths[other])
    starts = {}
    position = {}
    for column in sorted(widths, key=lambda column: column[1]):
        marker = column[0]
        start = position.get(marker, TAP_ROOM)
        starts[column] = start
        position[marker] = start + widths[column] + DEVICE_GAP
    for _, kind, row in rows:
        for item in row:
            if item.column is not None:
                item.x = starts[item.column] + snap((widths[item.column] - used[(item.column, kind)]) // 2)
    return {marker: end - DEVICE_GAP + TAP_ROOM for marker, end in position.items()}


# drawing

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.layer = {name: self.layout.layer(*numbers) for name, numbers in LAYERS.items()}
        self.cells = {}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layer[layer]).insert(db.Box(int(left), int(bottom), int(right), int(top)))

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(kind, LIBRARY, params)
            if cell is None:
                raise RuntimeError("PCell %s missing from %s" % (kind, LIBRARY))
            self.cells[key] = (cell, self.terminals(cell, kind))
        return self.cells[key]

    def terminals(self, cell, kind):
        def boxes(layer):
            found = set()
            shapes = cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))
            while not shapes.at_end():
                if shapes.shape().is_box() or shapes.shape().is_polygon():
                    found.add(shapes.shape().bbox().transformed(shapes.trans()))
                shapes.next()
            return sorted(found, key=lambda box: (box.left, box.bottom))
        metal = boxes("metal1")
        if kind in ("ptap1", "ntap1"):
            whole = db.Box()
            for box in metal:
                whole += box
            return {"taps": [whole], "strips": [], "gates": []}
        return {"taps": [], "strips": metal, "gates": boxes("gatpoly")}

    def via(self, name, x, y):
        half = VIA // 2
        self.box(name, x - half, y - half, x + half, y + half)

    def pad(self, layer, x, y):
        half = PAD // 2
        self.box(layer, x - half, y - half, x + half, y + half)


def row_sequence(drawing, row, tap_kind, start=0):
    """Items and taps of one row with their left edges, from start."""
    since_tap = None
    sequence = []
    aligned = any(item.x is not None for item in row)
    for item in row:
        if since_tap is None or (since_tap > TAP_EVERY and not aligned):
            sequence.append(None)
            since_tap = 0
        sequence.append(item)
        since_tap += estimate_width(item) + DEVICE_GAP
    sequence.append(None)

    placed = []
    x = start
    for item in sequence:
        if item is None:
            kind = tap_kind
            params = {"w": "1u", "l": "1u"} if tap_kind == "ntap1" else {}
            nets = {"b": "VSSA" if tap_kind == "ptap1" else "VDDA"}
        else:
            kind, params, nets = item.kind, item.params, item.nets
            if item.x is not None:
                x = max(x, start + item.x)
        cell, _ = drawing.pcell(kind, params)
        placed.append((item, kind, params, nets, x))
        x += cell.bbox().width() + DEVICE_GAP
    return placed, x - DEVICE_GAP - start


def place_row(drawing, row, base_y, tap_kind, start=0):
    """Places one row from x = start and returns its drops and extent."""
    placed = []
    drops_up = []
    drops_down = []
    low = base_y
    high = base_y
    for item, kind, params, nets, x in row_sequence(drawing, row, tap_kind, start)[0]:
        what = "tap" if item is None else "item"
        cell, terminals = drawing.pcell(kind, params)
        bbox = cell.bbox()
        if what == "item" and item.mirror:
            trans = db.Trans(db.Trans.M90, db.Vector(x + bbox.right, base_y))
        else:
            trans = db.Trans(db.Vector(x - bbox.left, base_y))
        drawing.top.insert(db.CellInstArray(cell.cell_index(), trans))
        placed.append(bbox.transformed(trans))
        low = min(low, bbox.bottom + base_y)
        high = max(high, bbox.top + base_y)

        for box in terminals["taps"]:
            center = box.transformed(trans).center()
            drops_up.append(tie_drop(drawing, kind, center.x, center.y, nets["b"]))

        for index, box in enumerate(terminals["strips"]):
            box = box.transformed(trans)
            center_x = box.center().x
            if box.height() >= PAD + 50:
                pad_y = box.top - PAD // 2
                drawing.pad("metal1", center_x, pad_y)
            else:
                # a short strip and a square pad stay under the Metal1 minimum area, so lengthen it upwards
                pad_y = box.center().y
                drawing.box("metal1", center_x - PAD // 2, pad_y - PAD // 2, center_x + PAD // 2, pad_y + PAD // 2 + 50)
            drawing.via("via1", center_x, pad_y)
            drawing.pad("metal2", center_x, pad_y)
            drops_up.append((center_x, pad_y, nets["s"] if index % 2 == 0 else nets["d"]))

        gates = sorted((box.transformed(trans) for box in terminals["gates"]), key=lambda box: box.left)
        if gates:
            gate_bottom = min(box.bottom for box in gates)
            contact_x = (gates[-1] if what == "item" and item.mirror else gates[0]).center().x
            reach = CONT // 2 + 70
            left = min(gates[0].left, contact_x - reach)
            right = max(gates[-1].right, contact_x + reach)
            drawing.box("gatpoly", left, gate_bottom - 400, right, gate_bottom)
            drawing.box("cont", contact_x - CONT // 2, gate_bottom - 330, contact_x + CONT // 2, gate_bottom - 170)
            drawing.box("metal1", contact_x - PAD // 2, gate_bottom - 440, contact_x + PAD // 2, gate_bottom - 100)
            pad_y = gate_bottom - 270
            drawing.via("via1", contact_x, pad_y)
            drawing.pad("metal2", contact_x, pad_y)
            drops_down.append((contact_x, pad_y, nets["g"]))
            low = min(low, gate_bottom - 440)
    left = min(box.left for box in placed)
    right = max(box.right for box in placed)
    ring = guard_ring(drawing, tap_kind, left, low, right, high, "VSSA" if tap_kind == "ptap1" else "VDDA")
    drops_up.append(ring[4])
    return drops_up, drops_down, ring[1], ring[3], ring[2], placed


def tie_drop(drawing, kind, x, y, net):
    """Via1 and Metal2 pad on a well or substrate tie, returned as a drop."""
    drawing.via("via1", x, y)
    drawing.pad("metal2", x, y)
    return (x, y, net)


def guard_ring(drawing, tap_kind, left, bottom, right, top, net):
    """Contacted active ring around a row, p+ in the substrate or n+ in the well."""
    half = RING_WIDTH // 2
    inner = (left - RING_SPACE, bottom - RING_SPACE, right + RING_SPACE, top + RING_SPACE)
    line = (inner[0] - half, inner[1] - half, inner[2] + half, inner[3] + half)
    sides = [
        (line[0] - half, line[1] - half, line[2] + half, line[1] + half),
        (line[0] - half, line[3] - half, line[2] + half, line[3] + half),
        (line[0] - half, line[1] + half, line[0] + half, line[3] - half),
        (line[2] - half, line[1] + half, line[2] + half, line[3] - half),
    ]
    metal_half = RING_METAL // 2
    for box in sides:
        drawing.box("activ", *box)
        if tap_kind == "ptap1":
            drawing.box("psd", box[0] - 30, box[1] - 30, box[2] + 30, box[3] + 30)
    for box in (
        (line[0] - metal_half, line[1] - metal_half, line[2] + metal_half, line[1] + metal_half),
        (line[0] - metal_half, line[3] - metal_half, line[2] + metal_half, line[3] + metal_half),
        (line[0] - metal_half, line[1] - metal_half, line[0] + metal_half, line[3] + metal_half),
        (line[2] - metal_half, line[1] - metal_half, line[2] + metal_half, line[3] + metal_half),
    ):
        drawing.box("metal1", *box)
    half_cont = CONT // 2
    for y in (line[1], line[3]):
        x = line[0] + RING_CORNER
        while x <= line[2] - RING_CORNER:
            drawing.box("cont", x - half_cont, y - half_cont, x + half_cont, y + half_cont)
            x += RING_CONT_PITCH
    for x in (line[0], line[2]):
        y = line[1] + RING_CORNER
        while y <= line[3] - RING_CORNER:
            drawing.box("cont", x - half_cont, y - half_cont, x + half_cont, y + half_cont)
            y += RING_CONT_PITCH
    drawing.pad("metal1", line[0], line[3])
    drop = tie_drop(drawing, tap_kind, line[0], line[3], net)
    outer = (line[0] - half, line[1] - half, line[2] + half, line[3] + PAD // 2)
    return outer + (drop,)


# nets whose wiring capacitance slows the preamplifier and latch, nearest their rows and placed first
SENSITIVE = ["outl", "outr", "decl", "decr", "xl", "xr", "eqd1", "eqd2", "eqd3", "eqd4", "eq_b", "latch_b",
             "reset", "set", "held", "held_bar", "cs", "pbias"]

# Complementary nets, left-hand one first. Each pair is drawn as mirror
# images about x = 0 wherever the rows allow it.
PAIRS = [("outl", "outr"), ("decl", "decr"), ("xl", "xr"), ("reset", "set"), ("held", "held_bar"),
         ("gate_inp", "gate_inn"), ("gate_dacl", "gate_dacr")]
RIGHT_NETS = {right for _, right in PAIRS}


def rank(net):
    return SENSITIVE.index(net) if net in SENSITIVE else len(SENSITIVE)


def track_order(drops, farther=None):
    """Tracks from the row outwards: a net, a pair of nets sharing a track, or None for an empty one.

    Each sensitive net has an empty track on its far side. A pair whose
    terminals lie on opposite sides of x = 0 shares one track. Otherwise its
    two nets are one empty track apart, between empty tracks, and the net that
    has so far had the longer Metal2 risers in total takes the nearer track
    (farther counts them)."""
    first = {}
    xs = {}
    count = {}
    for x, _, net in drops:
        first[net] = min(first.get(net, x), x)
        xs.setdefault(net, []).append(x)
        count[net] = count.get(net, 0) + 1
    order = []
    done = set()
    for net in sorted(first, key=lambda net: (rank(net), first[net], net)):
        if net in done:
            continue
        done.add(net)
        pair = next((pair for pair in PAIRS if net in pair and all(other in first for other in pair)), None)
        if pair is None:
            order.append(net)
            if net in SENSITIVE:
                order.append(None)
            continue
        done.update(pair)
        if order and order[-1] is not None:
            order.append(None)
        left, right = pair
        if max(xs[left]) <= -PITCH and min(xs[right]) >= PITCH:
            order += [pair, None]
            continue
        near, far = pair
        if farther is not None:
            if farther.get(near, 0) < farther.get(far, 0):
                near, far = far, near
            farther[far] = farther.get(far, 0) + count[far]
        order += [near, None, far, None]
    while order and order[-1] is None:
        order.pop()
    return order


# Above each interchange row the four inputs share the first track in
# separate pieces, and the gate nets follow one a track. The PMOS channel
# exchanges each hold gate with its DAC counterpart, so that over both
# channels every hold net has the same riser lengths and neighbours as its
# DAC counterpart.
INTERCHANGE_TRACKS = {
    "nmos": [("INP", "DACN", "INN", "DACP"), "gate_inp", None, "gate_dacl", None, "gate_inn", None, "gate_dacr"],
    "pmos": [("INP", "DACN", "INN", "DACP"), "gate_dacl", None, "gate_inp", None, "gate_dacr", None, "gate_inn"],
}


def interchange_tracks(drops, kind):
    order = list(INTERCHANGE_TRACKS[kind])
    listed = {net for entry in order for net in (entry if isinstance(entry, tuple) else (entry,))}
    rest = [drop for drop in drops if drop[2] not in listed]
    return order + [None] + track_order(rest)


def track_map(order, first, step):
    tracks = {}
    for index, entry in enumerate(order):
        for net in (entry if isinstance(entry, tuple) else (entry,)):
            if net:
                tracks[net] = first + index * step
    return tracks


# The hold gate and its DAC counterpart flank the output jumper at equal
# distances. Their coupling to the output is multiplied by the preamplifier's
# gain, and 3.0 fF on gate_inp against 1.0 fF on gate_dacl moved the hold to
# DAC gain ratio by 0.14%.
FLANKS = {"outl": ("gate_inp", "gate_dacl")}

# Jumpers that keep 4.8 um from every other one. The DACP jumper at 1.3 um
# from dac_straight took 1.4 fF more from it than DACN, and the swap moved the
# DAC top-plate difference by 0.48 mV.
QUIET = {"INP", "INN", "DACP", "DACN"}

# A net that switches under both halves of a mirrored cluster gets two
# jumpers, mirrored. With one jumper the strobe coupled 0.53 fF to xl against
# 0.12 fF to xr, and the latch at ff_hot decided 0.25 LSB the wrong way.
TWINS = {"LATCH"}


def jumper_columns(nets, drop_xs, track_ys):
    """One vertical Metal4 jumper a net, as near the middle of its terminals as the others leave room.

    The two nets of a pair take mirrored places."""
    taken = []
    placed = {}

    flanking = {net for sides in FLANKS.values() for side in sides for pair in PAIRS if side in pair for net in pair}

    def space(net, name):
        if net in QUIET or name in QUIET:
            return 8 * PITCH
        if net in flanking or name in flanking:
            return 4 * PITCH
        return PITCH * (2 if net in SENSITIVE or name in SENSITIVE else 1)

    def free(x, low, high, net):
        return all(abs(x - other) >= space(net, name) or low > top + PITCH or high < bottom - PITCH
                   for other, bottom, top, name in taken)

    def middle(net):
        xs = sorted(drop_xs[net])
        return snap(xs[len(xs) // 2])

    def flank(centre, sides):
        """The two side nets at equal distances either side of the centre net, their mates mirrored."""
        mates = [next(b if a == side else a for a, b in PAIRS if side in (a, b)) for side in sides]
        spans = [(min(track_ys[net]), max(track_ys[net])) for net in list(sides) + mates]

        def clear(x, low, high):
            return all(abs(x - other) >= 3 * PITCH or low > top + PITCH or high < bottom - PITCH
                       for other, bottom, top, _ in taken)

        for distance in range(4 * PITCH, 100 * PITCH, PITCH):
            xs = [placed[centre] - distance, placed[centre] + distance]
            xs += [-x for x in xs]
            if all(clear(x, low, high) for x, (low, high) in zip(xs, spans)):
                break
        for x, (low, high), net in zip(xs, spans, list(sides) + mates):
            taken.append((x, low, high, net))
            placed[net] = x

    for net in sorted(nets, key=lambda net: (rank(net), max(track_ys[net]) - min(track_ys[net]), net)):
        if net in placed:
            continue
        pair = next((pair for pair in PAIRS if pair[0] == net or pair[1] == net), None)
        mate = None
        if pair and all(other in nets for other in pair):
            mate = pair[1] if net == pair[0] else pair[0]
        low, high = min(track_ys[net]), max(track_ys[net])
        want = middle(net)
        if net in TWINS:
            for step in range(10000):
                x = -PITCH - step * PITCH
                if free(x, low, high, net) and free(-x, low, high, net):
                    break
            taken += [(x, low, high, net), (-x, low, high, net)]
            placed[net] = x
            continue
        if mate:
            want = snap((want - middle(mate)) // 2)
            want = min(want, -PITCH) if net == pair[0] else max(want, PITCH)
            low, high = min(low, min(track_ys[mate])), max(high, max(track_ys[mate]))
        for step in range(10000):
            x = want + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
            if not free(x, low, high, net):
                continue
            if mate is None:
                break
            if (x <= -PITCH if net == pair[0] else x >= PITCH) and free(-x, low, high, mate):
                break
        taken.append((x, min(track_ys[net]), max(track_ys[net]), net))
        placed[net] = x
        if mate:
            taken.append((-x, min(track_ys[mate]), max(track_ys[mate]), mate))
            placed[mate] = -x
        if net in FLANKS and all(other in nets for other in FLANKS[net]):
            flank(net, FLANKS[net])
    return placed


def draw(out_path, netlist=NETLIST):
    subcircuits = read_subcircuits(netlist)
    if TOP not in subcircuits:
        raise SystemExit("%s: no subcircuit %s" % (netlist, TOP))
    ports = subcircuits[TOP]["ports"]
    devices = flatten(subcircuits, TOP)
    for device in devices:
        device.placed = False
    rows = plan_rows(devices)

    drawing = Drawing()
    clusters = align(drawing, rows)

    # every row centred on x = 0, a cluster's rows by its columns
    starts = []
    for name, kind, row in rows:
        marker = next((item.column[0] for item in row if item.column is not None), None)
        width = clusters[marker] if marker else row_sequence(drawing, row, "ptap1" if kind == "nmos" else "ntap1")[1]
        starts.append(-snap(width // 2))

    channels = []
    farther = {}
    y = 0
    for (name, kind, row), start in zip(rows, starts):
        tap_kind = "ptap1" if kind == "nmos" else "ntap1"
        # room below the row for its gate tracks
        gate_tracks = track_order([(0, 0, item.nets["g"]) for item in row])
        base = y + CHANNEL_MARGIN + len(gate_tracks) * PITCH + CHANNEL_MARGIN + 700 + RING_SPACE + RING_WIDTH
        drops_up, drops_down, low, high, right, placed = place_row(drawing, row, base, tap_kind, start)

        down_nets = track_order(drops_down, farther)
        tracks = track_map(down_nets, low - CHANNEL_MARGIN, -PITCH)
        channels.append((drops_down, tracks, -1))
        if name == "interchange":
            up_nets = interchange_tracks(drops_up, kind)
        else:
            up_nets = track_order(drops_up, farther)
        top_track = high + CHANNEL_MARGIN
        tracks = track_map(up_nets, top_track, PITCH)
        channels.append((drops_up, tracks, 1))

        if kind == "pmos":
            drawing.box("nwell", start - RING_SPACE - RING_WIDTH - WELL_OVER_RING, low - WELL_OVER_RING,
                        right + WELL_OVER_RING, high + WELL_OVER_RING)
        y = top_track + max(len(up_nets) - 1, 0) * PITCH + LINE // 2 + ROW_GAP

    # Every terminal rises on Metal2 to its net's Metal3 track in the channel
    # beside its row, and a net in more than one channel joins its tracks with
    # a Metal4 jumper near its terminals. We read placement and routing from
    # the netlist only, so a re-sized schematic is drawn again without edits.
    spans = {}
    track_ys = {}
    drop_xs = {}
    for drops, tracks, direction in channels:
        for x, pad_y, net in drops:
            track_y = tracks[net]
            if direction > 0:
                drawing.box("metal2", x - LINE // 2, pad_y - PAD // 2, x + LINE // 2, track_y + LINE // 2)
            else:
                drawing.box("metal2", x - LINE // 2, track_y - LINE // 2, x + LINE // 2, pad_y + PAD // 2)
            drawing.via("via2", x, track_y)
            key = (net, track_y)
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))
            drop_xs.setdefault(net, []).append(x)
        for net, track_y in tracks.items():
            track_ys.setdefault(net, []).append(track_y)

    missing = [port for port in ports if port not in track_ys]
    if missing:
        raise SystemExit("%s: ports with no terminal: %s" % (netlist, " ".join(missing)))
    jumper_nets = [net for net in track_ys if len(track_ys[net]) > 1 or net in ports]
    jumper_x = jumper_columns(jumper_nets, drop_xs, track_ys)
    jumper_xs = {net: [x, -x] if net in TWINS else [x] for net, x in jumper_x.items()}
    for (net, track_y), (low, high) in spans.items():
        if net in jumper_xs:
            spans[(net, track_y)] = (min([low] + jumper_xs[net]), max([high] + jumper_xs[net]))
            for x in jumper_xs[net]:
                drawing.via("via3", x, track_y)

    # the two tracks of a pair in one channel run over the same, mirrored extent
    for _, tracks, _ in channels:
        for left, right in PAIRS:
            if left in tracks and right in tracks and tracks[left] != tracks[right]:
                keys = [(left, tracks[left]), (right, tracks[right])]
                low = min(min(spans[key][0] for key in keys), -max(spans[key][1] for key in keys))
                for key in keys:
                    spans[key] = (low, -low)

    for (net, track_y), (low, high) in spans.items():
        # a short track grows away from x = 0, where the other net of a shared track may end
        if high - low < 1000 and low + high < 0:
            spans[(net, track_y)] = (high - 1000, high)
        elif high - low < 1000:
            spans[(net, track_y)] = (low, low + 1000)

    # nets sharing a track must keep their pieces apart
    by_track = {}
    for (net, track_y), (low, high) in spans.items():
        by_track.setdefault(track_y, []).append((low, high, net))
    for track_y, pieces in by_track.items():
        pieces.sort()
        for (_, high, net), (low, _, other) in zip(pieces, pieces[1:]):
            if low - high < PITCH:
                raise SystemExit("%s and %s meet on the track at y = %d nm" % (net, other, track_y))

    for (net, track_y), (low, high) in spans.items():
        drawing.box("metal3", low - LINE // 2, track_y - LINE // 2, high + LINE // 2, track_y + LINE // 2)
    for net, x in jumper_x.items():
        ys = track_ys[net]
        low, high = min(ys), max(ys)
        if high - low < 1000:
            high = low + 1000
        for twin in jumper_xs[net][1:]:
            drawing.box("metal4", twin - LINE // 2, low - LINE // 2, twin + LINE // 2, high + LINE // 2)
        box = (x - LINE // 2, low - LINE // 2, x + LINE // 2, high + LINE // 2)
        drawing.box("metal4", *box)
        if net in ports:
            drawing.box("metal4_pin", *box)
            drawing.top.shapes(drawing.layer["metal4_pin"]).insert(
                db.Text(net, db.Trans(db.Vector(x, (low + high) // 2))))

    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(out_path, options)
    return drawing


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: comparator.py OUT.gds [--png OUT.png]")
    drawing = draw(argv[1])
    box = drawing.top.dbbox()
    print("%s: %.2f x %.2f um, %.0f um2" % (argv[1], box.width(), box.height(), box.width() * box.height()))
    if "--png" in argv:
        import plot
        plot.render(argv[1], argv[argv.index("--png") + 1])


if __name__ == "__main__":
    main(sys.argv)
