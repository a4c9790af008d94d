"""Kit devices drawn from the sky130 layers"""

import sys

import klayout.db as kdb


# kit layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5),
    "met3.label": (70, 5), "met4.label": (71, 5),
    "li.pin": (67, 16), "met1.pin": (68, 16), "met2.pin": (69, 16),
    "met3.pin": (70, 16), "met4.pin": (71, 16),
}

# rule values (nm)
SD = 290
ENDCAP = 130
GATE_GAP = 350
BAR = 330
CONTACT = 170
LICON_PITCH = 340
MCON_PITCH = 360
VIA1 = 150
VIA2 = 200
VIA3 = 200
VIA3_PITCH = 2000
TAP = 410
IMPLANT = 125
WELL = 180
WELL_GAP = 1300         # between n-wells on different nets
LVT = 180
BUS = 320
TRUNK = 400
ISLAND_GAP = 400
LVT_GAP = 800           # extra island gap on both sides of the lvt pfets, for their marker
CLEAR = 700
LEVEL_PITCH = 600
TRUNK_PITCH = 800

# res_high_po of w = 0.35 um with a 0.19 x 2.0 um contact slot in each head
RESISTOR_WIDTH = 350
RESISTOR_HEAD = 2160
RESISTOR_SLOT = 2000
RESISTOR_PITCH = 1000
RESISTOR_BAR_MAX = 84000
RPM_WIDTH = 1270


def snap(value, grid=5):
    return int(round(value / grid)) * grid


class Canvas:
    """A cell with the kit's layers."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(kdb.Box(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def square(self, layer, x, y, size):
        half = size / 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(kdb.Text(text, kdb.Trans(snap(x), snap(y))))

    def pin(self, layer, text, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + ".pin", x1, y1, x2, y2)
        self.label(layer, text, (x1 + x2) / 2, (y1 + y2) / 2)

    def write(self, path):
        self.layout.write(path)


def centres(start, stop, size, pitch, margin):
    """Centres of as many cuts of size as fit in start..stop, margin clear at each end."""
    room = stop - start - 2 * margin
    count = max(1, int((room - size) // pitch) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [snap(first + index * pitch) for index in range(count)]


def cuts(canvas, layer, x1, y1, x2, y2, size, pitch, margin):
    for x in centres(x1, x2, size, pitch, margin):
        for y in centres(y1, y2, size, pitch, margin):
            canvas.square(layer, x, y, size)


# Contacts and vias, each with the metal on both sides

def via1(canvas, x, y):
    canvas.square("via1", x, y, VIA1)
    canvas.box("met1", x - 145, y - 160, x + 145, y + 160)
    canvas.box("met2", x - 160, y - 160, x + 160, y + 160)


def via2(canvas, x, y):
    canvas.square("via2", x, y, VIA2)
    canvas.box("met2", x - 160, y - 185, x + 160, y + 185)
    canvas.box("met3", x - 200, y - 200, x + 200, y + 200)


def via3(canvas, x, y):
    canvas.square("via3", x, y, VIA3)
    canvas.box("met3", x - 200, y - 200, x + 200, y + 200)
    canvas.box("met4", x - 200, y - 200, x + 200, y + 200)


def stack(canvas, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point."""
    via1(canvas, x, y)
    if top >= 3:
        via2(canvas, x, y)
        canvas.box("met3", x - 200, y - 350, x + 200, y + 350)
    if top >= 4:
        via3(canvas, x, y)


def bus(canvas, y, x1, x2, layer="met2"):
    return canvas.box(layer, x1, y - BUS / 2, x2, y + BUS / 2)


def trunk(canvas, x, y1, y2, layer="met3"):
    return canvas.box(layer, x - TRUNK / 2, y1, x + TRUNK / 2, y2)


# MOS transistors

class Mos:
    def __init__(self, kind, x, y, w, l, columns, gates):
        self.kind = kind
        self.x, self.y, self.w, self.l = x, y, w, l
        self.nets = columns
        self.gates = gates
        self.width = len(gates) * l + len(columns) * SD
        self.box = (x, y, x + self.width, y + w)
        self.columns = [(x + SD / 2 + index * (SD + l), net) for index, net in enumerate(columns)]
        self.fingers = [(x + SD + index * (SD + l), net) for index, net in enumerate(gates)]
        self.bars = {}


