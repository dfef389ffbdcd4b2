import os
import struct
import sys
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# DEVICE TABLES
# Rows are drawn bottom to top and devices left to right, each as (name, w, l, drain, gate, source).
# A device with drain, gate and source on one supply is a dummy, tied in Metal1.

BUMP = [
    ("nmos", [
        ("MDN1", 2, 2, "VSS", "VSS", "VSS"),
        ("MC1", 2, 2, "COR", "D1", "MID1"),
        ("MC2", 2, 2, "MID1", "D2", "VSS"),
        ("MD1", 4, 2, "D1", "D1", "VSS"),
        ("MD2", 4, 2, "D2", "D2", "VSS"),
        ("MC4", 2, 2, "VSS", "D1", "MID2"),
        ("MC3", 2, 2, "MID2", "D2", "COR"),
        ("MDN2", 2, 2, "VSS", "VSS", "VSS"),
    ]),
    ("pmos", [
        ("MDP1", 8, 0.5, "VDD", "VDD", "VDD"),
        ("MI1", 8, 0.5, "D1", "IN1", "CS"),
        ("MI2", 8, 0.5, "CS", "IN2", "D2"),
        ("MDP2", 8, 0.5, "VDD", "VDD", "VDD"),
        ("MT1", 2, 2, "TAIL", "VBP", "VDD"),
        ("MT2", 2, 2, "VDD", "VBP", "TAIL"),
        ("MEN", 0.5, 0.13, "TAIL", "EN_N", "CS"),
        ("MKA", 0.15, 10, "CS", "VBP", "VDD"),
    ]),
    ("pmos", [
        ("MKD1", 0.15, 10, "D1", "VBP", "VDD"),
        ("MKD2", 0.15, 10, "D2", "VBP", "VDD"),
    ]),
]
BUMP_PORTS = ["IN1", "IN2", "COR", "EN_N", "VBP", "VDD", "VSS"]

UNIT = [
    ("pmos", [
        ("MO1", 0.5, 0.5, "SW", "EN_N", "BL"),
        ("MO2", 0.5, 0.5, "COR", "EN_N", "SW"),
        ("MPU", 0.15, 1, "COR", "EN", "VDD"),
    ]),
]
UNIT_PORTS = ["BL", "EN", "EN_N", "COR", "VDD"]

FOLLOWER = (0.43, 10)
LOAD = (4, 1)
SWITCH = (0.5, 0.5)
PULLUP = (0.15, 1)


def replica_rows():
    rows = []
    for side in "AB":
        rows.append(("nmos", [(f"MF{side}{k}", *FOLLOWER, "VDD", side, f"R{side}") for k in range(1, 5)]))
    for side in "AB":
        loads = []
        for k in range(1, 5):
            for upper, lower, middle in (("A", "B", f"L{side}{k}A"), ("C", "D", f"L{side}{k}B")):
                loads.append((f"ML{side}{k}{upper}", *LOAD, f"R{side}", "VBN", middle))
                loads.append((f"ML{side}{k}{lower}", *LOAD, middle, "VBN", "VSS"))
        rows.append(("nmos", loads))
    rows.append(("pmos", [
        ("MO1", *SWITCH, "SW1", "VSS", "BLR"),
        ("MO2", *SWITCH, "COR1", "VSS", "SW1"),
        ("MO3", *SWITCH, "SW2", "VSS", "BLR"),
        ("MO4", *SWITCH, "COR2", "VSS", "SW2"),
        ("MPU1", *PULLUP, "COR1", "VDD", "VDD"),
        ("MPU2", *PULLUP, "COR2", "VDD", "VDD"),
    ]))
    return rows


REPLICA_PORTS = ["A", "B", "RA", "RB", "COR1", "COR2", "BLR", "VBN", "VDD", "VSS"]

ROWS = 16
PITCH = 20.0

# LAYERS
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "text3": (30, 25), "text4": (50, 25),
}

