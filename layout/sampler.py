"""Drawn bootstrapped sampler"""

from devices import (BAR, GATE_GAP, ISLAND_GAP, SD, TAP, WELL, WELL_GAP, Canvas, centre_of, implant, mim, mos, nm, ring,
                     stack, tap_strip, via1, via2, write_cell)

# Sizes that a designer would change (um), each as its device in ip/sampler.spice

SWITCH_WIDTH = 0.84     # XMsw
DUMMY_WIDTH = 0.42      # XMdum
HOLD_SIDE = 49.85       # XChold
BOOT_SIDE = 7           # XCboot
DELAY_LENGTH = 1        # XMinv2p to XMinv4n
NARROW_WIDTH = 0.42     # the other nfets, XMnand1p, XMnand2p, XMxa and XMxu
WIDE_WIDTH = 0.84       # the other pfets

# Drawing (nm)

STRAP = 400             # gate straps of the switch and its dummy
TAP_GAP = 300           # tap to diffusion, and between logic islands
LINE = 200              # li, met1 and met2 wires
WIDE_LINE = 300         # met3 wires
PLATE_GAP = 1400        # other met3 to a MIM capacitor
TRACK_PITCH = 400       # met1 tracks between the logic rows


def line(canvas, layer, x1, y1, x2, y2, width=LINE):
    """A straight wire between two points on one axis."""
    half = width / 2
    canvas.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def path(canvas, layer, points, width=LINE):
    for start, end in zip(points, points[1:]):
        line(canvas, layer, *start, *end, width)


def rise_to_met3(canvas, point):
    via1(canvas, *point)
    via2(canvas, *point)


