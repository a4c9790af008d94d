"""Drawn OTA core"""

import math
import sys

import klayout.db as kdb

# Sizes that a designer would change (um), each as its device in ip/ota.spice

RD1_LENGTH = 754
RD2_LENGTH = 120        # RD2a and RD2b
RG_LENGTH = 1005
RF_LENGTH = 1077
CC_WIDTH = 111.6
CC_HEIGHT = 89.3
CD1_SIDE = 18
CD2_SIDE = 21
CF_SIDE = 87
PAIR_FINGER = 5         # M1, M2: 8 fingers each, in two rows
TAIL_FINGER = 5.1       # M0: three in series of three in parallel
SOURCE_FINGER = 20      # M3, M4: 12 fingers each
MIRROR_FINGER = 12      # M9, M10, M14: 4 fingers each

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

def resistor(canvas, x, top, length, first="left", count=None):
    """res_high_po of w = 0.35 um as horizontal bars of equal length stacked down from top,
    joined in series by local interconnect at alternate ends. The first terminal is bar 0's
    head on the side first, the last is on the same side for an even count of bars.
    Returns both terminal heads and the outline."""
    count = count or -(-nm(length) // RESISTOR_BAR_MAX)
    bar = snap(nm(length) / count)
    heads = []
    for index in range(count):
        y2 = top - index * RESISTOR_PITCH
        y1 = y2 - RESISTOR_WIDTH
        canvas.box("polyres", x, y1, x + bar, y2)
        canvas.box("poly", x - RESISTOR_HEAD, y1, x + bar + RESISTOR_HEAD, y2)
        pair = {"left": (x - RESISTOR_HEAD, y1, x, y2), "right": (x + bar, y1, x + bar + RESISTOR_HEAD, y2)}
        for head in pair.values():
            middle = (head[0] + head[2]) / 2
            canvas.box("licon", middle - RESISTOR_SLOT / 2, y1 + 80, middle + RESISTOR_SLOT / 2, y2 - 80)
            canvas.box("li", *head)
        heads.append(pair)

    # join the bars at alternate ends
    side = "right" if first == "left" else "left"
    for index in range(count - 1):
        upper, lower = heads[index][side], heads[index + 1][side]
        canvas.box("li", upper[0], lower[1], upper[2], upper[3])
        side = "left" if side == "right" else "right"

    bottom = min(top - (count - 1) * RESISTOR_PITCH - RESISTOR_WIDTH - 200, top + 200 - RPM_WIDTH)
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

class Router:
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

    def __init__(self, canvas, router, kind, x1, x2, y0, nets, gates, place="over", height=0, rail=None):
        self.canvas, self.router, self.kind = canvas, router, kind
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
        canvas, router = self.canvas, self.router
        for device in self.devices:
            for x, net in device.columns:
                y = self.levels[net]
                if y < device.y:
                    canvas.box("met1", x - 145, y - 160, x + 145, device.y)
                router.via(net, x, y)
            for net, bar in device.bars.items():
                if net == self.rail:
                    continue
                y = self.gate_levels[net]
                x = (bar[0] + bar[2]) / 2
                canvas.box("met1", x - 145, bar[1], x + 145, y + 160)
                router.via(net, x, y)

        # take the rail level to both ring sides
        if self.rail in self.levels:
            y = self.levels[self.rail]
            for x in (self.x1 + TAP / 2, self.x2 - TAP / 2):
                router.via(self.rail, x, y)

        implant(self.canvas, self.kind, [device.box for device in self.devices])
        ring(self.canvas, "ptap" if self.kind.startswith("nfet") else "ntap", self.x1, self.y0, self.x2, self.y1)

    def land(self, net):
        """Land the net's trunk on every level of this row that carries the net."""
        if net in self.levels:
            self.router.land(net, self.levels[net])
        if net in self.gate_levels:
            self.router.land(net, self.gate_levels[net])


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


def build():
    canvas = Canvas("ota")
    router = Router(canvas)
    margin = TAP + CLEAR

    # take the core width from the stage 1 source row: M3 (A) and M4 (B) in ABBA BAAB ABBA, then M12
    w, l = nm(SOURCE_FINGER), nm(8)
    pattern = {"A": (w, l, ["s3", "f1", "s3"], "VB1"), "B": (w, l, ["s4", "f2", "s4"], "VB1")}
    source_specs = ([("dummy", w, l)] + [pattern[name] for name in "ABBABAABABBA"] + [("dummy", w, l)]
                    + [(nm(16), nm(4), ["s12", "v2", "s12"], "VB1"), ("dummy", nm(16), nm(4))])
    core = 2 * margin + extent(source_specs)
    axis = snap(core / 2)
    right = core - margin

    # place the enable nfets, clamps, filter switches and the class-AB bias sink
    small_n = Row(canvas, router, "nfet", 0, core, 0,
                  ["VSS", "en_otab", "en_outb", "v1", "d1", "v4", "vb2f", "s11", "VB2", "rf", "sbp", "vabp", "vabn"],
                  ["EN_OTA", "EN_OUT", "en_otab", "en_outb", "VB4"], place="below", height=nm(4))
    islands(small_n, margin + nm(4), [
        (nm(1), nm(0.15), ["rf", "VB2"], "EN_OTA"),             # xsf
        (nm(2), nm(0.15), ["VB2", "vb2f"], "en_outb"),          # xbp
    ])
    islands(small_n, axis - nm(2), [
        (nm(1), nm(0.15), ["VSS", "d1"], "en_otab"),            # xkd1
        (nm(1), nm(0.15), ["d1", "v1"], "en_outb"),             # xhn
        (nm(1), nm(0.15), ["v1", "VSS"], "en_otab"),            # xkv1
    ])
    islands(small_n, right - nm(20), [
        (nm(0.5), nm(0.15), ["VSS", "en_otab"], "EN_OTA"),      # xien_n
        (nm(0.5), nm(0.15), ["VSS", "en_outb"], "EN_OUT"),      # xiout_n
        (nm(1), nm(0.15), ["VSS", "v4"], "en_otab"),            # xkv4
        (nm(1), nm(0.15), ["VSS", "vabn"], "en_otab"),          # xkan
        (nm(2), nm(0.15), ["VSS", "s11"], "EN_OTA"),            # xs11
        (nm(1), nm(0.15), ["VSS", "sbp"], "EN_OTA"),            # xsbp
        (nm(4), nm(2), ["sbp", "vabp"], "VB4"),                 # MBP
    ])

    # place the current buffers' nfets, the output sinks and the class-AB nfets with their replicas
    stage_n = Row(canvas, router, "nfet", 0, core, small_n.y1 - TAP,
                  ["VSS", "n1", "d1", "n2", "v1", "s16", "OUT", "v3", "v4", "rb", "vabn"],
                  ["VB3", "v1", "v4", "EN_OUT", "vabn", "rb"], place="below", height=nm(10))
    buffers_n = [
        (nm(6), nm(0.5), ["n1", "d1", "n1", "d1", "n1"], "VB3"),      # M7
        (nm(6), nm(0.5), ["n2", "v1", "n2", "v1", "n2"], "VB3"),      # M8
    ]
    islands(stage_n, axis - snap(extent(buffers_n) / 2), buffers_n)
    output_n = [
        (nm(10), nm(0.5), ["VSS", "s16", "VSS", "s16"], "EN_OUT"),    # xs16
        (nm(7), nm(1), ["s16", "OUT"] * 2 + ["s16"], "v1"),           # M16
        (nm(10), nm(0.5), ["s16", "OUT"], "v4"),                      # M17
        (nm(1), nm(0.5), ["VSS", "rb"], "rb"),                         # MR17
        (nm(2.5), nm(0.5), ["rb", "vabn"], "vabn"),                    # MRAN
        (nm(4), nm(0.5), ["v4", "v3"], "vabn"),                        # MAN
    ]
    devices = islands(stage_n, right - extent(output_n), output_n)
    implant(canvas, "nfet_lvt", [device.box for device in devices[2:]])

    # place M5 and M6 side by side, each in a well of its own tied to its source
    buffers = []
    for net, drain in (("f1", "d1"), ("f2", "v1")):
        spec = (nm(10), nm(0.5), [net, drain] * 3 + [net], "vb2f")
        span = extent([spec]) + 2 * margin
        x1 = axis - WELL - WELL_GAP // 2 - span if net == "f1" else axis + WELL + WELL_GAP // 2
        row = Row(canvas, router, "pfet", x1, x1 + span, stage_n.y1 + 800, [net, drain], ["vb2f"],
                  height=nm(10), rail=net)
        islands(row, x1 + margin, [spec])
        buffers.append(row)

    # place the mirror: M9 and M10 in ABBA with M14 in one island, M11 beside them
    mirror = Row(canvas, router, "nfet", 0, core, buffers[0].y1 + 800,
                 ["VSS", "v4", "n1", "n2", "s11", "v2"], ["d1", "v1"], height=nm(14.7))
    w, l = nm(MIRROR_FINGER), nm(6)
    mirror_specs = [
        ("dummy", w, l),
        (w, l, ["VSS", "n1", "VSS", "n2", "VSS", "n2", "VSS", "n1", "VSS", "v4", "VSS", "v4", "VSS"], "d1"),   # M9 M10 M14
        (nm(14.7), l, ["s11", "v2"], "v1"),                                             # M11
        ("dummy", nm(14.7), l),
    ]
    islands(mirror, right - extent(mirror_specs), mirror_specs)

    # place the source switches, enable pfets, clamps and the class-AB bias source in the n-well
    well_bottom = mirror.y1 + 800
    small_p = Row(canvas, router, "pfet", 0, core, well_bottom,
                  ["VDD", "s3", "s4", "s12", "en_otab", "en_outb", "v2", "v3", "d1", "v1", "sbn", "vabn", "vabp"],
                  ["en_otab", "EN_OTA", "EN_OUT", "VB1"], place="below", height=nm(5))
    islands(small_p, axis - nm(26), [
        (nm(5), nm(0.15), ["VDD", "s3", "VDD"], "en_otab"),     # xs3
        (nm(5), nm(0.15), ["VDD", "s4", "VDD"], "en_otab"),     # xs4
    ])
    islands(small_p, axis - nm(0.5), [
        (nm(1), nm(0.15), ["d1", "v1"], "EN_OUT"),              # xhp
    ])
    islands(small_p, right - nm(20), [
        (nm(2), nm(0.15), ["VDD", "s12"], "en_otab"),           # xs12
        (nm(1), nm(0.15), ["VDD", "en_otab"], "EN_OTA"),        # xien_p
        (nm(1), nm(0.15), ["VDD", "v2"], "EN_OTA"),             # xkv2
        (nm(1), nm(0.15), ["VDD", "v3"], "EN_OTA"),             # xkv3
        (nm(1), nm(0.15), ["VDD", "vabp"], "EN_OTA"),           # xkap
        (nm(1), nm(0.15), ["VDD", "en_outb"], "EN_OUT"),        # xiout_p
        (nm(1), nm(0.15), ["VDD", "sbn"], "en_otab"),           # xsbn
        (nm(4), nm(2), ["vabn", "sbn", "vabn"], "VB1"),         # MBN
    ])

    # place stage 3, the output source and the class-AB pfet, each lvt device beside its replica
    stage_p = Row(canvas, router, "pfet", 0, core, small_p.y1 - TAP,
                  ["VDD", "v3", "s15", "OUT", "ra", "vabp", "v4"],
                  ["v2", "en_outb", "v3", "ra", "vabp"], place="below", height=nm(10))
    output_p = [
        (nm(10), nm(0.5), ["VDD", "s15"] * 3 + ["VDD"], "en_outb"),   # xs15
        ("space", LVT_GAP),
        (nm(10), nm(0.5), ["s15", "OUT"] * 2 + ["s15"], "v3"),        # M15
        (nm(1), nm(0.5), ["VDD", "ra"], "ra"),                         # MR15
        (nm(5), nm(0.5), ["ra", "vabp"], "vabp"),                      # MRAP
        (nm(8), nm(0.5), ["v3", "v4"], "vabp"),                        # MAP
        ("space", LVT_GAP),
        (nm(10), nm(0.5), ["VDD", "v3", "VDD"], "v2"),                # M13
    ]
    devices = islands(stage_p, right - extent(output_p), output_p)
    implant(canvas, "pfet_lvt", [device.box for device in devices[1:5]])

    # place the stage 1 sources
    sources = Row(canvas, router, "pfet", 0, core, stage_p.y1 - TAP,
                  ["VDD", "s3", "f1", "s4", "f2", "s12", "v2"], ["VB1"], height=nm(SOURCE_FINGER))
    islands(sources, margin, source_specs)

    rows = [small_n, stage_n] + buffers + [mirror, small_p, stage_p, sources]
    for row in rows:
        row.finish()
    canvas.box("nwell", -WELL, well_bottom - WELL, core + WELL, sources.y1 + WELL)
    for row in buffers:
        canvas.box("nwell", row.x1 - WELL, row.y0 - WELL, row.x2 + WELL, row.y1 + WELL)

    # place the input pair, M1 (A) and M2 (B) in ABBA over BAAB on a shared tail
    # The two rows face each other, so one INN bar serves both and the INP bars lie outside.
    pair_y0 = sources.y1 + 800
    lower = pair_y0 + margin + 1000
    upper = lower + nm(PAIR_FINGER) + 2 * GATE_GAP + 2 * BAR - BAR
    w, l = nm(PAIR_FINGER), nm(1.7)
    main = 8 * l + 9 * SD
    end = l + 2 * SD
    start = axis - snap(main / 2) - ISLAND_GAP - end
    pair = []
    for y, columns, gates, sides in (
            (upper, ["tail", "f2", "tail", "f1", "tail", "f1", "tail", "f2", "tail"],
             ["INP"] * 2 + ["INN"] * 4 + ["INP"] * 2, {"INN": "bottom"}),
            (lower, ["tail", "f1", "tail", "f2", "tail", "f2", "tail", "f1", "tail"],
             ["INN"] * 2 + ["INP"] * 4 + ["INN"] * 2, {"INP": "bottom"})):
        x = start
        pair.append(mos(canvas, "nfet_lvt", x, y, w, l, ["VSS", "VSS"], "VSS", tie="VSS"))
        x += end + ISLAND_GAP
        pair.append(mos(canvas, "nfet_lvt", x, y, w, l, columns, gates, sides=sides))
        x += main + ISLAND_GAP
        pair.append(mos(canvas, "nfet_lvt", x, y, w, l, ["VSS", "VSS"], "VSS", tie="VSS"))
    implant(canvas, "nfet_lvt", [device.box for device in pair])

    # place the tail source and its switch clear of the lvt marker
    # Its three series groups of three fingers share one island, tail to t1, t1 to t2, t2 to s0.
    x = start + 2 * (end + ISLAND_GAP) + main + nm(1.5)
    tail = mos(canvas, "nfet", x, lower, nm(TAIL_FINGER), nm(2),
               ["tail", "t1", "tail", "t1", "t2", "t1", "t2", "s0", "t2", "s0"], "VB4")
    x += tail.width + ISLAND_GAP
    tail_switch = mos(canvas, "nfet", x, lower, nm(1), nm(0.15), ["s0", "VSS"], "EN_OTA", sides={"EN_OTA": "bottom"})
    implant(canvas, "nfet", [tail.box, tail_switch.box])

    # join the pair's columns on levels over each row
    pair_levels = {}
    for y in (lower, upper):
        pair_levels[y] = {net: y + 500 + index * LEVEL_PITCH
                          for index, net in enumerate(["VSS", "tail", "f1", "f2", "s0", "t1", "t2"])}
    for device in pair + [tail, tail_switch]:
        levels = pair_levels[device.y]
        for x, net in device.columns:
            y = levels[net]
            if y + 160 > device.y + device.w:
                canvas.box("met1", x - 145, device.y + device.w, x + 145, y + 160)
            router.via(net, x, y)
    pair_y1 = upper + w + GATE_GAP + BAR + 1000 + margin
    for y in (lower, upper):
        for x in (TAP / 2, core - TAP / 2):
            router.via("VSS", x, pair_levels[y]["VSS"])
    ring(canvas, "ptap", 0, pair_y0, core, pair_y1)

    top = pair_y1

    # set the trunk columns: the input stage's near the axis, the filter's at the left, the later stages' at the right
    trunks = {
        "INP": axis - 2400, "f1": axis - 1200, "tail": axis, "f2": axis + 1200, "INN": axis + 2400,
        "d1": axis - 3600, "v1": axis + 3600, "n1": axis + 4800, "n2": axis + 6000,
        "VB1": axis - 14000, "VDD": axis - 15600, "s3": axis - 22000, "s4": axis - 22800,
        "VSS": TAP / 2, "vb2f": 2600, "rf": 3400, "VB2": 4200,
        "VB4": centre_of(tail.bars["VB4"])[0], "EN_OTA": centre_of(tail_switch.bars["EN_OTA"])[0],
    }
    # Each output gate's trunk runs between trunks that follow its own rail (v3 between ra and s12,
    # v4 between s11 and en_otab). vb2f stays at the left and below the n-well, clear of nets that follow VDD.
    for index, net in enumerate(["v2", "s11", "v4", "en_otab", "OUT", "en_outb", "ra", "v3", "s12", "EN_OUT",
                                 "VB3", "vabp", "vabn", "rb"]):
        trunks[net] = right - nm(16) + index * TRUNK_PITCH
    router.trunks = trunks

    # land the trunks on the row levels
    spans = {
        "f1": [sources, buffers[0]], "f2": [sources, buffers[1]],
        "d1": [buffers[0], small_p, mirror, stage_n, small_n],
        "v1": [buffers[1], small_p, mirror, stage_n, small_n],
        "n1": [mirror, stage_n], "n2": [mirror, stage_n], "vb2f": [buffers[0], small_n],
        "VB1": [sources, small_p], "s3": [sources, small_p], "s4": [sources, small_p],
        "v2": [sources, stage_p, small_p, mirror], "v3": [stage_p, small_p, stage_n],
        "v4": [stage_p, mirror, stage_n, small_n], "OUT": [stage_p, stage_n],
        "s11": [mirror, small_n], "s12": [sources, small_p],
        "en_otab": [small_p, small_n], "en_outb": [stage_p, small_p, small_n],
        "EN_OUT": [small_p, stage_n, small_n], "EN_OTA": [small_p, small_n], "VB3": [stage_n],
        "VB4": [small_n], "VB2": [small_n], "rf": [small_n],
        "vabp": [stage_p, small_p, small_n], "vabn": [small_p, stage_n, small_n], "ra": [stage_p], "rb": [stage_n],
    }
    for net, span in spans.items():
        for row in span:
            row.land(net)
    for net in ("f1", "f2", "tail"):
        for y in (lower, upper):
            router.land(net, pair_levels[y][net])

    # land the trunks on the input stage's gate bars
    def bar_landing(net, bar):
        x = trunks[net]
        y = (bar[1] + bar[3]) / 2
        if not bar[0] + 160 <= x <= bar[2] - 160:
            canvas.box("met1", min(x - 160, bar[0]), bar[1], max(x + 160, bar[2]), bar[3])
        router.via(net, x, y)
        router.land(net, y)

    upper_main, lower_main = pair[1], pair[4]
    bar_landing("INP", upper_main.bars["INP"])
    bar_landing("INP", lower_main.bars["INP"])
    bar_landing("INN", upper_main.bars["INN"])
    bar_landing("VB4", tail.bars["VB4"])
    bar_landing("EN_OTA", tail_switch.bars["EN_OTA"])

    # land the supply trunks on the rings
    def ring_landing(net, y):
        x = trunks[net]
        via1(canvas, x, y)
        router.land(net, y)

    ring_landing("VDD", sources.y1 - TAP / 2)
    for y in (TAP / 2, mirror.y1 - TAP / 2, pair_y0 + TAP / 2):
        ring_landing("VSS", y)

    # place Cc/2 twice, mirrored about the pair's axis, and join their bottom plates below them
    # The plates start just under the mirror's n2 level, so that both top-plate straps run straight in.
    cc = nm(CC_WIDTH)
    cc_y = mirror.levels["n2"] - 1000
    left_cc = mim(canvas, -2140 - cc, cc_y, cc, nm(CC_HEIGHT))
    right_cc = mim(canvas, core + 2140, cc_y, cc, nm(CC_HEIGHT))
    out_y = cc_y - 700
    for plate in (left_cc, right_cc):
        canvas.box("met3", plate[0] - 140, out_y - 300, plate[2] + 140, plate[1])
        for x in centres(plate[0], plate[2], VIA3, nm(10), 500):
            via3(canvas, x, out_y)
    canvas.box("met4", left_cc[0], out_y - 200, right_cc[2], out_y + 200)
    via3(canvas, trunks["OUT"], out_y)
    router.extend("OUT", out_y)

    # strap the top plates to f2 and n2
    f2_y = sources.levels["f2"]
    canvas.box("met4", left_cc[2] - 1000, f2_y - 200, trunks["f2"] + 200, f2_y + 200)
    via3(canvas, trunks["f2"], f2_y)
    n2_y = mirror.levels["n2"]
    canvas.box("met4", trunks["n2"] - 200, n2_y - 200, right_cc[0] + 1000, n2_y + 200)
    via3(canvas, trunks["n2"], n2_y)

    # place CF under the left Cc/2, bottom plate on VSS, and RF under the core beside the filter switches
    cf = mim(canvas, -2140 - nm(CF_SIDE), out_y - 1800 - nm(CF_SIDE), nm(CF_SIDE))
    vss_y = snap((cf[1] + cf[3]) / 2)
    canvas.box("met3", cf[2], vss_y - 1000, trunks["VSS"] + TRUNK / 2, vss_y + 1000)
    rf_head, vb2f_head, _ = resistor(canvas, trunks["vb2f"] + RESISTOR_HEAD / 2, -2000, RF_LENGTH, count=14)
    x, y = head_contact(canvas, rf_head)
    router.via("rf", x, y)
    router.land("rf", y)
    x, y = head_contact(canvas, vb2f_head)
    stack(canvas, x, y, 4)
    router.extend("vb2f", y)
    canvas.box("met4", cf[2] - 1000, y - 200, x + 200, y + 200)

    # bring the stage nodes out on met3 lines beside the core, for the RD-CD networks and RG
    v2_y = snap((buffers[1].y0 + buffers[1].y1) / 2)
    router.land("v2", v2_y)
    lines = {}
    for index, (net, y) in enumerate((("v3", stage_n.levels["v3"]), ("v4", stage_n.levels["v4"]),
                                       ("v2", v2_y), ("v1", stage_n.gate_levels["v1"]),
                                       ("d1", stage_n.levels["d1"]))):
        x = core + 800 + index * TRUNK_PITCH
        router.reach(net, x, y)
        via2(canvas, x, y)
        lines[net] = [x, y, y]

    def line_landing(net, x, y):
        line = lines[net]
        via2(canvas, line[0], y)
        bus(canvas, y, line[0], x)
        line[1:] = [min(line[1], y), max(line[2], y)]

    def head_landing(net, head):
        x, y = head_contact(canvas, head)
        via1(canvas, x, y)
        line_landing(net, x, y)

    def plate_landing(net, plate, depth):
        x = plate[0] + 1500
        canvas.box("met3", x - 200, plate[1] - depth - 200, x + 200, plate[1])
        via2(canvas, x, plate[1] - depth)
        line_landing(net, x, plate[1] - depth)

    def top_plate(head, plate):
        x, y = head_contact(canvas, head)
        stack(canvas, x, y, 4)
        landing = min(max(x, plate[0] + 1000), plate[2] - 1000)
        canvas.box("met4", min(x, landing) - 200, y - 200, max(x, landing) + 200, y + 200)
        canvas.box("met4", landing - 200, plate[3] - 1000, landing + 200, y + 200)

    # place RG and RD1 under the right Cc/2, CD1 at the far end below them, RD2a and RD2b side by side beside it
    column = core + 5500 + 200 + RESISTOR_HEAD
    rg_v1, rg_d1, rg_box = resistor(canvas, column, out_y - 300 - 2500, RG_LENGTH)
    head_landing("v1", rg_v1)
    head_landing("d1", rg_d1)
    rd1_v1, rd1_x1, rd1_box = resistor(canvas, column, rg_box[1] - 1700, RD1_LENGTH)
    head_landing("v1", rd1_v1)
    cd1 = mim(canvas, right_cc[2] - nm(CD1_SIDE), rd1_box[1] - 2000 - nm(CD1_SIDE), nm(CD1_SIDE))
    top_plate(rd1_x1, cd1)
    plate_landing("v2", cd1, 1200)
    # RD2 bars stay within 24 um, so that both halves fit beside CD1 at any length.
    x = column
    for node, depth in (("v3", 1200), ("v4", 2400)):
        rd2_v2, rd2_x2, rd2_box = resistor(canvas, x, rd1_box[1] - 1700, RD2_LENGTH, count=math.ceil(RD2_LENGTH / 24))
        head_landing("v2", rd2_v2)
        cd2 = mim(canvas, rd2_box[2] - 1200 - nm(CD2_SIDE), rd2_box[1] - 2000 - nm(CD2_SIDE), nm(CD2_SIDE))
        top_plate(rd2_x2, cd2)
        plate_landing(node, cd2, depth)
        x = rd2_box[2] + 1000 + 200 + RESISTOR_HEAD
    for x, y1, y2 in lines.values():
        trunk(canvas, x, y1 - TRUNK / 2, y2 + TRUNK / 2)

    router.finish()

    # pin the ports at the cell's top and bottom edges and label the nets that the benches probe
    box = canvas.cell.bbox()
    for net in ("VB1", "VDD", "INP", "INN", "VB4"):
        x = trunks[net]
        trunk(canvas, x, min(router.landings[net]), box.top)
        canvas.pin("met3", net, x - TRUNK / 2, box.top - 2 * TRUNK, x + TRUNK / 2, box.top)
    for net in ("VSS", "EN_OTA", "EN_OUT", "VB3", "OUT", "VB2"):
        x = trunks[net]
        trunk(canvas, x, box.bottom, max(router.landings[net]))
        canvas.pin("met3", net, x - TRUNK / 2, box.bottom, x + TRUNK / 2, box.bottom + 2 * TRUNK)
    for net, row in (("v1", stage_n), ("v2", mirror), ("v3", stage_n), ("v4", stage_n), ("d1", stage_n)):
        canvas.label("met2", net, trunks[net], row.levels[net])
    return canvas, core, top


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds"
    canvas, core, top = build()
    canvas.write(path)
    box = canvas.cell.bbox()
    print(f"layout: wrote {path}, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