TRACK = 0.42      # Metal2, Metal3 and Metal4 pitch
GAP = 0.4         # Activ to Activ inside a row
TAP_GAP = 0.5     # tap Activ clear of the pSD around the row
MARGIN = 0.6      # around a row's Activ
VIA = 0.19
PAD = 0.30        # gate contact landing in GatPoly and Metal1

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layers = {name: layout.layer(*pair) for name, pair in LAYER.items()}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def via1(cell, x, y):
    square(cell, "via1", x, y, VIA / 2)
    box(cell, "metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, "metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2(cell, x, y):
    square(cell, "via2", x, y, VIA / 2)
    box(cell, "metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    box(cell, "metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via3(cell, x, y):
    square(cell, "via3", x, y, VIA / 2)
    box(cell, "metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    box(cell, "metal4", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def label(cell, layer, text, x, y):
    cell.shapes(layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def merged(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layers[layer]))
    region.merge()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda item: item.left)


# DEVICES AND PINS

def well_tap():
    """N+ tie of the NWell, drawn here because the ntap1 PCell's buried layer notches the one
    that the DRC deck generates under a wide NWell (NBL.a, NBL.b)."""
    cell = layout.cell("ntap")
    if cell is None:
        cell = layout.create_cell("ntap")
        box(cell, "activ", 0, 0, 1.0, 1.0)
        for x in (0.25, 0.75):
            for y in (0.25, 0.75):
                square(cell, "cont", x, y, 0.08)
        box(cell, "metal1", 0.12, 0.12, 0.88, 0.88)
    return cell


class Pin:
    def __init__(self, net, x, low, high, kind):
        self.net, self.x, self.low, self.high, self.kind = net, x, low, high, kind


class Device:
    """One PCell placed with its Activ at (x, 0), and the pins that the row router connects."""

    def __init__(self, kind, name, w=None, l=None, drain=None, gate=None, source=None):
        self.kind, self.name = kind, name
        if kind in ("nmos", "pmos"):
            self.cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": 1})
            self.nets = (drain, gate, source)
        elif kind == "ptap1":
            self.cell = layout.create_cell(kind, "SG13_dev", {})
            self.nets = (drain,)
        else:
            self.cell = well_tap()
            self.nets = (drain,)
        self.activ = merged(self.cell, "activ")
        bottom = min(item.bottom for item in self.activ)
        left = min(item.left for item in self.activ)
        self.width = max(item.right for item in self.activ) - left
        self.top = max(item.top for item in self.activ) - bottom
        self.shift = db.DVector(-left, -bottom)
        self.strips = [item.moved(self.shift) for item in merged(self.cell, "metal1")]
        self.gates = [item.moved(self.shift) for item in merged(self.cell, "gatpoly")]

    @property
    def dummy(self):
        return self.kind in ("nmos", "pmos") and len(set(self.nets)) == 1

    def place(self, cell, x):
        cell.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(self.shift + db.DVector(x, 0))))
        if self.kind not in ("nmos", "pmos"):
            strip = self.strips[0]
            return [Pin(self.nets[0], x + strip.center().x, None, strip.top - 0.145, "sd")]
        left, right = self.strips[0], self.strips[-1]
        gate = self.gates[0]
        centre = x + gate.center().x
        pad = self.top + 0.2 + PAD / 2

        # gate contact above the Activ
        reach = min(gate.width() / 2, 0.5)
        box(cell, "gatpoly", centre - reach, gate.top - 0.01, centre + reach, pad)
        square(cell, "gatpoly", centre, pad, PAD / 2)
        square(cell, "cont", centre, pad, 0.08)
        square(cell, "metal1", centre, pad, PAD / 2)
        if self.dummy:
            box(cell, "metal1", x + left.left, self.top - 0.3, x + right.right, pad + PAD / 2)
            return [Pin(self.nets[0], x + left.center().x, None, left.top - 0.145, "sd")]
        return [Pin(self.nets[0], x + left.center().x, None, left.top - 0.145, "sd"),
                Pin(self.nets[1], centre, pad, None, "gate"),
                Pin(self.nets[2], x + right.center().x, None, right.top - 0.145, "sd")]


# ROW ROUTER

class Routed:
    """A drawn cell with its port columns in Metal3: net -> (x, bottom, top)."""

    def __init__(self, cell, ports, width, height):
        self.cell, self.ports, self.width, self.height = cell, ports, width, height


def slots_free(used, slot, start, end):
    return all(end + 0.25 <= other_start or start >= other_end + 0.25 for other_start, other_end in used.get(slot, []))


