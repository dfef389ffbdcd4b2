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
# A cell is rows of single-finger PCells, drawn bottom to top and left to right. Each finger is
# (name, w, l, left, gate, right, pad): its left and right diffusions, its gate and the side of its
# gate contact ('up' or 'down'). Neighbours whose facing diffusions carry one net and whose widths
# agree share that diffusion; GAP keeps them apart. A finger with every terminal on one supply is a
# dummy, its gate tied to its own diffusion. Fingers of one schematic device carry its name and a
# letter; LVS merges them back into the device.

GAP = None


def bump_fingers(b, upper):
    """The fingers of one bump, b = 'u' or 'l', IN2 = upper ('U' or 'L')."""
    d1, d2, cs, tail = f"D1{b}", f"D2{b}", f"CS{b}", f"TAIL{b}"
    mid1, mid2 = f"MID1{b}", f"MID2{b}"
    return {
        # mirror diodes: each two fingers around its own drain, one source line between them
        "mirror": [(f"MD1{b}a", 2, 1, "VSS", d1, d1, "up"), (f"MD1{b}b", 2, 1, d1, d1, "VSS", "up"),
                   (f"MD2{b}a", 2, 1, "VSS", d2, d2, "up"), (f"MD2{b}b", 2, 1, d2, d2, "VSS", "up")],
        # correlator: two series pairs drawn in one direction, bottom device on the left
        "corr1": [(f"MC2{b}", 2, 1, "VSS", d2, mid1, "up"), (f"MC1{b}", 2, 1, mid1, d1, "COR", "up")],
        "corr2": [(f"MC4{b}", 2, 1, "VSS", d1, mid2, "up"), (f"MC3{b}", 2, 1, mid2, d2, "COR", "up")],
        # input pair: each device two fingers around its own drain, the tail node at both ends and between
        "pair": [(f"MI1{b}a", 4, 0.5, cs, "T", d1, "up"), (f"MI1{b}b", 4, 0.5, d1, "T", cs, "up"),
                 (f"MI2{b}a", 4, 0.5, cs, upper, d2, "down"), (f"MI2{b}b", 4, 0.5, d2, upper, cs, "down")],
        # tail: the schematic's two 2u x 2u bias units drawn as one 4u x 2u finger
        "tail": [(f"MT{b}", 4, 2, "VDD", "VBP", tail, "down")],
        "enable": [(f"MEN{b}", 1, 0.13, tail, "EN_N", cs, "down")],
        # keep-alives on VBK, each with its drain on the right
        "keep1": [(f"MKA{b}", 1, 1, cs, "VBK", "VDD", "up"), (f"MKD1{b}", 1, 1, "VDD", "VBK", d1, "up")],
        "keep2": [(f"MKD2{b}", 1, 1, "VDD", "VBK", d2, "up")],
    }


def dummy(kind, w, l):
    net = "VSS" if kind == "nmos" else "VDD"
    return ("dummy", w, l, net, net, net, "up")


def flipped(fingers):
    """The same fingers in the opposite order, each drawn the other way round."""
    return [(n, w, ln, right, g, left, p) for n, w, ln, left, g, right, p in reversed(fingers)]


U, L = bump_fingers("u", "U"), bump_fingers("l", "L")

# The unit: both bumps of one pixel, their output switches and the idle pull-up of COR.
UNIT = [
    ("nmos", ["ptap", GAP, dummy("nmos", 2, 1), *U["mirror"], *L["mirror"], dummy("nmos", 2, 1), GAP, "ptap"]),
    # the right bump's correlator pairs are the left one's mirrored, so that the row ends on VSS for
    # its dummies; within each bump the tops, and the bottoms, conduct in one direction
    ("nmos", ["ptap", GAP, dummy("nmos", 2, 1), *U["corr1"], GAP, *U["corr2"],
              *flipped(L["corr1"]), GAP, *flipped(L["corr2"]),
              dummy("nmos", 2, 1), GAP, "ptap"]),
    ("pmos", [*U["tail"], GAP, *U["enable"], GAP, *U["pair"], GAP, *L["pair"], GAP,
              *flipped(L["enable"]), GAP, *flipped(L["tail"])]),
    ("pmos", ["ntap", GAP, *U["keep1"], GAP, *U["keep2"], GAP,
              ("MO1", 0.5, 0.5, "BL", "EN_N", "SW", "up"), ("MO2", 0.5, 0.5, "SW", "EN_N", "COR", "up"), GAP,
              ("MPU", 0.15, 1, "COR", "EN", "VDD", "up"), GAP,
              *L["keep1"], GAP, *L["keep2"], GAP, "ntap"]),
]
UNIT_PORTS = ["T", "U", "L", "EN", "EN_N", "BL", "VBP", "VBK", "VDD", "VSS"]

