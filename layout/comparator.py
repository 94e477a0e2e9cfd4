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

# Half rows kept short, so that a channel holds few nets
HALF_LENGTH = 20.0

# DRAWING RULES IN USE (um)
GRID = 0.005
PAD_W = 0.29             # via landing, 0.19 via with 0.05 all round
PAD_H = 0.52             # M2 to M4 need 0.144 um2
VIA = 0.19
STRAP = 0.2
TRACK = 0.2
TRACK_PITCH = 0.6
TRUNK_PITCH = 0.9        # wider, because a trunk runs past many rows
SHIELD = True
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
        self.origin, self.sign = 0.0, 1

    def frame(self, origin, sign):
        """Later x values count from origin, leftwards for sign -1, which mirrors what is drawn."""
        self.origin, self.sign = origin, sign

    def x(self, value):
        return self.origin + self.sign * value

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = self.x(x1), self.x(x2)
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
        return self.place(self.variant(name, **params), x, y)

    def place(self, cell, x, y):
        mirror = db.DTrans.M90 if self.sign < 0 else db.DTrans.R0
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(mirror, snap(self.x(x)), snap(y))))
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
    nets = analog_nets(devices)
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
    """Sort key of the nets in a channel, bottom first: supplies, logic, analog. Straps cross only the
    tracks below their own, so the supplies' many straps cross none and few cross an analog track.
    A net and its partner lie next to each other, in opposite halves of the channel."""
    partner = partners(devices)
    supplies = {device["b"] for device in devices if "b" in device}
    analog = analog_nets(devices)

    def key(net):
        group = 0 if net in supplies else 2 if net in analog or net in partner else 1
        base, side = partner.get(net, (net, 0))
        return group, base, side
    return key


def unit_length(drawing, units):
    length = 0.0
    for unit in units:
        shape = unit_geometry(drawing, unit)
        length += max(shape["drain"], shape["gate"]) + UNIT_GAP
    return length


def build_rows(drawing, devices, half_limit):
    """Rows from the bottom up as (kind, left half, right half), each half listed from the middle out.
    The logic fills both halves. Next to the capacitors the right half mirrors the left, every unit
    there being drawn opposite the one that does its part on the other side."""
    mos = [device for device in devices if device["kind"] in ("nmos", "pmos", "nmosHV", "pmosHV")]
    by_name = {device["name"]: device for device in mos}
    analog = analog_nets(devices)
    swap = mirror(partners(devices))
    items = []
    for first, second in PAIRS:
        if first in by_name and second in by_name:
            a, b = by_name[first], by_name[second]
            if a["kind"] != b["kind"]:
                raise ValueError(f"{first} and {second} are not of one kind")
            units_a, units_b = mos_units(a, True), mos_units(b, True)
            if len(units_a) == len(units_b):  # interdigitated across the middle: A B ... | ... B A
                left = [units_a[0] if index % 2 == 0 else units_b[0] for index in range(len(units_a))]
                right = [units_b[0] if index % 2 == 0 else units_a[0] for index in range(len(units_a))]
            else:
                left, right = units_a, units_b
            items.append((a["kind"], left, right))
    paired = {name for pair in PAIRS for name in pair if all(member in by_name for member in pair)}
    rest = [device for device in mos if device["name"] not in paired]
    done, single = set(paired), []
    for device in rest:
        if device["name"] in done or not {device["d"], device["g"], device["s"]} & analog:
            continue
        done.add(device["name"])
        for other in rest:  # the device that does the same on the other side
            if other["name"] not in done and other["kind"] == device["kind"] and \
                    (other["w"], other["l"]) == (device["w"], device["l"]) and \
                    all(other[t] == swap(device[t]) or not {other[t], device[t]} & analog
                        for t in ("d", "g", "s")) and \
                    any(other[t] != device[t] for t in ("d", "g", "s")):
                items.append((device["kind"], mos_units(device, False), mos_units(other, False)))
                done.add(other["name"])
                break
        else:
            single.append((device["kind"], mos_units(device, False), []))
    logic = [device for device in mos if device["name"] not in done]

    rows = []
    for kind in ("nmos", "pmos", "nmosHV", "pmosHV"):
        halves, length = [[]], 0.0
        for device in logic:
            if device["kind"] != kind:
                continue
            units = mos_units(device, False)
            size = unit_length(drawing, units)
            if halves[-1] and length + size > half_limit:
                halves.append([])
                length = 0.0
            halves[-1] += units
            length += size
        if halves[-1]:
            halves.append([])
        for index in range(0, len(halves) - 1, 2):
            rows.append((kind, halves[index], halves[index + 1]))
    for kind in ("nmosHV", "pmosHV", "nmos", "pmos"):
        row = None
        for item_kind, left, right in items + single:
            if item_kind != kind:
                continue
            size = max(unit_length(drawing, left), unit_length(drawing, right))
            if row is None or row[3] + size > half_limit:
                row = [kind, [], [], 0.0]
                rows.append(row)
            row[1] += left
            row[2] += right
            row[3] += size
    return [(kind, left, right) for kind, left, right, *rest in rows]