def route_cell(name, rows, ports, dummy=False):
    """Places rows of devices and joins their pins by Metal2 tracks and full-height Metal3 columns."""
    cell = layout.create_cell(name)
    supply = {"nmos": "VSS", "pmos": "VDD"}
    built = []

    # place each row at its own origin
    for kind, devices in rows:
        x = 0.0
        members = []
        taps = "ptap1" if kind == "nmos" else "ntap"
        entries = [(taps, None)] + [(kind, device) for device in devices] + [(taps, None)]
        for index, (what, spec) in enumerate(entries):
            if spec is None:
                device = Device(what, "tap", drain=supply[kind])
            else:
                nets = (supply[kind],) * 3 if dummy else spec[3:]
                device = Device(what, spec[0], spec[1], spec[2], *nets)
            if index:
                x += TAP_GAP if what != kind or entries[index - 1][0] != kind else GAP
            members.append((device, x))
            x += device.width
        built.append((kind, members, x))

    # column per net that needs one, near the middle of its pins
    width = max(total for _, _, total in built) + 2 * MARGIN
    row_cells = []
    for kind, members, total in built:
        row = layout.create_cell(f"{name}_row{len(row_cells)}")
        offset = (width - total) / 2
        pins = []
        for device, x in members:
            pins += device.place(row, offset + x)
        row_cells.append((kind, row, pins, members, offset))

    groups = {}
    for index, (_, _, pins, _, _) in enumerate(row_cells):
        for pin in pins:
            groups.setdefault((pin.net, index, pin.kind), []).append(pin)
    count = {}
    for net, _, _ in groups:
        count[net] = count.get(net, 0) + 1
    column_nets = sorted({net for net, n in count.items() if n > 1} | ({net for net in ports if net in count}))
    missing = [net for net in ports if net not in count]
    if missing:
        raise SystemExit(f"{name}: ports {missing} have no device")

    columns = {}
    taken = []
    for net in sorted(column_nets, key=lambda item: -sum(len(pins) for key, pins in groups.items() if key[0] == item)):
        xs = sorted(pin.x for key, pins in groups.items() if key[0] == net for pin in pins)
        goal = xs[len(xs) // 2]
        for step in range(400):
            candidate = round((goal + (step // 2 + 1) * TRACK * (1 if step % 2 else -1)) / 0.01) * 0.01
            if MARGIN / 2 < candidate < width - MARGIN / 2 and all(abs(candidate - other) >= 0.5 for other in taken) \
                    and all(abs(candidate - x) >= 0.35 for x in xs):
                break
        else:
            raise SystemExit(f"{name}: no column left for {net}")
        columns[net] = candidate
        taken.append(candidate)

    # tracks: source and drain below their tops, gates above their contacts
    wells_below = []
    y = 0.0
    for index, (kind, row, pins, members, offset) in enumerate(row_cells):
        used, tracks = {}, []
        mine = [(key, pins) for key, pins in groups.items() if key[1] == index]
        mine.sort(key=lambda item: -(max(p.x for p in item[1]) - min(p.x for p in item[1])))
        for (net, _, kind_of), pins_of in mine:
            if len(pins_of) == 1 and net not in columns:
                continue
            xs = [pin.x for pin in pins_of] + ([columns[net]] if net in columns else [])
            start, end = min(xs) - 0.145, max(xs) + 0.145
            if end - start < 0.8:
                end = start + 0.8
            if kind_of == "sd":
                limit = min(pin.high for pin in pins_of)
                slot = int((limit - 0.2) // TRACK)
                while not slots_free(used, slot, start, end):
                    slot -= 1
            else:
                limit = max(pin.low for pin in pins_of)
                slot = -int(-(limit - 0.2) // TRACK)
                while not slots_free(used, slot, start, end):
                    slot += 1
            used.setdefault(slot, []).append((start, end))
            tracks.append((net, slot, start, end, pins_of))
        high_device = max(device.top for device, _ in members)
        low = min([slot * TRACK + 0.2 - 0.45 for _, slot, _, _, _ in tracks] + [-MARGIN])
        high = max([slot * TRACK + 0.2 + 0.45 for _, slot, _, _, _ in tracks] + [high_device + 0.2 + PAD + MARGIN])
        base = y - low
        for net, slot, start, end, pins_of in tracks:
            level = base + slot * TRACK + 0.2
            box(cell, "metal2", start, level - 0.1, end, level + 0.1)
            for pin in pins_of:
                via1(cell, pin.x, level)
                if pin.kind == "sd" and level < base + 0.3:
                    box(cell, "metal1", pin.x - 0.105, level - 0.145, pin.x + 0.105, base + 0.3)
                elif pin.kind == "gate":
                    box(cell, "metal1", pin.x - PAD / 2, base + pin.low, pin.x + PAD / 2, level + 0.145)
            if net in columns:
                via2(cell, columns[net], level)
        cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DVector(0, base))))

        # wells and implants over the whole row
        mos = [(device, x + offset) for device, x in members if device.kind == kind]
        taps = [(device, x + offset) for device, x in members if device.kind != kind]
        if kind == "pmos":
            left = min(x for _, x in mos)
            right = max(x + device.width for device, x in mos)
            top = max(device.top for device, _ in mos)
            box(cell, "psd", left - 0.18, base - 0.3, right + 0.18, base + top + 0.3)
            wells = [(x - 0.31, x + device.width + 0.31, device.top + 0.31) for device, x in mos]
            wells += [(x - 0.24, x + device.width + 0.24, device.top + 0.24) for device, x in taps]
            well = (min(w[0] for w in wells), base - 0.31, max(w[1] for w in wells), base + max(w[2] for w in wells))
            box(cell, "nwell", *well)

            # NWells of stacked PMOS rows are joined, since a gap under 0.62 um would break NW.b
            if wells_below and index and row_cells[index - 1][0] == "pmos":
                below = wells_below[-1]
                box(cell, "nwell", max(below[0], well[0]), below[3] - 0.01, min(below[2], well[2]), well[1] + 0.01)
            wells_below.append(well)
        y = base + high

    height = y
    for net, x in columns.items():
        box(cell, "metal3", x - 0.1, 0.1, x + 0.1, height - 0.1)
    return Routed(cell, {net: (x, 0.1, height - 0.1) for net, x in columns.items() if net in ports}, width, height)


# ASSEMBLY

# net, width and space to the next; the bitline keeps its neighbours at a distance
BUS = [("VSS", 0.8, 0.5), ("VDD", 0.8, 0.5), ("VBP", 0.3, 1.5), ("BL", 0.3, 1.5), ("BLR", 0.3, 0.8)]
OUT_COLUMNS = (0.4, 1.0)
BUS_START = 1.8


def bus_positions():
    positions, x = {}, BUS_START
    for net, wide, space in BUS:
        positions[net] = (x + wide / 2, wide)
        x += wide + space
    return positions, x


BUSES, BODY = bus_positions()


def assemble(name, bands, left_ports, height=None):
    """Places bands of routed cells side by side and joins their ports by Metal4 tracks.

    Supplies and bitlines go to full-height bus columns on the left; left_ports run to the left
    edge; a net in more than one band gets a Metal3 column on the right.
    """
    cell = layout.create_cell(name)
    placed_bands, y = [], 0.0
    for band in bands:
        x = BODY
        members = []
        for routed, nets in band:
            members.append((routed, nets, x, y))
            x += routed.width + 0.4
        band_height = max(routed.height for routed, _ in band)
        placed_bands.append((members, y, y + band_height, x))
        y += band_height + 0.4
    total = height if height is not None else y - 0.4
    if y - 0.4 > total + 1e-6:
        raise SystemExit(f"{name}: {y - 0.4:.2f} um tall, more than {total} um")
    shift = (total - (y - 0.4)) / 2
    right = max(band[3] for band in placed_bands)

    band_nets = {}
    for index, (members, _, _, _) in enumerate(placed_bands):
        for routed, nets, _, _ in members:
            for port in routed.ports:
                band_nets.setdefault(nets.get(port, port), set()).add(index)
    spread = sorted(net for net, found in band_nets.items() if len(found) > 1 and net not in BUSES)
    margin = {net: right + 0.3 + index * 0.6 for index, net in enumerate(spread)}
    width = right + 0.3 + len(spread) * 0.6 + 0.3

    levels = {}
    for index, (members, bottom, top, _) in enumerate(placed_bands):
        columns = {}
        for routed, nets, x, y0 in members:
            cell.insert(db.DCellInstArray(routed.cell.cell_index(), db.DTrans(db.DVector(x, y0 + shift))))
            for port, (px, low, high) in routed.ports.items():
                columns.setdefault(nets.get(port, port), []).append((x + px, y0 + shift + low, y0 + shift + high))
        used = {}
        floor = bottom + shift + 0.4
        for net in sorted(columns, key=lambda item: min(c[0] for c in columns[item])):
            xs = [c[0] for c in columns[net]]
            if net in BUSES:
                xs.append(BUSES[net][0])
            if net in margin:
                xs.append(margin[net])
            start = 0.0 if net in left_ports else min(xs) - 0.145
            end = max(xs) + 0.145
            lowest = max(c[1] for c in columns[net]) + 0.3
            highest = min(c[2] for c in columns[net]) - 0.3
            slot = 0
            while floor + slot * TRACK < lowest or not slots_free(used, slot, start, end):
                slot += 1
            level = floor + slot * TRACK
            if level > highest:
                raise SystemExit(f"{name}: no Metal4 track left for {net}")
            used.setdefault(slot, []).append((start, end))
            box(cell, "metal4", start, level - 0.1, end, level + 0.1)
            for x in xs:
                via3(cell, x, level)
            levels.setdefault(net, []).append(level)

    for net, x in margin.items():
        box(cell, "metal3", x - 0.1, min(levels[net]) - 0.145, x + 0.1, max(levels[net]) + 0.145)
    for net, (x, wide) in BUSES.items():
        box(cell, "metal3", x - wide / 2, 0, x + wide / 2, total)
    return Routed(cell, {net: levels[net] for net in left_ports if net in levels}, width, total)


# CELLS

def build():
    bump = route_cell("bump", BUMP, BUMP_PORTS)
    bump_dummy = route_cell("bump_dummy", BUMP, ["VDD", "VSS"], dummy=True)
    switches = route_cell("unit_switch", UNIT, UNIT_PORTS)
    switches_dummy = route_cell("unit_switch_dummy", UNIT, ["VDD"], dummy=True)
    followers = route_cell("replica_follow", replica_rows(), REPLICA_PORTS)

    # the output switches sit next to the bus, to keep the bitline short
    unit = assemble("unit", [[
        (switches, {}),
        (bump, {"IN1": "T", "IN2": "U"}),
        (bump, {"IN1": "T", "IN2": "L"}),
    ]], ["T", "U", "L", "EN", "EN_N"], PITCH)
    spare = assemble("unit_dummy", [[(switches_dummy, {}), (bump_dummy, {}), (bump_dummy, {})]], [], PITCH)
    replica = assemble("replica", [
        [(followers, {})],
        [(bump, {"IN1": "RA", "IN2": "RB", "COR": "COR1", "EN_N": "VSS"}),
         (bump, {"IN1": "RA", "IN2": "RB", "COR": "COR1", "EN_N": "VSS"})],
        [(bump, {"IN1": "RB", "IN2": "RA", "COR": "COR2", "EN_N": "VSS"}),
         (bump, {"IN1": "RB", "IN2": "RA", "COR": "COR2", "EN_N": "VSS"})],
    ], ["A", "B", "VBN"])

    # COLUMN
    top = layout.create_cell("bumpcol")
    top.insert(db.DCellInstArray(replica.cell.cell_index(), db.DTrans()))
    y = replica.height
    top.insert(db.DCellInstArray(spare.cell.cell_index(), db.DTrans(db.DVector(0, y))))
    y += PITCH
    rows = {}
    for r in reversed(range(ROWS)):
        top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(db.DVector(0, y))))
        rows[r] = {net: y + level[0] for net, level in unit.ports.items()}
        y += PITCH
    height = y

    # pixel outputs: OUT[r] is T of row r and U of row r+1, row 0 is its own upper neighbour
    for r in range(ROWS):
        x = OUT_COLUMNS[r % 2]
        ends = [rows[r]["T"]] + ([rows[r + 1]["U"]] if r + 1 < ROWS else []) + ([rows[0]["U"]] if r == 0 else [])
        box(top, "metal3", x - 0.15, min(ends) - 0.145, x + 0.15, max(max(ends) + 0.145, min(ends) + 0.8))
        for level in ends:
            via3(top, x, level)
        label(top, "text3", f"OUT{r}", x, rows[r]["T"])
        label(top, "text4", f"LIN{r}", 0.2, rows[r]["L"])
        label(top, "text4", f"EN{r}", 0.2, rows[r]["EN"])
        label(top, "text4", f"EN_N{r}", 0.2, rows[r]["EN_N"])
    for net in ("A", "B", "VBN"):
        label(top, "text4", net, 0.2, replica.ports[net][0])
    for net, (x, _) in BUSES.items():
        label(top, "text3", net, x, height - 1.0)
    return top


def render(path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.active_cellview().layout().assign(layout)
    view.select_cell(layout.cell("bumpcol").cell_index(), index)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 400, 1100)

    # a text chunk after the header says where the picture comes from
    data = path.read_bytes()
    text = b"Comment\x00Generated by layout/bumpcol.py, which also writes build/gds/bumpcol.gds."
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    path.write_bytes(data[:33] + chunk + data[33:])


def main():
    top = build()
    out = ROOT / "build/gds/bumpcol.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    bbox = top.dbbox()
    print(f"bumpcol {bbox.width():.1f} x {bbox.height():.1f} um, written to {out.relative_to(ROOT)}")
    render(ROOT / "doc/bumpcol_layout.png")


if __name__ == "__main__":
    main()
