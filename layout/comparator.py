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

class Item:
    """One PCell instance: a device, a part of one, a dummy or a tap."""

    def __init__(self, kind, params, nets, label):
        self.kind = kind
        self.params = params
        self.nets = nets
        self.label = label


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
    """Two rows, each device's halves on opposite corners, dummies at the ends."""
    order = [device for name in ("xminp", "xminn", "xmdacl", "xmdacr")
             for device in devices if device.top == name]
    order += [device for device in devices if device not in order]
    parts = [halves(device) for device in order]
    upper = [pair[0] for pair in parts]
    lower = [pair[1] for pair in reversed(parts)]
    rows = []
    for row in (upper, lower):
        rail = rail_of(row[0].kind)
        rows.append([dummy_of(row[0], rail)] + row + [dummy_of(row[-1], rail)])
    return rows


def interdigitated(devices):
    """Left and right partners alternate finger by finger, dummies at the ends."""
    by_name = {device.top: device for device in devices}
    used = set()
    sequence = []
    for device in devices:
        if device.top in used:
            continue
        partner = None
        if device.top[-1] in "lr":
            other = device.top[:-1] + ("r" if device.top[-1] == "l" else "l")
            partner = by_name.get(other) if other not in used else None
        used.add(device.top)
        if partner is None:
            sequence += single_fingers(device)
            continue
        used.add(partner.top)
        left, right = single_fingers(device), single_fingers(partner)
        for index in range(max(len(left), len(right))):
            sequence += left[index:index + 1] + right[index:index + 1]
    return wrap(sequence, dummies=True)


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


GROUPS = [
    ("input", re.compile(r"^xm(inp|inn|dacl|dacr)$"), cross_quad),
    ("load", re.compile(r"^xm(diode|cross|bleed)"), interdigitated),
    ("tail", re.compile(r"^xmtail"), None),
    ("trim", re.compile(r"^xu"), None),
    ("other", re.compile(r""), None),
]


STACK = ["trim", "tail", "input", "load", "other"]


def plan_rows(devices):
    rows = []
    for name, pattern, rule in GROUPS:
        members = [device for device in devices if pattern.search(device.top) and not device.placed]
        for device in members:
            device.placed = True
        for kind in ("nmos", "pmos"):
            group = [device for device in members if device.kind == kind]
            if not group:
                continue
            if rule is not None:
                rows += [(name, kind, row) for row in rule(group)]
            else:
                dummies = name in ("trim", "tail")
                rows += [(name, kind, row) for row in wrap([device_item(device) for device in group], dummies)]
    # the preamplifier outputs reach the input, load, steering and latch rows, so keep those together
    return sorted(rows, key=lambda row: STACK.index(row[0]))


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


def place_row(drawing, row, base_y, tap_kind):
    """Places one row from x = 0 and returns its drops and extent."""
    x = 0
    placed = []
    since_tap = None
    sequence = []
    for item in row:
        if since_tap is None or since_tap > TAP_EVERY:
            sequence.append(("tap", None))
            since_tap = 0
        sequence.append(("item", item))
        since_tap += estimate_width(item) + DEVICE_GAP
    sequence.append(("tap", None))

    drops_up = []
    drops_down = []
    low = base_y
    high = base_y
    for what, item in sequence:
        if what == "tap":
            kind = tap_kind
            params = {"w": "1u", "l": "1u"} if tap_kind == "ntap1" else {}
            nets = {"b": "VSSA" if tap_kind == "ptap1" else "VDDA"}
        else:
            kind, params, nets = item.kind, item.params, item.nets
        cell, terminals = drawing.pcell(kind, params)
        bbox = cell.bbox()
        shift = db.Vector(x - bbox.left, base_y)
        drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(shift)))
        placed.append(bbox.moved(shift))
        low = min(low, bbox.bottom + base_y)
        high = max(high, bbox.top + base_y)

        for box in terminals["taps"]:
            center = box.moved(shift).center()
            drops_up.append(tie_drop(drawing, kind, center.x, center.y, nets["b"]))

        for index, box in enumerate(terminals["strips"]):
            box = box.moved(shift)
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

        gates = [box.moved(shift) for box in terminals["gates"]]
        if gates:
            gate_bottom = min(box.bottom for box in gates)
            contact_x = gates[0].center().x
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
        x = max(box.right for box in placed) + DEVICE_GAP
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


# nets whose wiring capacitance slows the preamplifier and latch, given the tracks next to the rows
SENSITIVE = ["outl", "outr", "decl", "decr", "xl", "xr", "cs"]


def track_order(drops):
    first = {}
    for x, _, net in drops:
        first[net] = min(first.get(net, x), x)
    return sorted(first, key=lambda net: (net not in SENSITIVE, first[net], net))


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
    channels = []
    y = 0
    right_edge = 0
    for name, kind, row in rows:
        tap_kind = "ptap1" if kind == "nmos" else "ntap1"
        # room below the row for one gate track per net
        gate_nets = {item.nets["g"] for item in row}
        base = y + CHANNEL_MARGIN + len(gate_nets) * PITCH + CHANNEL_MARGIN + 700 + RING_SPACE + RING_WIDTH
        drops_up, drops_down, low, high, right, placed = place_row(drawing, row, base, tap_kind)
        right_edge = max(right_edge, right)

        down_nets = track_order(drops_down)
        tracks = {net: low - CHANNEL_MARGIN - index * PITCH for index, net in enumerate(down_nets)}
        channels.append((drops_down, tracks, -1))
        up_nets = track_order(drops_up)
        top_track = high + CHANNEL_MARGIN
        tracks = {net: top_track + index * PITCH for index, net in enumerate(up_nets)}
        channels.append((drops_up, tracks, 1))

        if kind == "pmos":
            drawing.box("nwell", -RING_SPACE - RING_WIDTH - WELL_OVER_RING, low - WELL_OVER_RING,
                        right + WELL_OVER_RING, high + WELL_OVER_RING)
        y = top_track + max(len(up_nets) - 1, 0) * PITCH + LINE // 2 + ROW_GAP

    # Every terminal rises on Metal2 to its net's Metal3 track in the channel
    # beside its row. We read placement and routing from the netlist only, so a
    # re-sized schematic is drawn again without edits.
    spans = {}
    track_ys = {}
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
        for net, track_y in tracks.items():
            track_ys.setdefault(net, []).append(track_y)

    # Metal4 trunks for nets that leave their channel and for every port
    trunk_nets = [net for net in sorted(track_ys, key=lambda net: (net not in SENSITIVE, net not in ports, net))
                  if len(track_ys[net]) > 1 or net in ports]
    trunk_nets += [port for port in ports if port not in trunk_nets]
    trunk_x = {net: right_edge + TRUNK_MARGIN + index * PITCH for index, net in enumerate(trunk_nets)}
    for (net, track_y), (low, high) in spans.items():
        if net in trunk_x:
            high = max(high, trunk_x[net])
            drawing.via("via3", trunk_x[net], track_y)
        if high - low < 1000:
            high = low + 1000
        drawing.box("metal3", low - LINE // 2, track_y - LINE // 2, high + LINE // 2, track_y + LINE // 2)
    top_y = y
    for net, x in trunk_x.items():
        ys = track_ys.get(net, [top_y])
        low, high = min(ys), max(ys)
        if high - low < 1000:
            high = low + 1000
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