def mos(canvas, kind, x, y, w, l, columns, gates, sides=None, tie=None):
    """Fingers of one diffusion island. columns: source and drain nets left to right;
    gates: one net for each finger; sides: the bar side of each gate net (top or bottom);
    tie: a rail that the gate bar is joined to in local interconnect (a dummy)."""
    if isinstance(gates, str):
        gates = [gates] * (len(columns) - 1)
    assert len(gates) == len(columns) - 1
    sides = sides or {}
    device = Mos(kind, x, y, w, l, columns, gates)
    canvas.box("diff", *device.box)

    # contact the source and drain columns
    for cx, net in device.columns:
        cuts(canvas, "licon", cx - 85, y, cx + 85, y + w, CONTACT, LICON_PITCH, 80)
        canvas.box("li", cx - 85, y, cx + 85, y + w)
        cuts(canvas, "mcon", cx - 85, y, cx + 85, y + w, CONTACT, MCON_PITCH, 80)
        canvas.box("met1", cx - 145, y, cx + 145, y + w)

    # join each gate net's fingers on a bar
    for net in dict.fromkeys(gates):
        side = sides.get(net, "top")
        xs = [fx for fx, name in device.fingers if name == net]
        x1, x2 = min(xs), max(xs) + l
        if tie is not None:
            x1, x2 = x, x + device.width
        if x2 - x1 < BAR:
            middle = (x1 + x2) / 2
            x1, x2 = middle - BAR / 2, middle + BAR / 2
        if side == "top":
            y1 = y + w + GATE_GAP
        else:
            y1 = y - GATE_GAP - BAR
        bar = (x1, y1, x2, y1 + BAR)
        device.bars[net] = bar
        canvas.box("poly", *bar)
        cuts(canvas, "licon", *bar, CONTACT, LICON_PITCH, 80)
        canvas.box("npc", x1 - 20, y1 - 20, x2 + 20, y1 + BAR + 20)
        canvas.box("li", *bar)
        cuts(canvas, "mcon", *bar, CONTACT, MCON_PITCH, 80)
        canvas.box("met1", *bar)
        for fx, name in device.fingers:
            if name != net:
                continue
            if side == "top":
                canvas.box("poly", fx, y - ENDCAP, fx + l, y1 + BAR)
            else:
                canvas.box("poly", fx, y1, fx + l, y + w + ENDCAP)

    # tie a dummy's gate to its columns
    if tie is not None:
        bar = device.bars[tie]
        for cx, net in device.columns:
            if bar[1] > y:
                canvas.box("li", cx - 85, y + w, cx + 85, bar[1] + 1)
            else:
                canvas.box("li", cx - 85, bar[3] - 1, cx + 85, y)
    return device


def implant(canvas, kind, boxes):
    """Select, and the lvt marker, over a group of islands."""
    x1 = min(b[0] for b in boxes) - IMPLANT
    y1 = min(b[1] for b in boxes) - IMPLANT
    x2 = max(b[2] for b in boxes) + IMPLANT
    y2 = max(b[3] for b in boxes) + IMPLANT
    canvas.box("psdm" if kind.startswith("pfet") else "nsdm", x1, y1, x2, y2)
    if kind.endswith("lvt"):
        canvas.box("lvtn", x1 - LVT + IMPLANT, y1 - LVT + IMPLANT, x2 + LVT - IMPLANT, y2 + LVT - IMPLANT)