def build():
    canvas = Canvas("sampler")
    short, delay = nm(0.15), nm(DELAY_LENGTH)
    narrow, wide = nm(NARROW_WIDTH), nm(WIDE_WIDTH)
    switch_width = nm(SWITCH_WIDTH)

    # place the core nfets in one row, tops aligned, the switch and its dummy at the right
    # Each island has one finger, so its columns are free on the side away from its gate bar.
    top = narrow
    row = {}
    x = TAP + TAP_GAP
    for name, width, columns, gate, side in (
            ("bgnd", narrow, ["VSS", "BB"], "DISL", "bottom"),     # XMbgnd
            ("xd", narrow, ["X", "BB"], "ENX", "bottom"),          # XMxd
            ("bin", narrow, ["BB", "REFIN"], "G", "top"),          # XMbin
            ("g1", narrow, ["G", "GM"], "VDD", "top"),             # XMg1
            ("g2", narrow, ["GM", "VSS"], "DIS", "top"),           # XMg2
            ("sw", switch_width, ["REFIN", "VHOLD"], "G", "top"),
            ("dum", nm(DUMMY_WIDTH), ["VHOLD", "VHOLD"], "DIS", "top")):
        row[name] = mos(canvas, "nfet", x, top - width, width, short, columns, gate, sides={gate: side})
        x += row[name].width + ISLAND_GAP
    implant(canvas, "nfet", [device.box for device in row.values()])
    column = {name: [cx for cx, _ in device.columns] for name, device in row.items()}
    bar = {name: centre_of(list(device.bars.values())[0]) for name, device in row.items()}
    mid = top - narrow / 2

    # join BB and GM across island gaps in li
    for left, right in (("xd", "bin"), ("g1", "g2")):
        canvas.box("li", column[left][1] - 85, mid - 85, column[right][0] + 85, mid + 85)

    # hop BB over the X column
    for cx in (column["bgnd"][1], column["xd"][1]):
        via1(canvas, cx, mid)
    line(canvas, "met2", column["bgnd"][1], mid, column["xd"][1], mid)

    # join the VHOLD columns
    line(canvas, "met1", column["sw"][1], mid, column["dum"][1], mid)

    # tap the row left of XMbgnd and under the row
    floor = min(-GATE_GAP - BAR, top - switch_width) - 900
    tap_strip(canvas, "ptap", 0, floor, TAP, top + 200)
    canvas.box("li", TAP / 2, mid - 85, column["bgnd"][0] + 85, mid + 85)
    right_end = row["dum"].box[2] + 400
    tap_strip(canvas, "ptap", 0, floor - TAP, right_end, floor)
    line(canvas, "met1", column["g2"][1], row["g2"].y, column["g2"][1], floor)

    # raise the straps of the switch and its dummy by the same length, and XMbin's beside them
    strap_top = bar["sw"][1] + BAR / 2 + STRAP
    for name in ("bin", "sw", "dum"):
        canvas.box("met1", bar[name][0] - 145, bar[name][1], bar[name][0] + 145, strap_top)

    # join G on a band at the strap tops
    band = strap_top - 100
    canvas.box("met1", column["bin"][0] - 145, strap_top - 200, bar["sw"][0] + 145, strap_top)
    via1(canvas, column["g1"][0], mid)
    via1(canvas, column["g1"][0], band)
    line(canvas, "met2", column["g1"][0], mid, column["g1"][0], band)

    # take REFIN under the row from XMbin to the switch
    refin_y = -600
    for cx, device in ((column["bin"][1], row["bin"]), (column["sw"][0], row["sw"])):
        canvas.box("met1", cx - 145, min(device.y, refin_y), cx + 145, device.y + 1)
        via1(canvas, cx, refin_y)
    line(canvas, "met2", column["bin"][1], refin_y, column["sw"][0], refin_y)

    # place XMxu, XMtg and XMchg in the BT well, XMxu's X column over XMxd's
    # XMtg's X bar faces down, away from the G bars of XMchg and XMxu, which face up and join.
    well_y = strap_top + 1200
    xu = mos(canvas, "pfet", row["xd"].x, well_y + wide - narrow, narrow, short, ["X", "BT"], "G")
    pair = mos(canvas, "pfet", row["bin"].x, well_y, wide, short, ["G", "BT", "VDD"], ["X", "G"],
               sides={"X": "bottom", "G": "top"})
    implant(canvas, "pfet", [xu.box, pair.box])
    tap_x = pair.box[2] + TAP_GAP
    tap_strip(canvas, "ntap", tap_x, well_y, tap_x + TAP, well_y + wide)
    well = canvas.box("nwell", xu.x - WELL, well_y - WELL, tap_x + TAP + WELL, well_y + wide + WELL)
    g_bar = pair.bars["G"]
    canvas.box("met1", xu.bars["G"][0], g_bar[1], g_bar[2], g_bar[3])
    g_x, bt_x, vdd_x = [cx for cx, _ in pair.columns]
    canvas.box("met1", g_x - 145, well_y + wide, g_x + 145, g_bar[3])

    # run X up from XMxd through XMxu to XMtg's bar
    x_riser = column["xd"][0]
    x_bar = pair.bars["X"]
    line(canvas, "met1", x_riser, top, x_riser, xu.y)
    line(canvas, "met1", x_riser, centre_of(x_bar)[1], x_bar[0], centre_of(x_bar)[1])

    # drop G from XMtg to the band
    via1(canvas, g_x, well_y + 200)
    via1(canvas, g_x, band)
    line(canvas, "met2", g_x, well_y + 200, g_x, band)

    # join BT and stack it to met4 at the tap
    bt_y = well_y + wide - narrow / 2
    tap_middle = tap_x + TAP / 2
    for cx in (xu.columns[1][0], bt_x):
        via1(canvas, cx, bt_y)
    line(canvas, "met2", xu.columns[1][0], bt_y, tap_middle, bt_y)
    stack(canvas, tap_middle, bt_y, 4)

    # feed VDD to XMchg and to XMg1's gate under the well
    vdd_y = well_y - 350
    g1_bar = row["g1"].bars["VDD"]
    vdd_drop = g1_bar[2] + 200
    canvas.box("met1", g1_bar[0], g1_bar[1], vdd_drop + 145, g1_bar[3])
    via1(canvas, vdd_drop, bar["g1"][1])
    line(canvas, "met1", vdd_x, well_y, vdd_x, vdd_y)
    via1(canvas, vdd_x, vdd_y)
    via1(canvas, vdd_drop, vdd_y)
    line(canvas, "met2", vdd_drop, bar["g1"][1], vdd_drop, vdd_y)

    # run DIS over the band from XMg2 to the dummy's strap
    dis_y = strap_top + 400
    via1(canvas, *bar["g2"])
    via1(canvas, bar["dum"][0], strap_top - 160)
    path(canvas, "met2", [bar["g2"], (bar["g2"][0], dis_y), (bar["dum"][0], dis_y),
                          (bar["dum"][0], strap_top - 160)])

    # place XMxa in a VDD ring of its own left of the BT well
    ring_x2 = well[0] - WELL_GAP - WELL
    xa_x = ring_x2 - TAP - TAP_GAP - (2 * SD + short)
    ring_y1 = centre_of(x_bar)[1] - 1200
    xa = mos(canvas, "pfet", xa_x, ring_y1 + TAP + TAP_GAP + BAR + GATE_GAP, narrow, short, ["VDD", "X"], "ENX",
             sides={"ENX": "bottom"})
    implant(canvas, "pfet", [xa.box])
    ring_x1 = xa_x - TAP_GAP - TAP
    ring_y2 = xa.y + narrow + TAP_GAP + TAP
    ring(canvas, "ntap", ring_x1, ring_y1, ring_x2, ring_y2)
    canvas.box("nwell", ring_x1 - WELL, ring_y1 - WELL, ring_x2 + WELL, ring_y2 + WELL)
    xa_mid = xa.y + narrow / 2
    canvas.box("li", ring_x1 + TAP / 2, xa_mid - 85, xa.columns[0][0] + 85, xa_mid + 85)
    via1(canvas, xa.columns[1][0], xa_mid)
    via1(canvas, x_riser, xa_mid)
    line(canvas, "met2", xa.columns[1][0], xa_mid, x_riser, xa_mid)

    # place the bootstrap capacitor above the well and run BB up to its plate
    # The BB riser keeps to the well gap, clear of the X column.
    bb_x = ring_x2 + WELL + 600
    boot_y = bt_y + 350 + PLATE_GAP
    plate = mim(canvas, ring_x1 + 2000, boot_y, nm(BOOT_SIDE))
    via2(canvas, column["bgnd"][1], mid)
    path(canvas, "met3", [(column["bgnd"][1], mid), (bb_x, mid), (bb_x, boot_y)], WIDE_LINE)
    canvas.box("met4", tap_middle - 200, bt_y, tap_middle + 200, boot_y + 1000)

    # place the phase logic above the capacitor, pfets in a VDD ring under the nfets
    # Each island has one gate net, its bars facing the channel between the rows, where a met2 riser joins
    # the p and n bars and lands on a met1 track of the net.
    logic = [
        # p columns, n columns, gates, length, p width, gate risers from the island's left edge
        (["ENX", "VDD"], ["ENX", "VSS"], ["ENXB"], short, wide, [640]),                 # XMinv5p XMinv5n
        (["DISL", "NOR2"], ["DISL", "VSS"], ["SMPDD"], short, wide, [640]),             # XMnor4p XMnor4n
        (["NOR2", "VDD"], ["VSS", "DISL"], ["SMP"], short, wide, [90]),                 # XMnor3p XMnor3n
        (["ENXB", "VDD"], ["ENXB", "NANDN"], ["SMP"], short, narrow, [640]),            # XMnand1p XMnand1n
        (["VDD", "ENXB"], ["NANDN", "VSS"], ["SMPD"], short, narrow, [90]),             # XMnand2p XMnand2n
        (["SMPDD", "VDD"], ["SMPDD", "VSS"], ["SMPDB"], delay, wide, [800]),            # XMinv4p XMinv4n
        (["SMPDB", "VDD", "SMPD"], ["SMPDB", "VSS", "SMPD"], ["SMPD", "SMPB"], delay, wide,
         [800, 2090]),                                                                  # XMinv3 XMinv2
        (["SMPB", "VDD", "NOR1"], ["SMPB", "VSS", "DIS"], ["SMP", "SMP"], short, wide, [585]),  # XMinv1 XMnor1
        (["NOR1", "DIS"], ["VSS", "DIS"], ["SMPD"], short, wide, [90]),                 # XMnor2p XMnor2n
    ]
    tracks = {"SMP": 0, "ENXB": 1, "DISL": 2, "SMPD": 2, "SMPDD": 3, "SMPDB": 4, "SMPB": 4, "DIS": 4}
    outputs = set(tracks) | {"ENX"}
    logic_y = plate[3] + 140 + 2000
    p_y = logic_y + TAP + 400
    ring_top = p_y + wide + GATE_GAP + BAR + TAP_GAP
    track_y = [ring_top + TAP + TAP_GAP + index * TRACK_PITCH for index in range(5)]
    n_y = track_y[-1] + TRACK_PITCH + BAR + GATE_GAP
    strip_y = n_y + narrow + 400
    enx_riser = ring_x1 - WELL - 400
    x = enx_riser - SD / 2
    logic_x1 = x - TAP_GAP - TAP
    pfets, nfets, reach, risers = [], [], {}, []
    for p_columns, n_columns, gates, length, p_width, offsets in logic:
        pfet = mos(canvas, "pfet", x, p_y + wide - p_width, p_width, length, p_columns, gates,
                   sides={net: "top" for net in gates})
        nfet = mos(canvas, "nfet", x, n_y, narrow, length, n_columns, gates, sides={net: "bottom" for net in gates})
        pfets.append(pfet)
        nfets.append(nfet)

        # tie the rails, and take each output column towards the track of its net
        for (cx, p_net), (_, n_net) in zip(pfet.columns, nfet.columns):
            if p_net == "VDD":
                canvas.box("met1", cx - 145, logic_y + TAP, cx + 145, pfet.y)
            if n_net == "VSS":
                canvas.box("met1", cx - 145, n_y + narrow, cx + 145, strip_y)
            ends = [y for net, y in ((p_net, pfet.y + p_width / 2), (n_net, n_y + narrow / 2)) if net in outputs]
            net = p_net if p_net in outputs else n_net
            if net in tracks:
                ends.append(track_y[tracks[net]])
                reach.setdefault(net, []).append(cx)
            for y in ends:
                via1(canvas, cx, y)
            if ends:
                risers.append((cx, ends))

        # join each gate's bars across the channel
        for net, offset in zip(gates, offsets):
            gx = x + offset
            ends = [centre_of(pfet.bars[net])[1], centre_of(nfet.bars[net])[1], track_y[tracks[net]]]
            for bar_box in (pfet.bars[net], nfet.bars[net]):
                canvas.box("met1", min(bar_box[0], gx - 145), bar_box[1], max(bar_box[2], gx + 145), bar_box[3])
            for y in ends:
                via1(canvas, gx, y)
            line(canvas, "met2", gx, ends[0], gx, ends[1])
            reach.setdefault(net, []).append(gx)

        # merge the nitride cut over the two bars of the delay island
        # Drawn apart, the two cuts would sit 0.25 um apart, under the npc spacing.
        if len(gates) > 1:
            for device in (pfet, nfet):
                bars = list(device.bars.values())
                canvas.box("npc", bars[0][0] - 20, bars[0][1] - 20, bars[-1][2] + 20, bars[-1][3] + 20)
        x += pfet.width + TAP_GAP
    logic_x2 = x + TAP
    implant(canvas, "pfet", [device.box for device in pfets])
    implant(canvas, "nfet", [device.box for device in nfets])
    ring(canvas, "ntap", logic_x1, logic_y, logic_x2, ring_top + TAP)
    canvas.box("nwell", logic_x1 - WELL, logic_y - WELL, logic_x2 + WELL, ring_top + TAP + WELL)
    tap_strip(canvas, "ptap", logic_x1, strip_y, logic_x2, strip_y + TAP)

    # join the series nodes in li
    for devices, left in ((pfets, 1), (pfets, 7), (nfets, 3)):
        first, second = devices[left], devices[left + 1]
        y = first.y + first.w / 2
        canvas.box("li", first.columns[-1][0] - 85, y - 85, second.columns[0][0] + 85, y + 85)

    # draw the output risers, ENX's and DIS's running on down to the core, and the tracks
    dis_x = pfets[-1].columns[1][0]
    xd_bar = centre_of(row["xd"].bars["ENX"])
    enx_y = xd_bar[1] - 600
    for cx, ends in risers:
        ends = ends + [enx_y] * (cx == enx_riser) + [dis_y] * (cx == dis_x)
        line(canvas, "met2", cx, min(ends), cx, max(ends))
    disl_x = logic_x1 + TAP / 2
    reach["SMP"].append(logic_x1)
    reach["DISL"].append(disl_x)
    for net, xs in reach.items():
        line(canvas, "met1", min(xs), track_y[tracks[net]], max(xs), track_y[tracks[net]])

    # run ENX to XMxa and XMxd
    xa_bar = centre_of(xa.bars["ENX"])
    via1(canvas, *xa_bar)
    line(canvas, "met2", enx_riser, xa_bar[1], xa_bar[0], xa_bar[1])
    via1(canvas, *xd_bar)
    path(canvas, "met2", [(enx_riser, enx_y), (xd_bar[0], enx_y), xd_bar])

    # run DISL to XMbgnd in met3
    disl_top = (disl_x, track_y[tracks["DISL"]])
    bgnd_bar = centre_of(row["bgnd"].bars["DISL"])
    for point in (disl_top, bgnd_bar):
        rise_to_met3(canvas, point)
    path(canvas, "met3", [disl_top, (disl_x, bgnd_bar[1]), bgnd_bar], WIDE_LINE)

    # feed VDD from the logic ring to XMxa's ring in met3, and down the right to the core in met2
    # Both drops keep 1.5 um from the capacitor's plate.
    xa_ring = (ring_x1 + TAP / 2, ring_y2 - TAP / 2)
    logic_ring = (ring_x1 + TAP / 2, logic_y + TAP / 2)
    for point in (xa_ring, logic_ring):
        rise_to_met3(canvas, point)
    line(canvas, "met3", *xa_ring, *logic_ring, WIDE_LINE)
    vdd_right = plate[2] + 140 + 1500
    via1(canvas, vdd_right, logic_y + TAP / 2)
    path(canvas, "met2", [(vdd_right, logic_y + TAP / 2), (vdd_right, vdd_y), (vdd_x, vdd_y)])
    line(canvas, "met2", dis_x, dis_y, bar["dum"][0], dis_y)

    # place the hold capacitor right of the core and run VHOLD to it on met4
    vhold_x = column["dum"][1]
    stack(canvas, vhold_x, mid, 4)
    hold_x = max(vhold_x + 200 + PLATE_GAP, logic_x2 + 700, dis_x + 700)
    hold = mim(canvas, hold_x, floor - TAP + 140, nm(HOLD_SIDE))
    canvas.box("met4", vhold_x - 200, mid - 200, hold[0] + 1000, mid + 200)

    # tie the bottom plate to the tap strips under the core and above the logic
    for strip_x, y in ((right_end, floor - TAP), (logic_x2, strip_y)):
        for cx in (strip_x - 900, strip_x - 300):
            rise_to_met3(canvas, (cx, y + TAP / 2))
        canvas.box("met3", strip_x - 1100, y, hold[0], y + TAP)

    # pin the ports at the cell's edges
    box = canvas.cell.bbox()
    refin_x = column["sw"][0]
    canvas.box("met2", refin_x - 100, box.bottom, refin_x + 100, refin_y)
    canvas.pin("met2", "REFIN", refin_x - 100, box.bottom, refin_x + 100, box.bottom + 400)
    canvas.pin("met1", "VSS", right_end - 2000, box.bottom, right_end - 1000, floor)
    canvas.pin("met1", "VDD", box.left, logic_y + TAP, logic_x1 + TAP, ring_top)
    canvas.pin("met1", "SMP", box.left, track_y[0] - 100, logic_x1 + 400, track_y[0] + 100)
    y = (hold[1] + hold[3]) / 2
    canvas.pin("met4", "VHOLD", hold[2] - 1000, y - 1000, box.right, y + 1000)
    return canvas


def main():
    write_cell(build(), "build/layout/sampler.gds")


if __name__ == "__main__":
    main()
