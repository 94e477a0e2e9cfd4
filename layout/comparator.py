import os
import re
import sys

import klayout.db as db

# MATCHED GROUPS
PAIRS = [
    ("XMpass_p", "XMpass_n"),
    ("XMxh_n", "XMyh_n"), ("XMxh_p", "XMyh_p"), ("XMxa_n", "XMya_n"), ("XMxa_p", "XMya_p"),
    ("XMn1", "XMn2"), ("XMp1", "XMp2"),
    ("XMl1", "XMl2"), ("XMl3", "XMl4"), ("XMl5", "XMl6"),
]

# Each capacitor is split into the units (columns, rows) named here; the pattern places them.
CAP_SPLIT = {"XCt1": (2, 2), "XCt2": (2, 2),
             "XCr1n": (1, 2), "XCr1p": (1, 2), "XCr2n": (1, 2), "XCr2p": (1, 2)}
CAP_PATTERN = [  # bottom row first, every pair centred on the array's middle
    ["XCr1n", "XCt1", "XCt2", "XCr2n"],
    ["XCr1p", "XCt2", "XCt1", "XCr2p"],
    ["XCr2p", "XCt1", "XCt2", "XCr1p"],
    ["XCr2n", "XCt2", "XCt1", "XCr1n"],
]

# Rows no longer than the capacitor array, so that few channels lie between it and its devices
ROW_LENGTH = 36.0

# DRAWING RULES IN USE (um)
GRID = 0.005
PAD_W = 0.29             # via landing, 0.19 via with 0.05 all round
PAD_H = 0.52             # M2 to M4 need 0.144 um2
VIA = 0.19
STRAP = 0.2
TRACK = 0.2
TRACK_PITCH = 0.6
TRUNK_PITCH = 0.9        # wider, because a trunk runs past many rows
GATE_CLEAR = 0.46        # gate strap to a source or drain landing
UNIT_GAP = 0.6           # last strap of a unit to the first of the next
CAP_STRAP_PITCH = 0.6
CAP_GAP_X = 2.0          # TopMetal1 space 1.64 and Metal5 plates
CAP_GAP_Y = 3.8          # holds the top-plate landing between two rows of plates
CAP_MARGIN_X = 1.8       # first strap inside a slot, keeps TopMetal1 over its own MIM

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def snap(value):
    return round(value / GRID) * GRID


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    suffix = match[2][:1].lower()
    return float(match[1]) * scale.get(suffix, 1.0)


# NETLIST
def read_netlist(path, name="comparator"):
    lines, joined = open(path).read().splitlines(), []
    for line in lines:
        line = line.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    ports, devices, inside = None, [], False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            if words[0][0].upper() != "X":
                raise ValueError(f"{words[0]}: only kit MOS and cap_cmim can be drawn")
            params = dict(word.split("=") for word in words if "=" in word)
            fields = [word for word in words[1:] if "=" not in word]
            model = fields[-1]
            if model in MOS:
                drain, gate, source, bulk = fields[:4]
                devices.append({"name": words[0], "kind": MOS[model], "d": drain, "g": gate, "s": source,
                                "b": bulk, "w": number(params["w"]) * 1e6, "l": number(params["l"]) * 1e6,
                                "ng": int(params.get("ng", 1)), "m": int(params.get("m", 1))})
            elif model == "cap_cmim":
                devices.append({"name": words[0], "kind": "cmim", "top": fields[0], "bottom": fields[1],
                                "w": number(params["w"]) * 1e6, "l": number(params["l"]) * 1e6,
                                "m": int(params.get("m", 1))})
            else:
                raise ValueError(f"{words[0]}: no PCell for {model}")
    if ports is None:
        raise ValueError(f"no subcircuit {name} in {path}")
    return ports, devices