def tap_strip(canvas, kind, x1, y1, x2, y2):
    """A contacted tap strip: p-tap for the substrate, n-tap for the n-well."""
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("psdm" if kind == "ptap" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    cuts(canvas, "licon", x1, y1, x2, y2, CONTACT, LICON_PITCH, 120)
    canvas.box("li", x1, y1, x2, y2)
    cuts(canvas, "mcon", x1, y1, x2, y2, CONTACT, MCON_PITCH, 120)
    canvas.box("met1", x1, y1, x2, y2)


def ring(canvas, kind, x1, y1, x2, y2):
    """Tap ring whose outer edge is x1, y1, x2, y2."""
    tap_strip(canvas, kind, x1, y1, x2, y1 + TAP)
    tap_strip(canvas, kind, x1, y2 - TAP, x2, y2)
    tap_strip(canvas, kind, x1, y1 + TAP, x1 + TAP, y2 - TAP)
    tap_strip(canvas, kind, x2 - TAP, y1 + TAP, x2, y2 - TAP)


# Poly resistor

def resistor(canvas, x, top, length, first="left", count=None, width=RESISTOR_WIDTH):
    """res_high_po of w = 0.35 um, or of width nm, as horizontal bars of equal length stacked down
    from top, joined in series by local interconnect at alternate ends. The first terminal is bar 0's
    head on the side first, the last is on the same side for an even count of bars.
    Returns both terminal heads and the outline."""
    count = count or -(-nm(length) // RESISTOR_BAR_MAX)
    bar = snap(nm(length) / count)
    pitch = RESISTOR_PITCH + width - RESISTOR_WIDTH
    heads = []
    for index in range(count):
        y2 = top - index * pitch
        y1 = y2 - width
        canvas.box("polyres", x, y1, x + bar, y2)
        canvas.box("poly", x - RESISTOR_HEAD, y1, x + bar + RESISTOR_HEAD, y2)
        pair = {"left": (x - RESISTOR_HEAD, y1, x, y2), "right": (x + bar, y1, x + bar + RESISTOR_HEAD, y2)}
        for head in pair.values():
            middle = (head[0] + head[2]) / 2
            # one slot across the head, the most that fits at w = 0.69 um as well
            canvas.box("licon", middle - RESISTOR_SLOT / 2, y1 + width / 2 - 95, middle + RESISTOR_SLOT / 2,
                       y1 + width / 2 + 95)
            canvas.box("li", *head)
        heads.append(pair)

    # join the bars at alternate ends
    side = "right" if first == "left" else "left"
    for index in range(count - 1):
        upper, lower = heads[index][side], heads[index + 1][side]
        canvas.box("li", upper[0], lower[1], upper[2], upper[3])
        side = "left" if side == "right" else "right"

    bottom = min(top - (count - 1) * pitch - width - 200, top + 200 - RPM_WIDTH)
    outline = (x - RESISTOR_HEAD - 200, bottom, x + bar + RESISTOR_HEAD + 200, top + 200)
    canvas.box("rpm", *outline)
    canvas.box("psdm", outline[0] + 75, outline[1] + 75, outline[2] - 75, outline[3] - 75)
    canvas.box("npc", outline[0] + 105, outline[1] + 105, outline[2] - 105, outline[3] - 105)
    return heads[0][first], heads[-1][side], outline


def head_contact(canvas, head):
    """mcon and met1 on a resistor head; returns the centre."""
    x, y = centre_of(head)
    cuts(canvas, "mcon", head[0], head[1], head[2], head[3], CONTACT, MCON_PITCH, 90)
    canvas.box("met1", head[0], head[1] - 30, head[2], head[3] + 30)
    return x, y


# MIM capacitor

def mim(canvas, x, y, width, height=None):
    """cap_mim_m3_1 of width x height um (square if no height): capm top plate on met4 through
    a via3 grid, met3 bottom plate 0.14 um larger all round. Returns the capm box."""
    height = width if height is None else height
    plate = canvas.box("capm", x, y, x + width, y + height)
    canvas.box("met3", x - 140, y - 140, x + width + 140, y + height + 140)
    canvas.box("met4", x, y, x + width, y + height)
    cuts(canvas, "via3", x, y, x + width, y + height, VIA3, VIA3_PITCH, 200)
    return plate


# Rows on tap rings, and the met2 levels and met3 trunks that join them

class Wiring:
    """Horizontal met2 buses at fixed levels and vertical met3 trunks, one of each for a net where needed."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.buses = {}
        self.trunks = {}
        self.landings = {}

    def via(self, net, x, y):
        via1(self.canvas, x, y)
        self.buses.setdefault((net, y), []).append(x)

    def reach(self, net, x, y):
        self.buses.setdefault((net, y), []).append(x)

    def land(self, net, y):
        x = self.trunks[net]
        via2(self.canvas, x, y)
        self.buses.setdefault((net, y), []).append(x)
        self.landings.setdefault(net, []).append(y)

    def land_on_ring(self, net, y):
        """Land the net's trunk on a tap ring's met1 at y."""
        via1(self.canvas, self.trunks[net], y)
        self.land(net, y)

    def extend(self, net, y):
        self.landings.setdefault(net, []).append(y)

    def finish(self):
        for (net, y), xs in self.buses.items():
            bus(self.canvas, y, min(xs) - BUS / 2, max(xs) + BUS / 2)
        for net, ys in self.landings.items():
            trunk(self.canvas, self.trunks[net], min(ys) - TRUNK / 2, max(ys) + TRUNK / 2)


class Row:
    """Islands of one type on one tap ring. Source and drain nets get met2 levels over the
    islands (place = "over") or below them ("below"); gate bars are on top, with a met1 riser
    to a met2 level above each bar."""

    def __init__(self, canvas, wiring, kind, x1, x2, y0, nets, gates, place="over", height=0, rail=None,
                 shared=None, gate_shared=None):
        self.canvas, self.wiring, self.kind = canvas, wiring, kind
        self.x1, self.x2, self.y0 = x1, x2, y0
        self.rail = rail or ("VSS" if kind.startswith("nfet") else "VDD")
        self.devices = []
        start = y0 + TAP + CLEAR
        if place == "over":
            self.diff = start
            self.levels = {net: start + 500 + index * LEVEL_PITCH for index, net in enumerate(nets)}
            self.top = start + height
        else:
            self.levels = {net: start + index * LEVEL_PITCH for index, net in enumerate(nets)}
            self.top = start + len(nets) * LEVEL_PITCH + height
        self.place = place
        self.height = height
        bar_top = self.top + GATE_GAP + BAR
        self.gate_levels = {net: bar_top + 500 + index * LEVEL_PITCH for index, net in enumerate(gates)}
        # put each shared net on its owner's level, where the two buses must stay apart
        for net, owner in (shared or {}).items():
            self.levels[net] = self.levels[owner]
        for net, owner in (gate_shared or {}).items():
            self.gate_levels[net] = self.gate_levels[owner]
        self.y1 = bar_top + 500 + max(len(gates) - 1, 0) * LEVEL_PITCH + BUS / 2 + CLEAR + TAP

    def add(self, x, w, l, columns, gates, tie=False):
        y = self.diff if self.place == "over" else self.top - w
        kind = self.kind
        device = mos(self.canvas, kind, x, y, w, l, columns, gates if not tie else self.rail,
                     tie=self.rail if tie else None)
        self.devices.append(device)
        return device

    def dummy(self, x, w, l):
        return self.add(x, w, l, [self.rail, self.rail], self.rail, tie=True)

    def finish(self):
        canvas, wiring = self.canvas, self.wiring
        for device in self.devices:
            for x, net in device.columns:
                y = self.levels[net]
                if y < device.y:
                    canvas.box("met1", x - 145, y - 160, x + 145, device.y)
                wiring.via(net, x, y)
            for net, bar in device.bars.items():
                if net == self.rail:
                    continue
                y = self.gate_levels[net]
                x = (bar[0] + bar[2]) / 2
                canvas.box("met1", x - 145, bar[1], x + 145, y + 160)
                wiring.via(net, x, y)

        # take the rail level to both ring sides
        if self.rail in self.levels:
            y = self.levels[self.rail]
            for x in (self.x1 + TAP / 2, self.x2 - TAP / 2):
                wiring.via(self.rail, x, y)

        implant(self.canvas, self.kind, [device.box for device in self.devices])
        ring(self.canvas, "ptap" if self.kind.startswith("nfet") else "ntap", self.x1, self.y0, self.x2, self.y1)

    def land(self, net):
        """Land the net's trunk on every level of this row that carries the net."""
        if net in self.levels:
            self.wiring.land(net, self.levels[net])
        if net in self.gate_levels:
            self.wiring.land(net, self.gate_levels[net])


def islands(row, x, specs):
    """Place islands left to right from x; each spec is (w, l, columns, gates), ("dummy", w, l)
    or ("space", width). Returns the devices."""
    devices = []
    for spec in specs:
        if spec[0] == "space":
            x += spec[1]
            continue
        if spec[0] == "dummy":
            device = row.dummy(x, spec[1], spec[2])
        else:
            device = row.add(x, *spec)
        devices.append(device)
        x += device.width + ISLAND_GAP
    return devices


def extent(specs):
    """Width of the islands that islands() places for specs."""
    width = -ISLAND_GAP
    for spec in specs:
        if spec[0] == "space":
            width += spec[1]
            continue
        l, count = (spec[2], 2) if spec[0] == "dummy" else (spec[1], len(spec[2]))
        width += (count - 1) * l + count * SD + ISLAND_GAP
    return width


def nm(value):
    return snap(value * 1000)


def centre_of(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def row_nets(specs, rail):
    """Source and drain nets, then gate nets, of the islands in specs, each once and the rail first."""
    columns = [rail] + [net for spec in specs if spec[0] not in ("dummy", "space") for net in spec[2]]
    gates = [spec[3] for spec in specs if spec[0] not in ("dummy", "space")]
    return list(dict.fromkeys(columns)), list(dict.fromkeys(gates))


# Ports and output

def edge_pins(canvas, wiring, top=(), bottom=()):
    """Run each net's met3 trunk to the cell's top or bottom edge and pin it there."""
    box = canvas.cell.bbox()
    for net in top:
        x = wiring.trunks[net]
        trunk(canvas, x, min(wiring.landings[net]), box.top)
        canvas.pin("met3", net, x - TRUNK / 2, box.top - 2 * TRUNK, x + TRUNK / 2, box.top)
    for net in bottom:
        x = wiring.trunks[net]
        trunk(canvas, x, box.bottom, max(wiring.landings[net]))
        canvas.pin("met3", net, x - TRUNK / 2, box.bottom, x + TRUNK / 2, box.bottom + 2 * TRUNK)


def write_cell(canvas, default):
    """Write the cell to the path on the command line, or to default, and print its size."""
    path = sys.argv[1] if len(sys.argv) > 1 else default
    canvas.write(path)
    box = canvas.cell.bbox()
    print(f"layout: wrote {path}, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
