"""Drawn wake oscillator"""

from devices import (CLEAR, LVT_GAP, RESISTOR_HEAD, RESISTOR_PITCH, RESISTOR_WIDTH, TAP, WELL, Canvas, Row, Wiring,
                     edge_pins, extent, head_contact, implant, islands, mim, nm, resistor, via1, via2, via3,
                     write_cell)

# Sizes that a designer would change (um), each as its device in ip/wake_osc.spice

CT_SIDE = 19.5          # Xct
R_LENGTH = 99           # Xrhi, Xrlo
R_BARS = 6              # bars in each of Xrhi and Xrlo
COPY_WIDTH = 2          # Xmni, Xmnm, Xmnd, Xmpl2, and the fingers Xmpia/b, Xmpca/b, Xmpra/b, Xmpta/b
COPY_LENGTH = 2
PAIR_WIDTH = 4          # Xmpa, Xmpb
PAIR_LENGTH = 0.5
LOAD_SIDE = 1           # Xmnla, Xmnlb


def build():
    canvas = Canvas("wake_osc")
    wiring = Wiring(canvas)
    margin = TAP + CLEAR

    # list the islands of each row, left to right
    w, l = nm(COPY_WIDTH), nm(COPY_LENGTH)
    small = nm(0.42), nm(0.15)
    switch = nm(1), nm(0.15)
    buffer = nm(0.84), nm(0.5)
    n_specs = [
        (*switch, ["IOSC", "gi"], "OSC_EN"),                    # Xmnen
        (*small, ["VSS", "enb"], "OSC_EN"),                     # Xmninv
        (*small, ["gi", "VSS"], "enb"),                         # Xmnd_gi
        (*switch, ["VSS", "WCLK"], "wn"),                       # Xmnb4
        (*small, ["VSS", "wn"], "q"),                           # Xmnb3
        (*small, ["VSS", "q"], "c2"),                           # Xmnb2
        (nm(1), nm(0.5), ["VSS", "c2"], "co"),                  # Xmncs
        ("dummy", w, l),
        (w, l, ["VSS", "gi"], "gi"),                            # Xmni
        (w, l, ["VSS", "gpi"], "gi"),                           # Xmnm
        (w, l, ["VSS", "nd"], "gi"),                            # Xmnd
        ("dummy", w, l),
        (nm(LOAD_SIDE), nm(LOAD_SIDE), ["na", "VSS", "co"], "na"),   # Xmnla Xmnlb
        (*small, ["VSS", "co"], "enb"),                         # Xmncpd
        (*switch, ["nd", "vc"], "q"),                           # Xmnds
        (*small, ["vc", "VSS"], "enb"),                         # Xmnrst
        (*switch, ["vref", "vmid"], "q"),                       # Xmnh
    ]
    buffer_specs = [
        (nm(2), nm(0.5), ["VDD", "WCLK"], "wn"),                # Xmpb4
        (*buffer, ["VDD", "wn"], "q"),                          # Xmpb3
        (*buffer, ["VDD", "q"], "c2"),                          # Xmpb2
    ]
    pw, pl = nm(PAIR_WIDTH), nm(PAIR_LENGTH)
    pair_specs = [
        ("dummy", pw, pl),
        (pw, pl, ["tail", "na"], "vc"),                         # Xmpa
        (pw, pl, ["tail", "co"], "vref"),                       # Xmpb
        ("dummy", pw, pl),
        ("space", LVT_GAP),
        (nm(1), nm(0.5), ["nc", "vc"], "q"),                    # Xmpcs
    ]
    c_specs = [
        (*small, ["VDD", "enb"], "OSC_EN"),                     # Xmpinv
        (nm(0.42), nm(0.5), ["VDD", "c2"], "OSC_EN"),           # Xmpc2pu
        (nm(0.42), nm(0.5), ["VDD", "gpi"], "OSC_EN"),          # Xmpd_gpi
        ("dummy", w, l),
        # Xmpl2, Xmpia/b, Xmpta/b, Xmpca/b, Xmpra/b
        (w, l, ["c2", "VDD", "gpi", "VDD", "tail", "VDD", "nc", "VDD", "vref", "VDD"], "gpi"),
        ("dummy", w, l),
    ]
    core = 2 * margin + max(extent(n_specs), extent(c_specs))

    # place the NMOS in one row
    # Nets whose buses lie apart share a level, here and in the PMOS rows.
    n_row = Row(canvas, wiring, "nfet", 0, core, 0, ["VSS", "gi", "IOSC", "wn"], ["enb", "q", "gi", "co"],
                place="below", height=w,
                shared={"gpi": "gi", "nd": "gi", "vref": "gi", "enb": "IOSC", "WCLK": "IOSC", "q": "IOSC",
                        "na": "IOSC", "co": "IOSC", "vc": "IOSC", "vmid": "IOSC", "c2": "wn"},
                gate_shared={"OSC_EN": "q", "wn": "q", "na": "gi", "c2": "co"})
    islands(n_row, margin, n_specs)

    # place the buffers, then the comparator pair under its lvt marker over the NMOS load, and the ramp cascode
    d_row = Row(canvas, wiring, "pfet", 0, core, n_row.y1 + 800, ["VDD", "WCLK", "wn", "q"], ["q", "c2", "vref"],
                place="below", height=pw,
                shared={"tail": "WCLK", "co": "WCLK", "nc": "wn", "na": "q", "vc": "q"},
                gate_shared={"wn": "q", "vc": "c2"})
    islands(d_row, 4500, buffer_specs)
    pair = islands(d_row, 23500, pair_specs)
    implant(canvas, "pfet_lvt", [device.box for device in pair[:4]])

    # place the PMOS copies as 2/2 fingers in one island, with the enable pull-ups beside them
    c_row = Row(canvas, wiring, "pfet", 0, core, d_row.y1 - TAP, ["VDD", "enb", "c2"], ["OSC_EN"],
                place="below", height=w,
                shared={"gpi": "enb", "nc": "enb", "vref": "enb", "tail": "c2"}, gate_shared={"gpi": "OSC_EN"})
    islands(c_row, margin, c_specs)

    for row in (n_row, d_row, c_row):
        row.finish()
    canvas.box("nwell", -WELL, d_row.y0 - WELL, core + WELL, c_row.y1 + WELL)

    # set the trunk columns: the inputs and buffers at the left, the comparator and ramp at the right
    # vref and vmid run just outside the core, between the rows and the resistors.
    trunks = {
        "VSS": TAP / 2, "VDD": TAP / 2, "IOSC": 1300, "OSC_EN": 2100, "enb": 2900, "gi": 3700, "WCLK": 4500,
        "wn": 5300, "q": 6100, "c2": 6900, "gpi": 16000, "tail": 21000, "nc": 22800, "na": 24800, "co": 27400,
        "vc": 29600, "vref": core + 800, "vmid": core + 1600,
    }
    wiring.trunks = trunks

    # land the trunks on the row levels
    spans = {
        "IOSC": [n_row], "OSC_EN": [n_row, c_row], "enb": [n_row, c_row], "gi": [n_row],
        "WCLK": [n_row, d_row], "wn": [n_row, d_row], "q": [n_row, d_row], "c2": [n_row, d_row, c_row],
        "gpi": [n_row, c_row], "nc": [d_row, c_row], "tail": [d_row, c_row], "na": [n_row, d_row],
        "co": [n_row, d_row], "vc": [n_row, d_row], "vref": [n_row, d_row, c_row], "vmid": [n_row],
    }
    for net, span in spans.items():
        for row in span:
            row.land(net)

    # place Rhi over Rlo right of the rows, with a dummy bar above and below
    bar = nm(R_LENGTH / R_BARS)
    head_x = core + 2400
    x = head_x + RESISTOR_HEAD
    bottom = 600
    top = bottom + (2 * R_BARS + 1) * RESISTOR_PITCH + RESISTOR_WIDTH + 200
    dummies = [resistor(canvas, x, top, R_LENGTH / R_BARS, count=1),
               resistor(canvas, x, top - (2 * R_BARS + 1) * RESISTOR_PITCH, R_LENGTH / R_BARS, count=1)]
    vref_head, rhi_vmid, _ = resistor(canvas, x, top - RESISTOR_PITCH, R_LENGTH, count=R_BARS)
    rlo_vmid, vss_head, _ = resistor(canvas, x, top - (R_BARS + 1) * RESISTOR_PITCH, R_LENGTH, count=R_BARS)

    # merge the four implant outlines into one, because the serpentines sit closer than the rpm spacing
    outline = (head_x - 200, bottom, x + bar + RESISTOR_HEAD + 200, top + 200)
    canvas.box("rpm", *outline)
    canvas.box("psdm", outline[0] + 75, outline[1] + 75, outline[2] - 75, outline[3] - 75)
    canvas.box("npc", outline[0] + 105, outline[1] + 105, outline[2] - 105, outline[3] - 105)

    # join Rhi to Rlo at vmid and take vmid and vref to their trunks
    canvas.box("li", rlo_vmid[0], rlo_vmid[1], rlo_vmid[2], rhi_vmid[3])
    for net, head in (("vmid", rlo_vmid), ("vref", vref_head)):
        x, y = head_contact(canvas, head)
        wiring.via(net, x, y)
        wiring.land(net, y)

    # short the dummy bars in first metal and tie them, with Rlo's foot, to the ring
    for left, right, _ in dummies:
        head_contact(canvas, left)
        head_contact(canvas, right)
        canvas.box("met1", left[0], left[1] - 30, right[2], left[3] + 30)
    upper, lower = dummies[0][1], dummies[1][1]
    canvas.box("met1", upper[0], lower[1] - 30, upper[2], upper[3] + 30)
    head_contact(canvas, vss_head)
    foot = dummies[1][0]
    canvas.box("met1", foot[0], foot[1] - 30, foot[2], vss_head[3] + 30)
    canvas.box("met1", core - TAP, foot[1] - 30, foot[0], foot[3] + 30)

    # place Ct over the resistors, its top plate strapped over to vc and its bottom plate down to the ring corner
    # Ct clears the vmid trunk by the 1.34 um that capm needs from unrelated met3.
    ct = mim(canvas, core + 3200, 145, nm(CT_SIDE))
    y = d_row.levels["vc"]
    via3(canvas, trunks["vc"], y)
    wiring.extend("vc", y)
    canvas.box("met4", trunks["vc"] - 200, y - 200, ct[0] + 1000, y + 200)
    x, y = core - TAP / 2, TAP / 2
    via1(canvas, x, y)
    via2(canvas, x, y)
    canvas.box("met3", x - 200, y - 200, ct[0], y + 200)

    # land the supply trunks on the rings
    wiring.land_on_ring("VSS", TAP / 2)
    wiring.land_on_ring("VDD", c_row.y1 - TAP / 2)

    wiring.finish()

    # pin the ports at the cell's bottom and top edges
    edge_pins(canvas, wiring, top=("VDD",), bottom=("VSS", "IOSC", "OSC_EN", "WCLK"))
    return canvas, wiring


def main():
    write_cell(build()[0], "build/layout/wake_osc.gds")


if __name__ == "__main__":
    main()