class Drawing:
    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def variant(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}; is KLAYOUT_PATH set to the kit?")
            self.variants[key] = cell
        return self.variants[key]

    def pcell(self, name, x, y, **params):
        cell = self.variant(name, **params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def shapes(self, cell, layer):
        dbu = self.layout.dbu
        region = db.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        return sorted((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
                      for box in (polygon.bbox() for polygon in region.each()))

    def extent(self, cell, layer):
        box = db.Region(cell.begin_shapes_rec(self.index[layer])).bbox()
        dbu = self.layout.dbu
        return box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu

    def stack(self, x, y, lowest, highest="Metal3"):
        """Via stack with a landing on each metal from lowest to highest."""
        first, last = METALS.index(lowest), METALS.index(highest)
        for level in range(first, last + 1):
            self.square(METALS[level], x, y, PAD_W, PAD_H)
            if level < last:
                self.square(f"Via{level + 1}", x, y, VIA)


# TRANSISTOR ROWS
def mos_units(device, matched):
    """Splits a device into single-finger units; a matched device of one finger is halved when it can be."""
    count = device["ng"] * device["m"]
    width = device["w"] / device["ng"]
    least = 0.3 if device["kind"].endswith("HV") else 0.15
    half = width / 2
    if matched and count % 2 and half >= least and abs(half * 100 - round(half * 100)) < 1e-6:
        count, width = count * 2, half
    return [dict(device, w=snap(width)) for _ in range(count)]


def interleave(first, second):
    """ABBA order of two equal lists of units, or AB when each has one."""
    order = []
    for index, (a, b) in enumerate(zip(first, second)):
        order += [a, b] if index % 2 == 0 else [b, a]
    return order + first[len(second):] + second[len(first):]


def unit_geometry(drawing, unit):
    """Source, drain and gate strap offsets from the source column, and the finger, as the PCell draws them."""
    cell = drawing.variant(unit["kind"], w=f"{unit['w']:.3f}u", l=f"{unit['l']:.3f}u", ng=1)
    columns = [(left + right) / 2 for left, bottom, right, top in drawing.shapes(cell, "Metal1")]
    poly = drawing.extent(cell, "GatPoly")
    active = drawing.extent(cell, "Activ")
    source, drain = columns[0], columns[-1]
    gate = (drain - source) / 2 if (drain - source) / 2 >= GATE_CLEAR else drain - source + 0.5
    return {"cell": cell, "origin": source, "drain": snap(drain - source), "gate": snap(gate),
            "finger": (poly[0] - source, poly[2] - source), "active_top": active[3]}


def analog_nets(devices):
    """Nets on the matched pairs' sources and drains and on the capacitors, without the supplies."""
    by_name = {device["name"]: device for device in devices}
    nets = set()
    for pair in PAIRS:
        for name in pair:
            if name in by_name:
                nets |= {by_name[name]["d"], by_name[name]["s"]}
    for device in devices:
        if device["kind"] == "cmim":
            nets |= {device["top"], device["bottom"]}
    return nets - {device["b"] for device in devices if "b" in device}


def partners(devices):
    """Net of side 1 or 2 to (its side 1 name, side): nets that differ between the members of a pair,
    and NAME1 with NAME2."""
    by_name = {device["name"]: device for device in devices}
    partner = {}
    for first, second in PAIRS:
        if first in by_name and second in by_name:
            for terminal in ("d", "g", "s"):
                a, b = by_name[first][terminal], by_name[second][terminal]
                if a != b and a not in partner and b not in partner:
                    partner[a], partner[b] = (a, 1), (a, 2)
    nets = {net for device in devices for key, net in device.items() if key in ("d", "g", "s", "top", "bottom")}
    for net in sorted(nets):
        if net.endswith("1") and net[:-1] + "2" in nets and net not in partner:
            partner[net], partner[net[:-1] + "2"] = (net, 1), (net, 2)
    return partner


def mirror(partner):
    """Net to the net that plays its part on the other side."""
    other = {}
    for net, (base, side) in partner.items():
        for net_, (base_, side_) in partner.items():
            if base_ == base and side_ != side:
                other[net] = net_
    return lambda net: other.get(net, net)


def net_order(devices):
    """Sort key of the nets in a channel, bottom first: supplies, logic, then the analog nets of side 1,
    those of neither side and those of side 2 in mirror order, so that every analog net has the
    mirror of its partner's neighbours. The supplies' many straps then cross no track."""
    partner = partners(devices)
    supplies = {device["b"] for device in devices if "b" in device}
    analog = analog_nets(devices)
    bases = sorted({base for base, side in partner.values()})

    def key(net):
        if net in supplies:
            return 0, 0, 0, net
        if net not in analog and net not in partner:
            return 1, 0, 0, net
        base, side = partner.get(net, (net, 0))
        if side == 0:
            return 2, 1, 0, net
        return 2, 2 * (side - 1), bases.index(base) * (3 - 2 * side), net
    return key


def build_rows(drawing, devices, length_limit):
    """Rows from the bottom up: logic, then the matched pairs and their neighbours next to the capacitors."""
    mos = [device for device in devices if device["kind"] in ("nmos", "pmos", "nmosHV", "pmosHV")]
    by_name = {device["name"]: device for device in mos}
    analog = analog_nets(devices)
    matched = []
    for first, second in PAIRS:
        if first in by_name and second in by_name:
            a, b = by_name[first], by_name[second]
            if a["kind"] != b["kind"]:
                raise ValueError(f"{first} and {second} are not of one kind")
            matched.append((a["kind"], interleave(mos_units(a, True), mos_units(b, True))))
    paired = {name for pair in PAIRS for name in pair if all(member in by_name for member in pair)}
    rest = [device for device in mos if device["name"] not in paired]
    swap = mirror(partners(devices))
    near, done = [], set()
    for device in rest:
        if device["name"] in done or not {device["d"], device["g"], device["s"]} & analog:
            continue
        units = mos_units(device, False)
        done.add(device["name"])
        for other in rest:  # the device that does the same on the other side goes beside it
            if other["name"] not in done and other["kind"] == device["kind"] and \
                    (other["w"], other["l"]) == (device["w"], device["l"]) and \
                    all(other[t] == swap(device[t]) for t in ("d", "g", "s")) and \
                    any(other[t] != device[t] for t in ("d", "g", "s")):
                units += mos_units(other, False)
                done.add(other["name"])
                break
        near.append((device["kind"], units))
    logic = [(device["kind"], mos_units(device, False)) for device in rest
             if not {device["d"], device["g"], device["s"]} & analog]

    rows = []
    for items, kinds in ((logic, ("nmos", "pmos", "nmosHV", "pmosHV")),
                         (matched + near, ("nmosHV", "pmosHV", "nmos", "pmos"))):
        for kind in kinds:
            row, length = [], 0.0
            for item_kind, units in items:
                if item_kind != kind:
                    continue
                size = 0.0
                for unit in units:
                    shape = unit_geometry(drawing, unit)
                    size += max(shape["drain"], shape["gate"]) + UNIT_GAP
                if row and length + size > length_limit:
                    rows.append((kind, row))
                    row, length = [], 0.0
                row += units
                length += size
            if row:
                rows.append((kind, row))
    return rows


def draw_row(drawing, kind, units, y0, pins):
    """Draws one row from y0 up: tap, units, gate contacts. Returns the row's top."""
    well = kind.startswith("pmos")
    tap_height = 1.0 if well else 0.5
    x = 0.6
    placements = []
    for unit in units:
        shape = unit_geometry(drawing, unit)
        placements.append((unit, shape, x))
        x += max(shape["drain"], shape["gate"]) + UNIT_GAP
    length = x

    # tap along the row, strapped at its left end
    tap = drawing.pcell("ntap1" if well else "ptap1", -0.3, y0, w=f"{snap(length + 0.3):.3f}u",
                        l=f"{tap_height}u")
    tap_net = units[0]["b"]
    if any(unit["b"] != tap_net for unit in units):
        raise ValueError(f"{kind} row: every body must be on {tap_net}")
    drawing.stack(0.0, y0 + tap_height / 2, "Metal1")
    pins.append((tap_net, 0.0, y0 + tap_height / 2))

    active_y = y0 + tap_height + 0.7
    top = active_y
    for unit, shape, ux in placements:
        drawing.top.insert(db.DCellInstArray(shape["cell"].cell_index(),
                                             db.DTrans(snap(ux - shape["origin"]), snap(active_y))))
        active_top = active_y + shape["active_top"]

        # source and drain landings on the first contact
        for offset, net in ((0.0, unit["s"]), (shape["drain"], unit["d"])):
            drawing.stack(ux + offset, active_y + 0.15, "Metal1")
            pins.append((net, ux + offset, active_y + 0.15))

        # gate contact above the active area, beside the drain for a short gate
        left, right = ux + shape["finger"][0], ux + shape["finger"][1]
        gx = ux + shape["gate"]
        drawing.box("GatPoly", left, active_top, right, active_top + 0.48)
        drawing.box("GatPoly", min(left, gx - 0.15), active_top + 0.1, max(right, gx + 0.15), active_top + 0.48)
        drawing.square("Cont", gx, active_top + 0.33, 0.16)
        drawing.stack(gx, active_top + 0.33, "Metal1")
        pins.append((unit["g"], gx, active_top + 0.33))
        top = max(top, active_top + 0.6)

    if well:
        drawing.box("NWell", -0.9, y0 - 0.5, length + 0.5, top + 0.1)
    if kind.endswith("HV"):
        drawing.box("ThickGateOx", -0.9, y0 - 0.5, length + 0.5, top + 0.1)
    return top, length


# CAPACITOR ARRAY
def build_array(devices):
    caps = {device["name"]: device for device in devices if device["kind"] == "cmim"}
    pattern = [list(row) for row in CAP_PATTERN]
    named = {name for row in pattern for name in row}
    extra = [name for name in caps if name not in named]
    width = max(len(row) for row in pattern)
    for name in extra:  # a capacitor that no pattern names gets its own slots
        split = CAP_SPLIT.get(name, (1, 1))
        units = [name] * (split[0] * split[1])
        while units:
            pattern.append(units[:width])
            units = units[width:]
    units = {}
    for name, device in caps.items():
        columns, rows = CAP_SPLIT.get(name, (1, 1))
        units[name] = (snap(device["w"] / columns), snap(device["l"] / rows))
    return caps, pattern, units


def draw_array(drawing, caps, pattern, units, x0, y0, pins):
    """Draws the array with a ring of dummies; strap pins hang below it. Returns its top and right."""
    slot_w = max(w for w, l in units.values())
    slot_h = max(l for w, l in units.values())
    pitch_x, pitch_y = slot_w + CAP_GAP_X, slot_h + CAP_GAP_Y
    rows, columns = len(pattern) + 2, max(len(row) for row in pattern) + 2
    for row in range(rows):
        for column in range(columns):
            sx, sy = x0 + column * pitch_x, y0 + row * pitch_y
            inner = 0 < row < rows - 1 and 0 < column <= len(pattern[row - 1])
            name = pattern[row - 1][column - 1] if inner else None
            w, l = units[name] if name else (slot_w, slot_h)
            mx, my = snap(sx + (slot_w - w) / 2), snap(sy + (slot_h - l) / 2)
            drawing.pcell("cmim", mx, my, w=f"{w:.3f}u", l=f"{l:.3f}u")
            landing_y = sy - CAP_GAP_Y + 2.6
            if name:
                top_x = sx + CAP_MARGIN_X + 2 * (row - 1) * CAP_STRAP_PITCH
                bottom_x = top_x + CAP_STRAP_PITCH
            else:
                top_x = sx + slot_w / 2
            # top plate down to a landing below the plates
            drawing.box("TopMetal1", top_x - 0.82, landing_y - 0.82, top_x + 0.82, my + 1.0)
            drawing.square("TopVia1", top_x, landing_y, 0.42)
            if name:
                drawing.square("Metal5", top_x, landing_y, 0.62)
                drawing.square("Via4", top_x, landing_y, VIA)
                drawing.stack(top_x, landing_y, "Metal3", "Metal4")
                pins.append((caps[name]["top"], top_x, landing_y))
                drawing.square("Via4", bottom_x, my - 0.3, VIA)
                drawing.stack(bottom_x, my - 0.3, "Metal3", "Metal4")
                pins.append((caps[name]["bottom"], bottom_x, my - 0.3))
            else:
                # dummy: plates shorted through its own TopVia1 outside the MIM
                drawing.box("Metal5", top_x - 0.31, landing_y - 0.31, top_x + 0.31, my - 0.3)
    return y0 + rows * pitch_y - CAP_GAP_Y, x0 + columns * pitch_x - CAP_GAP_X


# ROUTING
def draw_channel(drawing, pins, y0, tracks, order):
    """One Metal2 track a net from y0 up, a Metal3 strap from each pin. Returns the channel's top."""
    nets = sorted({net for net, x, y in pins}, key=order)
    for index, net in enumerate(nets):
        ty = y0 + index * TRACK_PITCH
        xs = [x for n, x, y in pins if n == net]
        for n, x, y in pins:
            if n == net:
                drawing.box("Metal3", x - STRAP / 2, y, x + STRAP / 2, ty + (0.145 if ty > y else -0.145))
                drawing.square("Via2", x, ty, VIA)
        tracks.append([net, ty, min(xs), max(xs), y0])
    return y0 + len(nets) * TRACK_PITCH


def draw_tracks(drawing, tracks, ports, x0, order, swap):
    """Joins every net's tracks by a Metal3 trunk right of the rows; labels the ports. The analog nets'
    trunks come first, each in its own column in channel order, and the others are packed where their
    spans do not meet. A net and its mirror get trunks of one span and tracks of one length."""
    nets = sorted({track[0] for track in tracks}, key=lambda net: (-order(net)[0], order(net)))
    joined = [net for net in nets if sum(track[0] == net for track in tracks) > 1]
    spans = {}
    for net in joined:
        ys = [track[1] for track in tracks if track[0] in (net, swap(net))]
        spans[net] = min(ys), max(ys)
    columns, trunk = [], {}
    for net in joined:
        low, high = spans[net]
        for index, column in enumerate(columns):
            if order(net)[0] < 2 and all(high + 1.0 < other_low or low - 1.0 > other_high
                                         for other_low, other_high in column):
                column.append((low, high))
                trunk[net] = x0 + index * TRUNK_PITCH
                break
        else:
            columns.append([(low, high)] if order(net)[0] < 2 else [(-1e9, 1e9)])
            trunk[net] = x0 + (len(columns) - 1) * TRUNK_PITCH
    for net in joined:
        low, high = spans[net]
        drawing.box("Metal3", trunk[net] - STRAP / 2, low - 0.145, trunk[net] + STRAP / 2, high + 0.145)
        for track in tracks:
            if track[0] == net:
                drawing.square("Via2", trunk[net], track[1], VIA)
    ends = {}
    for net, y, left, right, channel in tracks:
        right = max(right, trunk.get(net, right), left + 1.0)
        for key in ((net, channel), (swap(net), channel)):
            low, high = ends.get(key, (left, right))
            ends[key] = min(low, left), max(high, right)
    labelled = set()
    for net, y, left, right, channel in tracks:
        left, right = ends[(net, channel)]
        drawing.box("Metal2", left - 0.145, y - TRACK / 2, right + 0.145, y + TRACK / 2)
        if net in ports and net not in labelled:
            text = db.DText(net, db.DTrans(snap((left + right) / 2), snap(y)))
            drawing.top.shapes(drawing.layout.layer(10, 25)).insert(text)
            labelled.add(net)
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise ValueError(f"ports with no device: {' '.join(missing)}")
    return x0 + len(columns) * TRUNK_PITCH


def main(netlist, output):
    ports, devices = read_netlist(netlist)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("comparator")
    drawing = Drawing(layout, top)

    order = net_order(devices)
    caps, pattern, units = build_array(devices)
    array_width = 0.0
    if caps:
        columns = max(len(row) for row in pattern) + 2
        array_width = columns * (max(w for w, l in units.values()) + CAP_GAP_X) - CAP_GAP_X

    tracks, y, right = [], 0.0, 0.0
    for kind, row in build_rows(drawing, devices, max(ROW_LENGTH, array_width - 2.0)):
        pins = []
        row_top, length = draw_row(drawing, kind, row, y, pins)
        y = draw_channel(drawing, pins, row_top + 0.5, tracks, order) + 0.6
        right = max(right, length)

    if caps:
        pins = []
        channel_nets = len({caps[name][end] for row in pattern for name in row for end in ("top", "bottom")})
        array_top, array_right = draw_array(drawing, caps, pattern, units, 0.0,
                                            y + channel_nets * TRACK_PITCH + 1.0, pins)
        draw_channel(drawing, pins, y, tracks, order)
        right = max(right, array_right)
    draw_tracks(drawing, tracks, ports, right + 1.5, order, mirror(partners(devices)))

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


if __name__ == "__main__" or "netlist" in globals():
    main(globals().get("netlist", "circuits/comparator.spice"), globals().get("output", "build/layout/comparator.gds"))
