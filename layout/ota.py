"""Drawn OTA core"""

import math

from devices import (BAR, CLEAR, GATE_GAP, ISLAND_GAP, LEVEL_PITCH, LVT_GAP, RESISTOR_HEAD, SD, TAP, TRUNK,
                     TRUNK_PITCH, VIA3, WELL, WELL_GAP, Canvas, Row, Wiring, bus, centre_of, centres, edge_pins,
                     extent, head_contact, implant, islands, mim, mos, nm, resistor, ring, snap, stack, trunk, via1,
                     via2, via3, write_cell)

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


def build():
    canvas = Canvas("ota")
    wiring = Wiring(canvas)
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
    small_n = Row(canvas, wiring, "nfet", 0, core, 0,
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
    stage_n = Row(canvas, wiring, "nfet", 0, core, small_n.y1 - TAP,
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
        row = Row(canvas, wiring, "pfet", x1, x1 + span, stage_n.y1 + 800, [net, drain], ["vb2f"],
                  height=nm(10), rail=net)
        islands(row, x1 + margin, [spec])
        buffers.append(row)

    # place the mirror: M9 and M10 in ABBA with M14 in one island, M11 beside them
    mirror = Row(canvas, wiring, "nfet", 0, core, buffers[0].y1 + 800,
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
    small_p = Row(canvas, wiring, "pfet", 0, core, well_bottom,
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
    stage_p = Row(canvas, wiring, "pfet", 0, core, small_p.y1 - TAP,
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
    sources = Row(canvas, wiring, "pfet", 0, core, stage_p.y1 - TAP,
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
            wiring.via(net, x, y)
    pair_y1 = upper + w + GATE_GAP + BAR + 1000 + margin
    for y in (lower, upper):
        for x in (TAP / 2, core - TAP / 2):
            wiring.via("VSS", x, pair_levels[y]["VSS"])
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
    wiring.trunks = trunks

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
            wiring.land(net, pair_levels[y][net])

    # land the trunks on the input stage's gate bars
    def bar_landing(net, bar):
        x = trunks[net]
        y = (bar[1] + bar[3]) / 2
        if not bar[0] + 160 <= x <= bar[2] - 160:
            canvas.box("met1", min(x - 160, bar[0]), bar[1], max(x + 160, bar[2]), bar[3])
        wiring.via(net, x, y)
        wiring.land(net, y)

    upper_main, lower_main = pair[1], pair[4]
    bar_landing("INP", upper_main.bars["INP"])
    bar_landing("INP", lower_main.bars["INP"])
    bar_landing("INN", upper_main.bars["INN"])
    bar_landing("VB4", tail.bars["VB4"])
    bar_landing("EN_OTA", tail_switch.bars["EN_OTA"])

    # land the supply trunks on the rings
    wiring.land_on_ring("VDD", sources.y1 - TAP / 2)
    for y in (TAP / 2, mirror.y1 - TAP / 2, pair_y0 + TAP / 2):
        wiring.land_on_ring("VSS", y)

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
    wiring.extend("OUT", out_y)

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
    wiring.via("rf", x, y)
    wiring.land("rf", y)
    x, y = head_contact(canvas, vb2f_head)
    stack(canvas, x, y, 4)
    wiring.extend("vb2f", y)
    canvas.box("met4", cf[2] - 1000, y - 200, x + 200, y + 200)

    # bring the stage nodes out on met3 lines beside the core, for the RD-CD networks and RG
    v2_y = snap((buffers[1].y0 + buffers[1].y1) / 2)
    wiring.land("v2", v2_y)
    lines = {}
    for index, (net, y) in enumerate((("v3", stage_n.levels["v3"]), ("v4", stage_n.levels["v4"]),
                                       ("v2", v2_y), ("v1", stage_n.gate_levels["v1"]),
                                       ("d1", stage_n.levels["d1"]))):
        x = core + 800 + index * TRUNK_PITCH
        wiring.reach(net, x, y)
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

    wiring.finish()

    # pin the ports at the cell's top and bottom edges and label the nets that the benches probe
    edge_pins(canvas, wiring, top=("VB1", "VDD", "INP", "INN", "VB4"),
              bottom=("VSS", "EN_OTA", "EN_OUT", "VB3", "OUT", "VB2"))
    for net, row in (("v1", stage_n), ("v2", mirror), ("v3", stage_n), ("v4", stage_n), ("d1", stage_n)):
        canvas.label("met2", net, trunks[net], row.levels[net])
    return canvas, core, top


def main():
    write_cell(build()[0], "build/layout/ota.gds")


if __name__ == "__main__":
    main()