# Matched pairs and how each is drawn (R22 of the design review: one direction, or common centroid).
PAIRS = [
    ("MI1, MI2", "input pair", "two fingers each around its own drain; each device conducts one finger "
                               "each way, so the pair conducts alike; one shared tail node"),
    ("MD1, MD2", "mirror diodes", "two fingers each around its own drain, source shared between them"),
    ("MC1, MC3", "correlator tops", "one direction: source (MID) left, drain (COR) right in the left bump, "
                                    "both mirrored in the right bump"),
    ("MC2, MC4", "correlator bottoms", "one direction: source (VSS) left in the left bump, both mirrored in "
                                       "the right bump"),
    ("MKD1, MKD2", "keep-alives", "one direction: source (VDD) left, drain right"),
]


def replica_rows():
    """Followers and loads of the replica (as the pixel's) and the keep-alive bias."""
    rows = []
    for side in "AB":
        for k in range(1, 5):
            rows.append(("nmos", ["ptap", GAP, (f"MF{side}{k}", 0.43, 10, "VDD", side, f"R{side}", "up"),
                                  GAP, "ptap"]))
    chains = []
    for side in "AB":
        for k in range(1, 5):
            out, a, b = f"R{side}", f"L{side}{k}A", f"L{side}{k}B"
            chains.append([(f"ML{side}{k}B", 4, 1, "VSS", "VBN", a, "up"), (f"ML{side}{k}A", 4, 1, a, "VBN", out, "up"),
                           (f"ML{side}{k}C", 4, 1, out, "VBN", b, "up"), (f"ML{side}{k}D", 4, 1, b, "VBN", "VSS", "up")])
    # keep-alive bias: four load units in series sink a quarter of a unit's current from VBK
    chains.append([("MKN1", 4, 1, "VBK", "VBN", "K1", "up"), ("MKN2", 4, 1, "K1", "VBN", "K2", "up"),
                   ("MKN3", 4, 1, "K2", "VBN", "K3", "up"), ("MKN4", 4, 1, "K3", "VBN", "VSS", "up")])
    for index in range(0, len(chains), 2):
        row = ["ptap", GAP]
        for chain in chains[index:index + 2]:
            row += [*chain, GAP]
        rows.append(("nmos", row + ["ptap"]))
    # ten copies of the keep-alive device as the diode of VBK
    diode = []
    for k in range(10):
        left, right = ("VDD", "VBK") if k % 2 == 0 else ("VBK", "VDD")
        diode.append((f"MKG{k + 1}", 1, 1, left, "VBK", right, "up"))
    rows.append(("pmos", ["ntap", GAP, *diode, GAP, "ntap"]))
    return rows


REPLICA_PORTS = ["A", "B", "RA", "RB", "VBN", "VBK", "VDD", "VSS"]

ROWS = 16
PITCH = 20.0
WIDTH = 20.0

# LAYERS
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "text3": (30, 25), "text4": (50, 25), "text5": (67, 25),
}

TRACK = 0.42      # Metal2 to Metal5 pitch
OVERLAP = 0.30    # shared diffusion: the end contacts of two fingers land on one another
SPACE = 0.4       # Activ to Activ at a GAP
TAP_GAP = 0.5     # tap Activ clear of the pSD around the row
ROW_SPACE = 0.25  # between the drawn extents of two rows
VIA = 0.19
PAD = 0.30        # gate contact landing in GatPoly and Metal1
PAD_OFFSET = 0.35  # from the Activ edge to the centre of a gate contact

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


