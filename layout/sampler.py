"""Drawn bootstrapped sampler"""

from devices import (BAR, BUS, CLEAR, GATE_GAP, ISLAND_GAP, LEVEL_PITCH, SD, TAP, TRUNK_PITCH, WELL, WELL_GAP, Canvas,
                     Row, Wiring, edge_pins, extent, implant, islands, mim, mos, nm, stack, tap_strip, via1, via2,
                     via3, write_cell)

# Sizes that a designer would change (um), each as its device in ip/sampler.spice

SWITCH_WIDTH = 0.84     # XMsw
DUMMY_WIDTH = 0.42      # XMdum
HOLD_SIDE = 49.85       # XChold
BOOT_SIDE = 7           # XCboot
DELAY_LENGTH = 1        # XMinv2p to XMinv4n
NARROW_WIDTH = 0.42     # the other nfets, XMnand1p, XMnand2p, XMxa and XMxu
WIDE_WIDTH = 0.84       # the other pfets


def build():
    canvas = Canvas("sampler")
    wiring = Wiring(canvas)
    margin = TAP + CLEAR
    short, delay = nm(0.15), nm(DELAY_LENGTH)
    narrow, wide = nm(NARROW_WIDTH), nm(WIDE_WIDTH)

    # size the core on the nfet row: the phase logic at the left, the bootstrap nfets at the right
    logic_n = [
        (narrow, short, ["SMPB", "VSS", "DIS"], "SMP"),         # XMinv1n XMnor1n
        (narrow, short, ["DISL", "VSS"], "SMP"),                # XMnor3n
        (narrow, short, ["ENXB", "NANDN"], "SMP"),              # XMnand1n
        (narrow, short, ["NANDN", "VSS", "DIS"], "SMPD"),       # XMnand2n XMnor2n
        (narrow, short, ["DISL", "VSS"], "SMPDD"),              # XMnor4n
        (narrow, short, ["ENX", "VSS"], "ENXB"),                # XMinv5n
        (narrow, delay, ["SMPD", "VSS"], "SMPB"),               # XMinv2n
        (narrow, delay, ["SMPDB", "VSS"], "SMPD"),              # XMinv3n
        (narrow, delay, ["SMPDD", "VSS"], "SMPDB"),             # XMinv4n
    ]
    bootstrap_n = [
        (narrow, short, ["X", "BB"], "ENX"),                    # XMxd
        (narrow, short, ["BB", "REFIN"], "G"),                  # XMbin
        (narrow, short, ["G", "GM"], "VDD"),                    # XMg1
        (narrow, short, ["BB", "VSS"], "DISL"),                 # XMbgnd
        (narrow, short, ["GM", "VSS"], "DIS"),                  # XMg2
    ]
    core = 2 * margin + extent(logic_n) + 1000 + extent(bootstrap_n)

    # place the switch and its half-width dummy side by side right of the core, tops aligned
    # The pair's ring shares the nfet ring's right side, and the column above it carries only REFIN and DIS.
    switch_width, dummy_width = nm(SWITCH_WIDTH), nm(DUMMY_WIDTH)
    switch_x2 = core + 2 * CLEAR + 2 * (2 * SD + short) + ISLAND_GAP + TAP
    refin_y = margin + BUS / 2
    top = refin_y + 500 + switch_width
    x = core + CLEAR
    switch = mos(canvas, "nfet", x, top - switch_width, switch_width, short, ["REFIN", "VHOLD"], "G")
    x += switch.width + ISLAND_GAP
    dummy = mos(canvas, "nfet", x, top - dummy_width, dummy_width, short, ["VHOLD", "VHOLD"], "DIS")
    implant(canvas, "nfet", [switch.box, dummy.box])

    # strap G and DIS up from the bars by the same length
    strap_y = top + GATE_GAP + BAR + 500
    straps = {}
    for device, net in ((switch, "G"), (dummy, "DIS")):
        bar = device.bars[net]
        x = (bar[0] + bar[2]) / 2
        canvas.box("met1", x - 145, bar[1], x + 145, strap_y + BUS / 2)
        straps[net] = x
    wiring.via("DIS", straps["DIS"], strap_y)
    stack(canvas, straps["G"], strap_y, 4)

    # take the switch's REFIN column down to its own level
    x = switch.columns[0][0]
    canvas.box("met1", x - 145, refin_y - BUS / 2, x + 145, switch.y)
    wiring.via("REFIN", x, refin_y)

    # join the VHOLD columns on met2 and rise to met4 at the column nearest the hold capacitor
    vhold_y = top - dummy_width / 2
    columns = [switch.columns[1][0]] + [x for x, _ in dummy.columns]
    for x in columns[:-1]:
        via1(canvas, x, vhold_y)
    stack(canvas, columns[-1], vhold_y, 4)
    canvas.box("met2", columns[0] - 160, vhold_y - 160, columns[-1] + 160, vhold_y + 160)

    # start the nfet row low enough to share its right side with the pair's ring, and high enough
    # for its DIS and REFIN levels to pass over that ring
    nfet_nets = ["VSS", "SMPB", "DISL", "NANDN", "ENXB", "ENX", "SMPD", "SMPDB", "SMPDD", "BB",
                 "X", "GM", "G", "DIS", "REFIN"]
    ring_y2 = strap_y + BUS / 2 + CLEAR + TAP
    lowest = margin + min(nfet_nets.index("DIS"), nfet_nets.index("REFIN")) * LEVEL_PITCH
    row_y0 = 0 if lowest > ring_y2 else ring_y2 - lowest + LEVEL_PITCH

    # ring the pair, closing on the nfet ring
    x = core if row_y0 == 0 else core - TAP
    tap_strip(canvas, "ptap", x, 0, switch_x2, TAP)
    if row_y0 > 0:
        tap_strip(canvas, "ptap", x, TAP, core, row_y0)
    tap_strip(canvas, "ptap", core, ring_y2 - TAP, switch_x2, ring_y2)
    tap_strip(canvas, "ptap", switch_x2 - TAP, TAP, switch_x2, ring_y2 - TAP)

    # set the trunk columns: REFIN and DIS over the pair, then the bootstrap's, then the logic's
    trunks = {"REFIN": straps["G"] - TRUNK_PITCH, "DIS": straps["DIS"]}
    for index, net in enumerate(["G", "BT", "X", "VDD"]):
        trunks[net] = core - 1200 - index * TRUNK_PITCH
    trunks["BB"] = trunks["VDD"] - 5 * TRUNK_PITCH
    for index, net in enumerate(["DISL", "ENX", "ENXB", "SMPDD", "SMPDB", "SMPD", "SMPB", "VSS", "SMP"]):
        trunks[net] = trunks["BB"] - (index + 1) * TRUNK_PITCH
    wiring.trunks = trunks

    # place the nfets
    nfets = Row(canvas, wiring, "nfet", 0, core, row_y0, nfet_nets,
                ["SMP", "SMPB", "SMPD", "SMPDB", "SMPDD", "ENXB", "ENX", "DISL", "DIS", "VDD", "G"],
                place="below", height=narrow)
    islands(nfets, margin, logic_n)
    islands(nfets, core - margin - extent(bootstrap_n), bootstrap_n)

    # place the pfets on VDD
    pfets = Row(canvas, wiring, "pfet", 0, core, nfets.y1 + 800,
                ["VDD", "SMPB", "NOR1", "NOR2", "ENXB", "DIS", "DISL", "ENX", "SMPD", "SMPDB", "SMPDD", "X"],
                ["SMP", "SMPB", "SMPD", "SMPDB", "SMPDD", "ENXB", "ENX"], place="below", height=wide)
    islands(pfets, margin, [
        (wide, short, ["SMPB", "VDD", "NOR1"], "SMP"),          # XMinv1p XMnor1p
        (wide, short, ["NOR2", "VDD"], "SMP"),                  # XMnor3p
        (narrow, short, ["ENXB", "VDD"], "SMP"),                # XMnand1p
        (narrow, short, ["ENXB", "VDD"], "SMPD"),               # XMnand2p
        (wide, short, ["DIS", "NOR1"], "SMPD"),                 # XMnor2p
        (wide, short, ["DISL", "NOR2"], "SMPDD"),               # XMnor4p
        (wide, short, ["ENX", "VDD"], "ENXB"),                  # XMinv5p
        (wide, delay, ["SMPD", "VDD"], "SMPB"),                 # XMinv2p
        (wide, delay, ["SMPDB", "VDD"], "SMPD"),                # XMinv3p
        (wide, delay, ["SMPDD", "VDD"], "SMPDB"),               # XMinv4p
        (narrow, short, ["X", "VDD"], "ENX"),                   # XMxa
    ])

    # place the pfets on BT in a well of their own above the VDD well
    bootstrap_pfets = [
        (wide, short, ["VDD", "BT"], "G"),                      # XMchg
        (wide, short, ["G", "BT"], "X"),                        # XMtg
        (narrow, short, ["X", "BT"], "G"),                      # XMxu
    ]
    x = trunks["G"] + 600 - 2 * margin - extent(bootstrap_pfets)
    bootstrap_p = Row(canvas, wiring, "pfet", x, trunks["G"] + 600, pfets.y1 + 2 * WELL + WELL_GAP,
                      ["BT", "VDD", "G", "X"], ["G", "X"], place="below", height=wide, rail="BT")
    islands(bootstrap_p, x + margin, bootstrap_pfets)

    rows = [nfets, pfets, bootstrap_p]
    for row in rows:
        row.finish()
    for row in rows[1:]:
        canvas.box("nwell", row.x1 - WELL, row.y0 - WELL, row.x2 + WELL, row.y1 + WELL)

    # land the trunks on the rows
    spans = {
        "SMP": [nfets, pfets], "VSS": [nfets], "SMPB": [nfets, pfets], "SMPD": [nfets, pfets],
        "SMPDB": [nfets, pfets], "SMPDD": [nfets, pfets], "ENXB": [nfets, pfets], "ENX": [nfets, pfets],
        "DISL": [nfets, pfets], "DIS": [nfets, pfets], "BB": [nfets], "REFIN": [nfets],
        "VDD": [nfets, pfets, bootstrap_p], "X": [nfets, pfets, bootstrap_p], "G": [nfets, bootstrap_p],
        "BT": [bootstrap_p],
    }
    for net, span in spans.items():
        for row in span:
            row.land(net)
    wiring.land("DIS", strap_y)
    wiring.land("REFIN", refin_y)

    # run G from the switch to its trunk on met4, away from the hold capacitor
    canvas.box("met4", trunks["G"] - 200, strap_y - 200, straps["G"] + 200, strap_y + 200)
    via3(canvas, trunks["G"], strap_y)
    wiring.extend("G", strap_y)

    # place the bootstrap capacitor left of the BT well, bottom plate on the BB trunk
    boot = nm(BOOT_SIDE)
    plate = mim(canvas, trunks["BB"] + TRUNK_PITCH / 2 - boot, bootstrap_p.y0, boot)
    wiring.extend("BB", plate[1] + 1000)

    # strap the top plate to the BT trunk
    y = (plate[1] + plate[3]) / 2
    canvas.box("met4", plate[2] - 1000, y - 200, trunks["BT"] + 200, y + 200)
    via3(canvas, trunks["BT"], y)
    wiring.extend("BT", y)

    # place the hold capacitor right of the core and run VHOLD to it on met4
    hold = nm(HOLD_SIDE)
    plate = mim(canvas, switch_x2 + 1500, 140, hold)
    canvas.box("met4", columns[-1] - 200, vhold_y - 200, plate[0] + 1000, vhold_y + 200)

    # tie the bottom plate to the switch's ring
    x = switch_x2 - TAP / 2
    for y in (700, 1400):
        via1(canvas, x, y)
        via2(canvas, x, y)
    canvas.box("met3", x - 200, 500, plate[0], 1600)

    wiring.finish()

    # pin the ports: the supplies, SMP and REFIN on met3 trunks, VHOLD on the top plate
    box = canvas.cell.bbox()
    edge_pins(canvas, wiring, top=("VDD",), bottom=("SMP", "VSS", "REFIN"))
    y = (plate[1] + plate[3]) / 2
    canvas.pin("met4", "VHOLD", plate[2] - 1000, y - 1000, box.right, y + 1000)
    return canvas


def main():
    write_cell(build(), "build/layout/sampler.gds")


if __name__ == "__main__":
    main()