def row_nets(kind, left, right):
    return {unit[terminal] for unit in left + right for terminal in ("d", "g", "s", "b")}


def draw_half(drawing, units, active_y, pins):
    """Draws units outwards from the tap strap at 0 in the drawing's frame. Returns the length and top."""
    u, top = 0.6, active_y
    for unit in units:
        shape = unit_geometry(drawing, unit)
        drawing.place(shape["cell"], u - shape["origin"], active_y)
        active_top = active_y + shape["active_top"]

        # source and drain landings on the first contact
        for offset, net in ((0.0, unit["s"]), (shape["drain"], unit["d"])):
            drawing.stack(u + offset, active_y + 0.15, "Metal1")
            pins.append((net, drawing.x(u + offset), active_y + 0.15))

        # gate contact above the active area, beside the drain for a short gate
        left, right = u + shape["finger"][0], u + shape["finger"][1]
        gate = u + shape["gate"]
        drawing.box("GatPoly", left, active_top, right, active_top + 0.48)
        drawing.box("GatPoly", min(left, gate - 0.15), active_top + 0.1, max(right, gate + 0.15), active_top + 0.48)
        drawing.square("Cont", gate, active_top + 0.33, 0.16)
        drawing.stack(gate, active_top + 0.33, "Metal1")
        pins.append((unit["g"], drawing.x(gate), active_top + 0.33))
        top = max(top, active_top + 0.6)
        u += max(shape["drain"], shape["gate"]) + UNIT_GAP
    return u, top


def draw_row(drawing, kind, left, right, inner, y0, pins):
    """Draws one row from y0 up: tap, both halves from +-inner outwards, gate contacts. Returns its top."""
    well = kind.startswith("pmos")
    tap_height = 1.0 if well else 0.5
    body = {unit["b"] for unit in left + right}
    if len(body) != 1:
        raise ValueError(f"{kind} row: bodies on {' '.join(sorted(body))}")
    body = body.pop()
    active_y = y0 + tap_height + 0.7
    extent, top = [0.0, 0.0], active_y
    for index, (units, sign) in enumerate(((left, -1), (right, 1))):
        drawing.frame(sign * inner, sign)
        if units or index == 1 and not left:
            drawing.stack(0.0, y0 + tap_height / 2, "Metal1")
            pins.append((body, drawing.x(0.0), y0 + tap_height / 2))
        extent[index], half_top = draw_half(drawing, units, active_y, pins)
        top = max(top, half_top)
    drawing.frame(0.0, 1)

    # tap and wells across the whole row
    x1, x2 = -inner - extent[0], inner + extent[1]
    drawing.pcell("ntap1" if well else "ptap1", x1, y0, w=f"{snap(x2 - x1):.3f}u", l=f"{tap_height}u")
    if well:
        drawing.box("NWell", x1 - 0.6, y0 - 0.5, x2 + 0.6, top + 0.1)
    if kind.endswith("HV"):
        drawing.box("ThickGateOx", x1 - 0.6, y0 - 0.5, x2 + 0.6, top + 0.1)
    return top, x1, x2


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
            if name and sx + slot_w / 2 <= 0.0:
                top_x = sx + CAP_MARGIN_X + 2 * (row - 1) * CAP_STRAP_PITCH
                bottom_x = top_x + CAP_STRAP_PITCH
            elif name:  # right of the middle, the mirror image
                top_x = sx + slot_w - CAP_MARGIN_X - 2 * (row - 1) * CAP_STRAP_PITCH
                bottom_x = top_x - CAP_STRAP_PITCH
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
def channel_nets(nets, order, shield, turns):
    """Nets of a channel from the bottom up. A net and its partner lie one above the other, in turn
    from one of their channels to the next, so that on the whole they cross as many straps. Shields,
    where asked for, go on each side of every analog track."""
    def key(net):
        group, base, side = order(net)
        return group, base, -side if turns.get(base, 0) % 2 else side
    stack = []
    for net in sorted(nets, key=key):
        if order(net)[0] == 2 and shield:
            stack += [shield, net]
        else:
            stack.append(net)
    return stack + [shield] if shield and stack and order(stack[-1])[0] == 2 else stack