def via4(cell, x, y):
    square(cell, "via4", x, y, VIA / 2)
    box(cell, "metal4", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    box(cell, "metal5", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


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


PCELLS = {}


class Pin:
    def __init__(self, net, x, y, kind, low=0.0, high=0.0):
        self.net, self.x, self.y, self.kind, self.low, self.high = net, x, y, kind, low, high


class Finger:
    """One PCell with its Activ at (0, 0), or a tap."""

    def __init__(self, kind, spec, supply):
        self.kind = kind
        if kind in ("nmos", "pmos"):
            self.name, self.w, self.l, left, gate, right, self.pad = spec
            key = (kind, self.w, self.l)
            if key not in PCELLS:
                PCELLS[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{self.w}u", "l": f"{self.l}u", "ng": 1})
            self.cell = PCELLS[key]
            self.nets = (left, gate, right)
        else:
            self.name, self.w, self.pad = kind, None, "up"
            self.cell = layout.create_cell("ptap1", "SG13_dev", {}) if kind == "ptap" else well_tap()
            self.nets = (supply, None, supply)
        self.activ = merged(self.cell, "activ")
        bottom = min(item.bottom for item in self.activ)
        left = min(item.left for item in self.activ)
        self.width = max(item.right for item in self.activ) - left
        self.top = max(item.top for item in self.activ) - bottom
        self.shift = db.DVector(-left, -bottom)
        self.strips = [item.moved(self.shift) for item in merged(self.cell, "metal1")]
        self.gates = [item.moved(self.shift) for item in merged(self.cell, "gatpoly")]

    @property
    def mos(self):
        return self.kind in ("nmos", "pmos")

    @property
    def dummy(self):
        return self.mos and len(set(self.nets)) == 1

    def place(self, cell, x, row_top):
        """Draws the finger at x and returns its pins; gate contacts sit beyond the row's Activ."""
        cell.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(self.shift + db.DVector(x, 0))))
        if not self.mos:
            strip = self.strips[0]
            return [Pin(self.nets[0], x + strip.center().x, strip.center().y, "sd", strip.bottom, strip.top)]
        left, right = self.strips[0], self.strips[-1]
        gate = self.gates[0]
        centre = x + gate.center().x
        reach = min(gate.width() / 2, 0.5)
        if self.pad == "up":
            pad = row_top + PAD_OFFSET
            box(cell, "gatpoly", centre - reach, gate.top - 0.01, centre + reach, pad)
        else:
            pad = -PAD_OFFSET
            box(cell, "gatpoly", centre - reach, gate.bottom + 0.01, centre + reach, pad)
        square(cell, "gatpoly", centre, pad, PAD / 2)
        square(cell, "cont", centre, pad, 0.08)
        square(cell, "metal1", centre, pad, PAD / 2)
        for strip in (left, right):
            if strip.height() < 0.6:
                # a narrow finger's strip alone is under Metal1's least area (M1.d)
                box(cell, "metal1", x + strip.center().x - 0.105, strip.bottom, x + strip.center().x + 0.105,
                    strip.bottom + 0.45)
        pins = [Pin(self.nets[0], x + left.center().x, 0, "sd", left.bottom, left.top),
                Pin(self.nets[2], x + right.center().x, 0, "sd", right.bottom, right.top)]
        if self.dummy:
            # gate tied to its own diffusions by Metal1 over the whole finger
            box(cell, "metal1", x + left.left, min(pad - PAD / 2, 0.0), x + right.right, max(pad + PAD / 2, self.top))
            return pins
        if self.nets[1] in (self.nets[0], self.nets[2]) and self.pad == "up":
            # a diode: its gate contact joins its drain strip beside it
            strip = left if self.nets[1] == self.nets[0] else right
            box(cell, "metal1", x + strip.left, self.top - 0.3, x + strip.right, pad + PAD / 2)
            box(cell, "metal1", min(centre - PAD / 2, x + strip.left), pad - PAD / 2,
                max(centre + PAD / 2, x + strip.right), pad + PAD / 2)
            return pins
        return pins + [Pin(self.nets[1], centre, pad, "gate_" + self.pad)]


# ROW ROUTER

class Routed:
    """A drawn cell with its port columns in Metal3: net -> (x, bottom, top)."""

    def __init__(self, cell, ports, width, height, columns):
        self.cell, self.ports, self.width, self.height, self.columns = cell, ports, width, height, columns


def slots_free(used, slot, start, end):
    return all(end + 0.25 <= other_start or start >= other_end + 0.25 for other_start, other_end in used.get(slot, []))


def place_row(kind, entries, dummy_all):
    """Fingers of one row with their x; neighbours that may share a diffusion overlap by OVERLAP."""
    supply = "VSS" if kind == "nmos" else "VDD"
    placed, x, previous = [], 0.0, None
    for entry in entries:
        if entry is GAP:
            previous = GAP
            continue
        if entry in ("ptap", "ntap"):
            finger = Finger(entry, None, supply)
        else:
            spec = entry
            if dummy_all:
                spec = (entry[0], entry[1], entry[2], supply, supply, supply, entry[6])
            finger = Finger(kind, spec, supply)
        last = placed[-1][0] if placed else None
        if last is None:
            pass
        elif not last.mos or not finger.mos:
            x += TAP_GAP
        elif previous is GAP:
            x += SPACE
        elif last.nets[2] == finger.nets[0] and last.w == finger.w and finger.w >= 0.3:
            x -= OVERLAP
        else:
            raise SystemExit(f"{finger.name}: its left diffusion {finger.nets[0]} meets {last.nets[2]} of "
                             f"{last.name}; put a GAP between them")
        placed.append((finger, x))
        x += finger.width
        previous = finger
    return placed, x


def route_cell(name, rows, ports, width=None, fixed=None, reserved=(), dummy_all=False):
    """Places rows of fingers and joins their pins by Metal2 tracks and full-height Metal3 columns.

    fixed gives nets whose column must stand at a given x (the column's buses); reserved are x
    that other columns keep clear of.
    """
    fixed = dict(fixed or {})
    cell = layout.create_cell(name)
    built = [(kind, *place_row(kind, entries, dummy_all)) for kind, entries in rows]
    inner = max(total for _, _, total in built)
    width = width if width is not None else inner + 1.2
    if inner > width - 0.6:
        raise SystemExit(f"{name}: a row is {inner:.2f} um wide, more than {width - 0.6:.2f} um")

    # rows at their own origin, centred across the cell
    row_cells = []
    for index, (kind, placed, total) in enumerate(built):
        row = layout.create_cell(f"{name}_row{index}")
        offset = round((width - total) / 2, 2)
        top = max(finger.top for finger, _ in placed if finger.mos)
        pins = []
        for finger, x in placed:
            pins += finger.place(row, offset + x, top)
        row_cells.append((kind, row, pins, placed, offset, top))

    groups = {}
    for index, (_, _, pins, _, _, _) in enumerate(row_cells):
        for pin in pins:
            group = groups.setdefault((pin.net, index, pin.kind), [])
            if all(abs(other.x - pin.x) > 0.01 for other in group):  # a shared diffusion is one pin
                group.append(pin)
    count = {}
    for net, _, _ in groups:
        count[net] = count.get(net, 0) + 1
    column_nets = sorted({net for net, n in count.items() if n > 1} | {net for net in ports if net in count}
                         | {net for net in fixed if net in count})
    missing = [net for net in ports if net not in count]
    if missing:
        raise SystemExit(f"{name}: ports {missing} have no device")

    # column per net, near the middle of its pins, clear of every other column
    columns = {net: x for net, x in fixed.items() if net in column_nets}
    taken = list(columns.values()) + list(reserved)
    for net in sorted((net for net in column_nets if net not in columns),
                      key=lambda item: -sum(len(pins) for key, pins in groups.items() if key[0] == item)):
        xs = sorted(pin.x for key, pins in groups.items() if key[0] == net for pin in pins)
        goal = xs[len(xs) // 2]
        for step in range(400):
            candidate = round((goal + (step // 2 + 1) * TRACK * (1 if step % 2 else -1)) / 0.01) * 0.01
            if 0.4 < candidate < width - 0.4 and all(abs(candidate - other) >= 0.5 for other in taken) \
                    and all(abs(candidate - x) >= 0.35 for x in xs):
                break
        else:
            raise SystemExit(f"{name}: no column left for {net}")
        columns[net] = candidate
        taken.append(candidate)

    # tracks: source and drain over their strips (or below a row whose gates all contact above),
    # gates beyond their contacts
    y, previous_kind, previous_activ_top = 0.0, None, None
    wells = []
    for index, (kind, row, pins, placed, offset, top) in enumerate(row_cells):
        used, tracks = {}, []
        mine = [(key, pins_of) for key, pins_of in groups.items() if key[1] == index]
        mine.sort(key=lambda item: (item[0][2] != "sd", -(max(p.x for p in item[1]) - min(p.x for p in item[1]))))
        pads_down = any(pin.kind == "gate_down" for pin in pins)
        for (net, _, kind_of), pins_of in mine:
            if len(pins_of) == 1 and net not in columns:
                continue
            xs = [pin.x for pin in pins_of] + ([columns[net]] if net in columns else [])
            start, end = min(xs) - 0.145, max(xs) + 0.145
            if end - start < 0.8:
                end = start + 0.8
            if kind_of == "sd":
                highest = min(pin.high for pin in pins_of)
                slot = max(0, int((highest - 0.145 - 0.2 + 1e-6) // TRACK))
                while slot >= 0 and not slots_free(used, slot, start, end):
                    slot -= 1
                if slot < 0:
                    if pads_down:
                        raise SystemExit(f"{name}: no track over row {index} for {net}")
                    slot = -1
                    while not slots_free(used, slot, start, end):
                        slot -= 1
                level = 0.2 + slot * TRACK if slot >= 0 else -PAD_OFFSET + (slot + 1) * TRACK
            elif kind_of == "gate_up":
                slot = 100
                while not slots_free(used, slot, start, end):
                    slot += 1
                level = top + PAD_OFFSET + (slot - 100) * TRACK
            else:
                slot = -100
                while not slots_free(used, slot, start, end):
                    slot -= 1
                level = -PAD_OFFSET + (slot + 100) * TRACK
            used.setdefault(slot, []).append((start, end))
            tracks.append((net, kind_of, level, start, end, pins_of))

        # extent of the row about its Activ
        drawn = db.DBox()
        for layer in ("activ", "gatpoly", "metal1"):
            drawn += row.dbbox_per_layer(layers[layer])
        low = min([drawn.bottom] + [level - 0.15 for _, _, level, _, _, _ in tracks])
        high = max([drawn.top] + [level + 0.15 for _, _, level, _, _, _ in tracks])
        base = y - low if index else -low + 0.1
        if previous_kind is not None and previous_kind != kind:
            # NWell edge 0.31 um from the NMOS Activ and 0.31 um around the PMOS Activ
            base = max(base, previous_activ_top + 0.62 + 0.05)
        for net, kind_of, level, start, end, pins_of in tracks:
            level_abs = base + level
            box(cell, "metal2", start, level_abs - 0.1, end, level_abs + 0.1)
            for pin in pins_of:
                via1(cell, pin.x, level_abs)
                if kind_of == "sd":
                    if level < pin.low + 0.145:
                        box(cell, "metal1", pin.x - 0.105, level_abs - 0.145, pin.x + 0.105, base + pin.low + 0.3)
                    elif level > pin.high - 0.145:
                        box(cell, "metal1", pin.x - 0.105, base + pin.high - 0.3, pin.x + 0.105, level_abs + 0.145)
                else:
                    box(cell, "metal1", pin.x - PAD / 2, base + pin.y, pin.x + PAD / 2, level_abs)
                    box(cell, "metal1", pin.x - 0.105, level_abs - 0.145, pin.x + 0.105, level_abs + 0.145)
            if net in columns:
                via2(cell, columns[net], level_abs)
        cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DVector(0, base))))

        # wells and implants over the whole row
        mos = [(finger, x + offset) for finger, x in placed if finger.mos]
        taps = [(finger, x + offset) for finger, x in placed if not finger.mos]
        if kind == "pmos":
            left = min(x for _, x in mos)
            right = max(x + finger.width for finger, x in mos)
            box(cell, "psd", left - 0.18, base - 0.3, right + 0.18, base + top + 0.3)
            edges = [(x - 0.31, x + finger.width + 0.31) for finger, x in mos]
            edges += [(x - 0.24, x + finger.width + 0.24) for finger, x in taps]
            well = [min(e[0] for e in edges), base - 0.31, max(e[1] for e in edges),
                    base + max([finger.top + 0.31 for finger, _ in mos] + [finger.top + 0.24 for finger, _ in taps])]
            if wells and previous_kind == "pmos":
                # stacked PMOS rows share one NWell and one pSD, since gaps under 0.62 and 0.31 um
                # would break NW.b and pSD.b
                below = wells[-1]
                box(cell, "nwell", max(below[0], well[0]), below[3] - 0.01, min(below[2], well[2]), well[1] + 0.01)
                box(cell, "psd", max(below[4], left - 0.18), below[3] - 0.31, min(below[5], right + 0.18), base - 0.29)
            well += [left - 0.18, right + 0.18]
            box(cell, "nwell", *well[:4])
            wells.append(well)
        previous_kind, previous_activ_top = kind, base + top
        y = base + high + ROW_SPACE

    height = y - ROW_SPACE + 0.1
    for net, x in columns.items():
        box(cell, "metal3", x - 0.1, 0.0, x + 0.1, height)
    return Routed(cell, {net: columns[net] for net in ports if net in columns}, width, height, columns)


# ASSEMBLY

# heights in the unit of its port tracks in Metal4: T and L share one, so that a column's pixel output
# on its right edge meets the next column's left input; U stands above T for the links in Metal5
UNIT_LEVELS = {"L": 3.0, "T": 3.0, "EN": 6.0, "EN_N": 9.0, "U": 12.0}
REPLICA_LEVELS = dict(UNIT_LEVELS, L=1.5)
FOLLOW_LEVELS = {"A": 4.0, "B": 12.0, "VBN": 20.0, "RA": 8.0, "RB": 16.0}
LINK_X = 19.55        # Metal5 from each row's T down to the next row's U
BL_X = 0.45           # Metal5 from the bitline bus down to the column's foot
RA_X, RB_X = 1.15, 1.85   # Metal5 from the followers up through the replica's units


class Column:
    def __init__(self):
        self.cell = layout.create_cell("bumpcol")
        self.pins = []   # (net, layer, box)

    def pin(self, net, layer, start, level, end, text):
        """A port: its label in the top cell and its shape for the LEF."""
        label(self.cell, text, net, (start + end) / 2, level)
        self.pins.append((net, layer, db.DBox(start, level - 0.1, end, level + 0.1)))

    def bus_pin(self, net, x, wide, y0, y1):
        label(self.cell, "text3", net, x, (y0 + y1) / 2)
        self.pins.append((net, "metal3", db.DBox(x - wide / 2, y0, x + wide / 2, y1)))


def place_unit(column, unit, y0, edges, levels=UNIT_LEVELS):
    """One unit at y0 with its ports on Metal4 tracks, each reaching the x range that edges gives it."""
    cell = column.cell
    cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(db.DVector(0, y0))))
    ends = {}
    for port, level in levels.items():
        x = unit.ports[port]
        start, end = edges.get(port, (x, x))
        start, end = min(start, x - 0.145), max(end, x + 0.145)
        box(cell, "metal4", start, y0 + level - 0.1, end, y0 + level + 0.1)
        via3(cell, x, y0 + level)
        ends[port] = (start, end, y0 + level)
    return ends


def build():
    unit = route_cell("unit", UNIT, UNIT_PORTS, width=WIDTH)
    if unit.ports["L"] > unit.ports["T"] - 0.6:
        raise SystemExit("the unit's L column stands right of its T column, so their Metal4 ports would cross")
    buses = {net: unit.columns[net] for net in ("VDD", "VSS", "VBP", "VBK", "BL")}
    spare = route_cell("unit_dummy", UNIT, [], width=WIDTH, fixed={n: buses[n] for n in ("VDD", "VSS")},
                       reserved=[buses[n] for n in ("VBP", "VBK", "BL")], dummy_all=True)
    follow = route_cell("replica_follow", replica_rows(), REPLICA_PORTS, width=WIDTH,
                        fixed={n: buses[n] for n in ("VDD", "VSS", "VBK")}, reserved=[buses["VBP"], buses["BL"]])
    column = Column()
    cell = column.cell

    # FOOT: followers, loads and the keep-alive bias
    cell.insert(db.DCellInstArray(follow.cell.cell_index(), db.DTrans()))
    for net, level in FOLLOW_LEVELS.items():
        x = follow.ports[net]
        reach = {"RA": RA_X, "RB": RB_X}.get(net)
        start = reach - 0.145 if reach is not None else 0.0
        box(cell, "metal4", min(start, x - 0.145), level - 0.1, max(start + 0.29, x + 0.145), level + 0.1)
        via3(cell, x, level)
        if reach is not None:
            via4(cell, reach, level)
        else:
            column.pin(net, "metal4", 0.0, level, x + 0.145, "text4")
    y = follow.height + 0.6

    # REPLICA: two units always read, each bump pair on A-B of one sign
    replica_tops = []
    for t, other in (("RA", "RB"), ("RB", "RA")):
        ends = place_unit(column, unit, y, {"T": (RA_X if t == "RA" else RB_X,) * 2,
                                                 "U": (RA_X if other == "RA" else RB_X,) * 2,
                                                 "L": (RA_X if other == "RA" else RB_X,) * 2,
                                                 "EN": (buses["VDD"],) * 2, "EN_N": (buses["VSS"],) * 2},
                          REPLICA_LEVELS)
        for port, net in (("T", t), ("U", other), ("L", other)):
            via4(cell, RA_X if net == "RA" else RB_X, ends[port][2])
        via3(cell, buses["VDD"], ends["EN"][2])
        via3(cell, buses["VSS"], ends["EN_N"][2])
        replica_tops.append(ends)
        y += PITCH
    for x in (RA_X, RB_X):
        box(cell, "metal5", x - 0.1, min(FOLLOW_LEVELS["RA"], FOLLOW_LEVELS["RB"]) - 0.145,
            x + 0.1, replica_tops[-1]["U"][2] + 0.145)
    blr_top = y - PITCH + unit.height
    # the bitline of the replica is BLR, on the pixel units' bitline column, down to the foot
    box(cell, "metal3", buses["BL"] - 0.1, 0.0, buses["BL"] + 0.1, blr_top)
    column.bus_pin("BLR", buses["BL"], 0.2, 0.0, 0.6)

    # DUMMY UNIT between the replica and the rows, so that both see the same surroundings
    cell.insert(db.DCellInstArray(spare.cell.cell_index(), db.DTrans(db.DVector(0, y))))
    y += PITCH

    # ROWS 15 down to 0, bottom to top
    bl_bottom = y - PITCH - 0.5
    rows = {}
    for r in reversed(range(ROWS)):
        rows[r] = place_unit(column, unit, y, {"L": (0.0, 0.0), "T": (WIDTH, WIDTH), "U": (LINK_X, LINK_X),
                                                  "EN": (0.0, WIDTH), "EN_N": (0.0, WIDTH)})
        y += PITCH
    height = y - PITCH + unit.height + 0.1

    # pixel outputs: OUT[r] is T of row r and U of row r+1; row 0 is its own upper neighbour
    for r in range(ROWS):
        top = rows[r]["T"][2]
        bottom = rows[r + 1]["U"][2] if r + 1 < ROWS else top
        if r == 0:
            top = rows[0]["U"][2]
        if bottom < top:
            box(cell, "metal5", LINK_X - 0.1, bottom - 0.145, LINK_X + 0.1, top + 0.145)
            for level in {bottom, top, rows[r]["T"][2]}:
                via4(cell, LINK_X, level)
        column.pin(f"OUT{r}", "metal4", WIDTH - 0.6, rows[r]["T"][2], WIDTH, "text4")
        column.pin(f"LIN{r}", "metal4", 0.0, rows[r]["L"][2], 0.6, "text4")
        column.pin(f"EN{r}", "metal4", 0.0, rows[r]["EN"][2], 0.6, "text4")
        column.pin(f"EN_N{r}", "metal4", 0.0, rows[r]["EN_N"][2], 0.6, "text4")

    # BUSES over the devices: Metal3 columns the column's whole length
    for net in ("VDD", "VSS", "VBP", "VBK"):
        box(cell, "metal3", buses[net] - 0.1, 0.0, buses[net] + 0.1, height)
        if net != "VBK":
            column.bus_pin(net, buses[net], 0.2, height - 0.6, height)
    box(cell, "metal3", buses["BL"] - 0.1, bl_bottom, buses["BL"] + 0.1, height)
    # the bitline leaves at the foot in Metal5, beside the replica's BLR
    drop = bl_bottom + 0.3
    box(cell, "metal4", min(BL_X, buses["BL"]) - 0.145, drop - 0.1, max(BL_X, buses["BL"]) + 0.145, drop + 0.1)
    via3(cell, buses["BL"], drop)
    via4(cell, BL_X, drop)
    box(cell, "metal5", BL_X - 0.1, 0.0, BL_X + 0.1, drop + 0.145)
    label(cell, "text5", "BL", BL_X, 0.3)
    column.pins.append(("BL", "metal5", db.DBox(BL_X - 0.1, 0.0, BL_X + 0.1, 0.6)))
    return column, unit, follow, height


# LEF

LEF_LAYERS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5"}


def write_lef(column, width, height, path):
    """The column's abstract: its size, each port on its own metal and obstructions over the rest."""
    def rect(item):
        return f"RECT {item.left:.3f} {item.bottom:.3f} {item.right:.3f} {item.top:.3f} ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO bumpcol", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", "  FOREIGN bumpcol 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    pin_regions = {}
    for net, layer, shape in column.pins:
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "SIGNAL")
        direction = "INOUT" if use != "SIGNAL" else ("OUTPUT" if net in ("BL", "BLR") else "INPUT")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {LEF_LAYERS[layer]} ;", f"        {rect(shape)}", "    END", f"  END {net}"]
        pin_regions.setdefault(layer, db.Region()).insert(shape.to_itype(layout.dbu))
    lines.append("  OBS")
    for layer, name in LEF_LAYERS.items():
        region = db.Region(column.cell.begin_shapes_rec(layers[layer])).merged()
        if layer in pin_regions:
            # a pin's own metal stays open only where the pin is; the wire it belongs to is obstruction
            region -= pin_regions[layer]
        if region.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        for polygon in region.each():
            for part in polygon.decompose_trapezoids():
                lines.append(f"      {rect(part.bbox().to_dtype(layout.dbu))}")
    lines += ["  END", "END bumpcol", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def render(path, name, width, height):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.active_cellview().layout().assign(layout)
    view.select_cell(layout.cell(name).cell_index(), index)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), width, height)

    # a text chunk after the header says where the picture comes from
    data = path.read_bytes()
    text = b"Comment\x00Generated by layout/bumpcol.py, which also writes build/gds/bumpcol.gds."
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    path.write_bytes(data[:33] + chunk + data[33:])


def main():
    column, unit, follow, height = build()
    out = ROOT / "build/gds/bumpcol.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    bbox = column.cell.dbbox()
    print(f"unit {unit.width:.2f} x {unit.height:.2f} um at a {PITCH:.0f} um pitch")
    for devices, what, arrangement in PAIRS:
        print(f"  {what} ({devices}): {arrangement}")
    print(f"bumpcol {bbox.width():.2f} x {bbox.height():.2f} um, written to {out.relative_to(ROOT)}")
    write_lef(column, WIDTH, height, ROOT / "build/lef/bumpcol.lef")
    print("LEF written to build/lef/bumpcol.lef")
    render(ROOT / "doc/bumpcol_layout.png", "bumpcol", 200, 1200)
    render(ROOT / "doc/bumpunit_layout.png", "unit", 800, 640)


if __name__ == "__main__":
    main()
