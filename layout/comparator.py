import os
import re

import klayout.db as db

# MATCHED GROUPS
# Pairs are interdigitated in this order from the middle out, the preamplifier's and latch's first,
# whose nodes must carry the least wiring.
PAIRS = [
    ("XMn1", "XMn2"), ("XMp1", "XMp2"),
    ("XMl1", "XMl2"), ("XMl3", "XMl4"), ("XMl5", "XMl6"),
    ("XMxh_n", "XMyh_n"), ("XMxh_p", "XMyh_p"), ("XMxa_n", "XMya_n"), ("XMxa_p", "XMya_p"),
    ("XMpass_p", "XMpass_n"),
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
HALF_LENGTH = 23.0

# DRAWING RULES IN USE (um)
GRID = 0.005
PAD_W = 0.29             # via landing, 0.19 via with 0.05 all round
PAD_H = 0.52             # M2 to M4 need 0.144 um2
VIA = 0.19
STRAP = 0.2
TRACK = 0.2
TRACK_PITCH = 0.6
TRUNK_STEP = 0.45        # trunk positions from the middle
GATE_CLEAR = 0.46        # gate strap to a source or drain landing
UNIT_GAP = 0.6           # last strap of a unit to the first of the next
CAP_STRAP_PITCH = 0.6     # least, straps of other nets in a column
CAP_STRAP_MAX = 2.0
TWIST = 0.2              # Metal3 step of side 1 across the middle
BRIDGE = (0.8, 1.4)      # Metal4 bridges of side 2, staggered between neighbouring bases
CAP_GAP_X = 2.0          # TopMetal1 space 1.64 and Metal5 plates
CAP_GAP_Y = 3.8          # holds the top-plate landing between two rows of plates
CAP_MARGIN_X = 0.6       # first strap inside a slot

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
def mos_units(device, halve):
    """Splits a device into single-finger units, and halves a device of one finger when asked and able."""
    count = device["ng"] * device["m"]
    width = device["w"] / device["ng"]
    least = 0.3 if device["kind"].endswith("HV") else 0.15
    half = width / 2
    if halve and count % 2 and half >= least and abs(half * 100 - round(half * 100)) < 1e-6:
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
    """Nets on the matched pairs' sources and drains and on the capacitors, and the nets that these
    drive through one gate, without the supplies."""
    by_name = {device["name"]: device for device in devices}
    nets = set()
    for pair in PAIRS:
        for name in pair:
            if name in by_name:
                nets |= {by_name[name]["d"], by_name[name]["s"]}
    for device in devices:
        if device["kind"] == "cmim":
            nets |= {device["top"], device["bottom"]}
    supplies = {device["b"] for device in devices if "b" in device}
    nets -= supplies
    # and one stage that they drive through gates, the latch's output inverters
    driven = {net for device in devices if device.get("g") in nets for net in (device["d"], device["s"])}
    return nets | driven - supplies


def partners(devices):
    """Net of side 1 or 2 to (its side 1 name, side): nets that differ between the members of a pair,
    and NAME1 with NAME2. The set and reset lines of the latch belong to neither side, because the
    set-reset stage sits in the logic rows, which are not mirrored."""
    by_name = {device["name"]: device for device in devices}
    members = [(by_name[first], by_name[second]) for first, second in PAIRS
               if first in by_name and second in by_name]
    # a net on the same terminal of both members of a pair belongs to neither side
    shared = {a[terminal] for a, b in members for terminal in ("d", "g", "s") if a[terminal] == b[terminal]}
    partner = {}
    for first, second in members:
        for terminal in ("d", "g", "s"):
            a, b = first[terminal], second[terminal]
            if a != b and not {a, b} & shared and a not in partner and b not in partner:
                partner[a], partner[b] = (a, 1), (a, 2)
    nets = analog_nets(devices) - shared
    for net in sorted(nets):
        if net.endswith("1") and net[:-1] + "2" in nets and net not in partner:
            partner[net], partner[net[:-1] + "2"] = (net, 1), (net, 2)
    return partner


def twins(devices, partner):
    """Devices off the matched pairs with a source or drain on their nets, each with the device that
    does its part on the other side, or alone."""
    analog = analog_nets(devices)
    swap = mirror(partner)
    paired = {name for name in sum(PAIRS, ())}
    rest = [device for device in devices if device["kind"] in MOS.values() and device["name"] not in paired
            and {device["d"], device["s"]} & analog]
    found, done = [], set()
    for device in rest:
        if device["name"] in done:
            continue
        done.add(device["name"])
        for other in rest:
            if other["name"] not in done and other["kind"] == device["kind"] and \
                    (other["w"], other["l"]) == (device["w"], device["l"]) and \
                    all(other[t] == swap(device[t]) or not {other[t], device[t]} & set(partner)
                        for t in ("d", "g", "s")) and \
                    any(other[t] == swap(device[t]) != device[t] for t in ("d", "g", "s")):
                found.append((device, other))
                done.add(other["name"])
                break
        else:
            found.append((device, None))
    return found


def mirror(partner):
    """Net to the net that plays its part on the other side."""
    other = {}
    for net, (base, side) in partner.items():
        for net_, (base_, side_) in partner.items():
            if base_ == base and side_ != side:
                other[net] = net_
    return lambda net: other.get(net, net)


def net_order(devices):
    """Sort key of the nets in a channel, bottom first: supplies, logic, the nets of either side, then
    the analog nets of neither. Straps cross only the tracks below their own, so the supplies' many
    straps cross none, and the few of an analog net that lies on one side only cross nothing in the
    other half that its partner's would not."""
    partner = partners(devices)
    supplies = {device["b"] for device in devices if "b" in device}
    analog = analog_nets(devices)

    def key(net):
        group = 0 if net in supplies else 2 if net in partner else 3 if net in analog else 1
        base, side = partner.get(net, (net, 0))
        return group, base, side
    return key


def unit_length(drawing, units):
    length = 0.0
    for unit in units:
        shape = unit_geometry(drawing, unit)
        length += max(shape["drain"], shape["gate"]) + UNIT_GAP
    return length


def interleave(first, second):
    """Halves of an interdigitated pair, each from the middle out. Half of each member's units goes
    to each half, so that the row reads A B A B across the middle and every unit still faces one of
    the other member."""
    if len(first) != len(second) or len(first) % 2:
        raise ValueError(f"{first[0]['name']} and {second[0]['name']} do not split into two equal units each")
    left, right = [], []
    for a, b in zip(first[::2], second[::2]):
        left += [b, a]
    for a, b in zip(first[1::2], second[1::2]):
        right += [a, b]
    return left, right


def build_rows(drawing, devices, half_limit):
    """Rows from the bottom up as (kind, left half, right half), each half listed from the middle out.
    The logic fills both halves. Next to the capacitors the right half mirrors the left, every unit
    there being drawn opposite the one that does its part on the other side. A matched pair is
    interdigitated across the middle, and the other devices there sit A | B, so that their side's
    nets stay in their own half."""
    mos = [device for device in devices if device["kind"] in ("nmos", "pmos", "nmosHV", "pmosHV")]
    by_name = {device["name"]: device for device in mos}
    items = []
    for first, second in PAIRS:
        if first in by_name and second in by_name:
            a, b = by_name[first], by_name[second]
            if a["kind"] != b["kind"]:
                raise ValueError(f"{first} and {second} are not of one kind")
            items.append((a["kind"], *interleave(mos_units(a, True), mos_units(b, True))))
    paired = {name for pair in PAIRS for name in pair if all(member in by_name for member in pair)}
    done, single = set(paired), []
    for device, other in twins(devices, partners(devices)):
        done.add(device["name"])
        if other:
            items.append((device["kind"], mos_units(device, False), mos_units(other, False)))
            done.add(other["name"])
        else:
            # a device with no twin is halved across the middle, so that both sides see it alike
            units = mos_units(device, True)
            count = len(units) // 2
            single.append((device["kind"], units[:len(units) - count], units[len(units) - count:]))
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
        for item_kind, first, second in items + single:
            if item_kind != kind:
                continue
            size = max(unit_length(drawing, first), unit_length(drawing, second))
            if row is None or row[3] + size > half_limit:
                row = [kind, [], [], 0.0]
                rows.append(row)
            row[1] += first
            row[2] += second
            row[3] += size
    return [(kind, left, right) for kind, left, right, *rest in rows if left or right]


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
        drawing.box("NWell", x1 - 0.7, y0 - 0.7, x2 + 0.7, top + 0.1)  # 0.62 around a thick-oxide tap
    if kind.endswith("HV"):
        drawing.box("ThickGateOx", x1 - 0.7, y0 - 0.7, x2 + 0.7, top + 0.1)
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
    pattern = [[name if name in caps else None for name in row] for row in pattern]
    units = {}
    for name, device in caps.items():
        columns, rows = CAP_SPLIT.get(name, (1, 1))
        units[name] = (snap(device["w"] / columns), snap(device["l"] / rows))
    return caps, pattern, units


def strap_columns(caps, pattern, partner, swap):
    """Strap position of each net in each column of the array, counted from the column's outer edge.
    A net takes one position in a column, so that its units there share one strap, and a column of
    the right half mirrors its partner column of the left. Side 1 comes before side 2, which keeps
    partners apart."""
    def side(net):
        base, number = partner.get(net, (net, 0))
        return number, base

    middle = max(len(row) for row in pattern) / 2
    places = {}
    for column in range(max(len(row) for row in pattern)):
        right = column + 0.5 > middle
        nets = {caps[name][end] for row in pattern if column < len(row) and row[column]
                for name in (row[column],) for end in ("top", "bottom")}
        ranked = sorted(nets, key=lambda net: side(swap(net) if right else net))
        places[column] = {net: index for index, net in enumerate(ranked)}
    return places


def draw_array(drawing, caps, pattern, units, x0, y0, pins, places):
    """Draws the array with a ring of dummies; strap pins hang below it. Returns its top and right."""
    slot_w = max(w for w, l in units.values())
    slot_h = max(l for w, l in units.values())
    pitch_x, pitch_y = slot_w + CAP_GAP_X, slot_h + CAP_GAP_Y
    rows, columns = len(pattern) + 2, max(len(row) for row in pattern) + 2
    crowd = max(len(nets) for nets in places.values())
    step = min(CAP_STRAP_MAX, (slot_w - 2 * CAP_MARGIN_X) / max(crowd - 1, 1))
    if step < CAP_STRAP_PITCH:
        raise ValueError(f"{crowd} nets do not fit the straps of a {slot_w} um column")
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
                place = places[column - 1]
                top, bottom = place[caps[name]["top"]] * step, place[caps[name]["bottom"]] * step
                if sx + slot_w / 2 <= 0.0:
                    top_x, bottom_x = sx + CAP_MARGIN_X + top, sx + CAP_MARGIN_X + bottom
                else:  # right of the middle, the mirror image
                    top_x, bottom_x = sx + slot_w - CAP_MARGIN_X - top, sx + slot_w - CAP_MARGIN_X - bottom
                top_x, bottom_x = snap(top_x), snap(bottom_x)
            # top plate down to a landing below the middle of the plates
            land_x = sx + slot_w / 2
            drawing.box("TopMetal1", land_x - 0.82, landing_y - 0.82, land_x + 0.82, my + 1.0)
            drawing.square("TopVia1", land_x, landing_y, 0.42)
            if name:
                drawing.square("Metal5", land_x, landing_y, 0.62)
                drawing.square("Via4", land_x, landing_y, VIA)
                drawing.box("Metal4", min(land_x, top_x) - PAD_W / 2, landing_y - PAD_H / 2,
                            max(land_x, top_x) + PAD_W / 2, landing_y + PAD_H / 2)
                drawing.stack(top_x, landing_y, "Metal3", "Metal4")
                pins.append((caps[name]["top"], top_x, landing_y))
                drawing.square("Via4", bottom_x, my - 0.3, VIA)
                drawing.stack(bottom_x, my - 0.3, "Metal3", "Metal4")
                pins.append((caps[name]["bottom"], bottom_x, my - 0.3))
            else:
                # dummy: plates shorted through its own TopVia1 outside the MIM
                drawing.box("Metal5", land_x - 0.31, landing_y - 0.31, land_x + 0.31, my - 0.3)
    return y0 + rows * pitch_y - CAP_GAP_Y, x0 + columns * pitch_x - CAP_GAP_X


# ROUTING
def channel_lines(pins, order, partner):
    """Tracks of a channel from the bottom up, each a list of (net, half, x of its straps). A net of
    either side is split at the middle, and its piece in each half shares a line with its partner's
    piece in the other half, so that the two are mirror images."""
    halves = {}
    for net, x, y in pins:
        half = "F" if net not in partner else "L" if x < 0 else "R"
        halves.setdefault((net, half), []).append(x)
    by_base = {}
    for (net, half), xs in halves.items():
        if half == "F":
            by_base[(order(net), 0)] = [(net, half, xs)]
    for (net, half), xs in halves.items():
        if half != "F":
            base, side = partner[net]
            line = 0 if (side == 1) == (half == "L") else 1
            by_base.setdefault((order(net)[:2] + (0,), 1 + line), []).append((net, half, xs))
    lines = [by_base[key] for key in sorted(by_base)]
    groups = [key[0][0] for key in sorted(by_base)]
    if 2 in groups and 3 in groups:  # a spare line keeps the last ones off the partners
        lines.insert(groups.index(3), [])
    return lines


def plan_trunks(channels, partner, link_index, keep_out):
    """Trunk x for each (net, half) that reaches more than one line, and the links that join a net's
    two halves. The nets of neither side are packed in the middle where their spans do not meet; a
    base's four half-trunks lie outside them, each the mirror image of its partner's."""
    spans, halves = {}, {}
    for index, lines in enumerate(channels):
        for line in lines:
            for net, half, xs in line:
                low, high = spans.get((net, half), (index, index))
                spans[(net, half)] = min(low, index), max(high, index)
                halves.setdefault(net, set()).add(half)
    crossed = {net for first in twisted(channels[-1], partner) for net in (first, mirror(partner)(first))}
    linked = sorted((net for net in halves if halves[net] == {"L", "R"} and net not in crossed),
                    key=lambda net: partner[net])
    for net in linked:
        for half in "LR":
            low, high = spans[(net, half)]
            spans[(net, half)] = min(low, link_index), max(high, link_index)
    joined = [key for key, (low, high) in spans.items() if high > low]

    columns, column_of = [], {}
    for key in sorted((key for key in joined if key[1] == "F"), key=lambda key: key[0]):
        low, high = spans[key]
        for index, column in enumerate(columns):
            if all(high < other_low or low > other_high for other_low, other_high in column):
                column.append((low, high))
                column_of[key] = index
                break
        else:
            columns.append([(low, high)])
            column_of[key] = len(columns) - 1
    # Distances from the middle. A trunk that reaches the capacitors' channel keeps clear of their
    # straps, which come down through the gap; the others take the nearest free distance.
    top = len(channels) - 1
    used = set()

    def take(reaches_top):
        for index in range(100000):
            distance = snap(index * TRUNK_STEP)
            if distance in used or reaches_top and not all(
                    abs(sign * distance - other) > 0.6 for other in keep_out for sign in (1, -1)):
                continue
            used.add(distance)
            return distance

    slots = []
    while len(slots) < len(columns):
        distance = take(any(high >= top for column in columns[len(slots):len(slots) + 2] for low, high in column))
        slots += [distance] if distance == 0.0 else [-distance, distance]
    trunk = {key: slots[index] for key, index in column_of.items()}
    bases = sorted({partner[net][0] for net, half in joined if half != "F"} | {partner[net][0] for net in linked})
    take(False)  # a spare column between the nets of neither side and the partners
    reach = {}
    for base in bases:
        high = max(spans[key][1] for key in joined if key[1] != "F" and partner[key[0]][0] == base)
        reach[base] = take(high >= top), take(high >= top)
    for (net, half) in joined:
        if half != "F":
            base, side = partner[net]
            inner, outer = reach[base]
            # L of side 1 and R of side 2 outside, the other two inside
            distance = outer if (side == 1) == (half == "L") else inner
            trunk[(net, half)] = (1 if half == "R" else -1) * distance
    # side 1 links in base order and side 2 in reverse, so that each link has its partner's neighbours
    nested = sorted((net for net in linked if partner[net][1] == 1), key=lambda net: partner[net]) + \
        sorted((net for net in linked if partner[net][1] == 2), key=lambda net: partner[net], reverse=True)
    links = [[(net, "F", [trunk[(net, "L")], trunk[(net, "R")]])] for net in nested]
    if links:  # the innermost two are partners
        links.insert(len(links) // 2, [])
    return trunk, links


def twisted(lines, partner):
    """Nets whose two pieces lie on two neighbouring lines of a channel, side 1 left on the lower,
    keyed to the index of the lower line."""
    found = {}
    for index in range(len(lines) - 1):
        pieces = {(net, half) for net, half, xs in lines[index]}
        above = {(net, half) for net, half, xs in lines[index + 1]}
        for net, half in pieces:
            if half == "L" and partner[net][1] == 1 and (net, "R") in above:
                found[net] = index
    return found


def draw_twist(drawing, first, second, y, rank):
    """Joins the halves of a base's two nets across the middle: first on the line at y to the line
    above at a Metal3 step right of the middle, second over it by a Metal4 bridge."""
    up = y + TRACK_PITCH
    drawing.box("Metal3", TWIST - STRAP / 2, y - 0.145, TWIST + STRAP / 2, up + 0.145)
    drawing.square("Via2", TWIST, y, VIA)
    drawing.square("Via2", TWIST, up, VIA)
    bridge = BRIDGE[rank % 2]
    drawing.stack(bridge, y, "Metal2", "Metal4")
    drawing.stack(-bridge, up, "Metal2", "Metal4")
    drawing.box("Metal4", -bridge - STRAP / 2, y - STRAP / 2, bridge, y + STRAP / 2)
    drawing.box("Metal4", -bridge - STRAP / 2, y - STRAP / 2, -bridge + STRAP / 2, up)
    return {(first, "L"): TWIST, (first, "R"): TWIST, (second, "R"): bridge, (second, "L"): -bridge}


def draw_channel(drawing, pins, lines, y0, trunk, tracks, partner=None):
    """One Metal2 line a track from y0 up, a Metal3 strap from each pin to its piece. With partner,
    a base whose pieces lie on two neighbouring lines is joined across the middle there."""
    reach = {}
    for rank, (net, index) in enumerate(sorted(twisted(lines, partner).items(), key=lambda item: item[1])
                                        if partner else ()):
        reach.update(draw_twist(drawing, net, mirror(partner)(net), y0 + index * TRACK_PITCH, rank))
    line_of = {}
    for index, line in enumerate(lines):
        for net, half, xs in line:
            for x in xs:
                line_of[(net, x)] = index
    for net, x, y in pins:
        ty = y0 + line_of[(net, x)] * TRACK_PITCH
        drawing.box("Metal3", x - STRAP / 2, y, x + STRAP / 2, ty + (0.145 if ty > y else -0.145))
        drawing.square("Via2", x, ty, VIA)
    for index, line in enumerate(lines):
        y = y0 + index * TRACK_PITCH
        for net, half, xs in line:
            ends = xs + ([trunk[(net, half)]] if (net, half) in trunk else []) + \
                ([reach[(net, half)]] if (net, half) in reach else [])
            left, right = min(ends), max(ends)
            if right - left < 1.0:
                left, right = (left, left + 1.0) if half != "L" else (right - 1.0, right)
            drawing.box("Metal2", left - 0.145, y - TRACK / 2, right + 0.145, y + TRACK / 2)
            tracks.append((net, half, y, left, right))
    return y0 + len(lines) * TRACK_PITCH


def draw_trunks(drawing, tracks, ports, trunk, swap):
    """Joins each half-net's tracks by its trunk and labels the ports. A trunk runs as far as its
    mirror image, whose link lies elsewhere."""
    reach = {}
    for (net, half), x in trunk.items():
        reach[(net, half)] = [y for net_, half_, y, left, right in tracks
                              if net_ == net and (half_ == half or half_ == "F" and left <= x <= right)]
    for (net, half), x in trunk.items():
        ys = reach[(net, half)]
        image = reach.get((swap(net), {"L": "R", "R": "L"}.get(half, half)), ys)
        # every other trunk on Metal4, so that trunks on one metal are two steps apart
        metal = "Metal4" if round(abs(x) / TRUNK_STEP) % 2 else "Metal3"
        drawing.box(metal, x - STRAP / 2, min(ys + image) - 0.145, x + STRAP / 2, max(ys + image) + 0.145)
        for y in ys:
            drawing.square("Via2", x, y, VIA)
            if metal == "Metal4":
                drawing.box("Metal3", x - STRAP / 2, y - 0.36, x + STRAP / 2, y + 0.36)
                drawing.square("Via3", x, y, VIA)
    labelled = set()
    for net, half, y, left, right in tracks:
        if net in ports and net not in labelled:
            text = db.DText(net, db.DTrans(snap((left + right) / 2), snap(y)))
            drawing.top.shapes(drawing.layout.layer(10, 25)).insert(text)
            labelled.add(net)
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise ValueError(f"ports with no device: {' '.join(missing)}")


def draw(layout, ports, devices, inner, plan):
    """Places and routes everything; with no plan yet, only returns the channels' lines."""
    top = layout.create_cell("comparator")
    drawing = Drawing(layout, top)
    order, partner = net_order(devices), partners(devices)
    caps, pattern, units = build_array(devices)
    trunk, links = plan or ({}, [])

    channels, y, tracks, routes = [], 0.0, [], []
    for kind, left, right in build_rows(drawing, devices, HALF_LENGTH):
        pins = []
        row_top, x1, x2 = draw_row(drawing, kind, left, right, inner, y, pins)
        lines = channel_lines(pins, order, partner)
        channels.append(lines)
        routes.append((pins, lines, row_top + 0.5))
        y = row_top + 0.5 + len(lines) * TRACK_PITCH + 0.6
    routes.append(([], links, y + 1.0))
    y += len(links) * TRACK_PITCH + 2.0
    if caps:
        pins = []
        slot_w = max(w for w, l in units.values())
        width = (max(len(line) for line in pattern) + 2) * (slot_w + CAP_GAP_X) - CAP_GAP_X
        bound = 2 * len({caps[name][end] for line in pattern for name in line if name for end in ("top", "bottom")})
        places = strap_columns(caps, pattern, partner, mirror(partner))
        draw_array(drawing, caps, pattern, units, snap(-width / 2), y + bound * TRACK_PITCH + 1.0, pins, places)
        lines = channel_lines(pins, order, partner)
        channels.append(lines)
        routes.append((pins, lines, y))
    if plan is None:
        rows = channels[:-1] if caps else channels
        return rows + [[]] + channels[len(rows):], [x for net, x, y in pins] if caps else []

    for index, (pins, lines, y0) in enumerate(routes):
        draw_channel(drawing, pins, lines, y0, trunk, tracks, partner if index == len(routes) - 1 else None)
    draw_trunks(drawing, tracks, ports, trunk, mirror(partner))
    return top


def main(netlist, output):
    ports, devices = read_netlist(netlist)

    # first pass for the channels' lines, which do not depend on the gap between the halves
    scratch = db.Layout()
    scratch.dbu = 0.001
    scratch.technology_name = "sg13g2"
    channels, keep_out = draw(scratch, ports, devices, 0.0, None)
    trunk, links = plan_trunks(channels, partners(devices), channels.index([]), keep_out)
    inner = max([abs(x) for x in trunk.values()] + [0.0]) + 0.8

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw(layout, ports, devices, inner, (trunk, links))
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


if __name__ == "__main__" or "netlist" in globals():
    main(globals().get("netlist", "circuits/comparator.spice"), globals().get("output", "build/layout/comparator.gds"))