def draw_channel(drawing, pins, y0, tracks, order, shield, turns):
    """One Metal2 track a net from y0 up, a Metal3 strap from each pin. Returns the channel's top."""
    nets = channel_nets({net for net, x, y in pins}, order, shield, turns)
    for base in {order(net)[1] for net in nets if order(net)[2]}:
        turns[base] = turns.get(base, 0) + 1
    every = [x for net, x, y in pins]
    for index, net in enumerate(nets):
        ty = y0 + index * TRACK_PITCH
        xs = [x for n, x, y in pins if n == net] or every
        for n, x, y in pins:
            if n == net:
                drawing.box("Metal3", x - STRAP / 2, y, x + STRAP / 2, ty + (0.145 if ty > y else -0.145))
                drawing.square("Via2", x, ty, VIA)
        tracks.append([net, ty, min(xs), max(xs), y0])
    return y0 + len(nets) * TRACK_PITCH


def plan_trunks(channels, devices):
    """Metal3 trunk x of each net that has tracks in more than one channel, in the gap between the
    halves: the other nets packed in the middle where their spans do not meet, a side 1 net left of
    them and its partner as far right."""
    partner, order = partners(devices), net_order(devices)
    spans = {}
    for index, nets in enumerate(channels):
        for net in nets:
            low, high = spans.get(net, (index, index))
            spans[net] = min(low, index), max(high, index)
    joined = {net for net, (low, high) in spans.items() if high > low}
    joined |= {net for net in spans for other in spans
               if net in partner and other in partner and partner[net][0] == partner[other][0]
               and other in joined}
    columns, column_of = [], {}
    for net in sorted((net for net in joined if net not in partner), key=order):
        low, high = spans[net]
        for index, column in enumerate(columns):
            if all(high < other_low or low > other_high for other_low, other_high in column):
                column.append((low, high))
                column_of[net] = index
                break
        else:
            columns.append([(low, high)])
            column_of[net] = len(columns) - 1
    middle = (len(columns) - 1) / 2
    trunk = {net: snap((index - middle) * TRUNK_PITCH) for net, index in column_of.items()}
    bases = sorted({partner[net][0] for net in joined if net in partner})
    for net in joined:
        if net in partner:
            base, side = partner[net]
            trunk[net] = snap((2 * side - 3) * (middle + 1 + bases.index(base)) * TRUNK_PITCH)
    return trunk


def draw_tracks(drawing, tracks, ports, trunk):
    """Joins each net's tracks by its trunk and labels the ports."""
    for net, x in trunk.items():
        ys = [track[1] for track in tracks if track[0] == net]
        drawing.box("Metal3", x - STRAP / 2, min(ys) - 0.145, x + STRAP / 2, max(ys) + 0.145)
        for y in ys:
            drawing.square("Via2", x, y, VIA)
    labelled = set()
    for net, y, left, right, channel in tracks:
        left, right = min(left, trunk.get(net, left)), max(right, trunk.get(net, right), left + 1.0)
        drawing.box("Metal2", left - 0.145, y - TRACK / 2, right + 0.145, y + TRACK / 2)
        if net in ports and net not in labelled:
            text = db.DText(net, db.DTrans(snap((left + right) / 2), snap(y)))
            drawing.top.shapes(drawing.layout.layer(10, 25)).insert(text)
            labelled.add(net)
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise ValueError(f"ports with no device: {' '.join(missing)}")


def main(netlist, output):
    ports, devices = read_netlist(netlist)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("comparator")
    drawing = Drawing(layout, top)

    order = net_order(devices)
    caps, pattern, units = build_array(devices)
    rows = build_rows(drawing, devices, HALF_LENGTH)
    channels = [row_nets(*row) for row in rows]
    if caps:
        channels.append({caps[name][end] for line in pattern for name in line for end in ("top", "bottom")})
    shield = SHIELD and ("VSS" if "VSS" in ports else sorted(device["b"] for device in devices if "b" in device)[0])
    channels = [set(channel_nets(nets, order, shield, {})) for nets in channels]
    trunk = plan_trunks(channels, devices)
    inner = max([abs(x) for x in trunk.values()] + [0.0]) + 0.8

    tracks, y, turns = [], 0.0, {}
    for kind, left, right in rows:
        pins = []
        row_top, x1, x2 = draw_row(drawing, kind, left, right, inner, y, pins)
        y = draw_channel(drawing, pins, row_top + 0.5, tracks, order, shield, turns) + 0.6
    if caps:
        pins = []
        slot_w = max(w for w, l in units.values())
        width = (max(len(line) for line in pattern) + 2) * (slot_w + CAP_GAP_X) - CAP_GAP_X
        draw_array(drawing, caps, pattern, units, snap(-width / 2),
                   y + len(channel_nets(channels[-1], order, shield, {})) * TRACK_PITCH + 1.0, pins)
        draw_channel(drawing, pins, y, tracks, order, shield, turns)
    draw_tracks(drawing, tracks, ports, trunk)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


if __name__ == "__main__" or "netlist" in globals():
    main(globals().get("netlist", "circuits/comparator.spice"), globals().get("output", "build/layout/comparator.gds"))
