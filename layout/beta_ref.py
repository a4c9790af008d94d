"""Drawn beta-multiplier reference"""

from devices import (CLEAR, RESISTOR_HEAD, RPM_WIDTH, TAP, TRUNK, WELL, Canvas, Row, Wiring, edge_pins, extent,
                     head_contact, islands, mim, nm, resistor, row_nets, snap, tap_strip, via1, via2, via3, write_cell)

# Sizes that a designer would change (um), each as its device in ip/beta_ref.spice

UNIT_FINGER = 8         # Xmn1a to Xmn2h and Xmp1a to Xmp3d: 8/8 fingers
RS_LENGTH = 27.4        # Xrsa to Xrsd, and the dummy strips
RS_WIDTH = 0.69
RS_PITCH = 1            # close enough that the strips share one implant outline
CSTART_SIDE = 10        # Xcstart



def build():
    canvas = Canvas("beta_ref")
    wiring = Wiring(canvas)
    margin = TAP + CLEAR
    w = l = nm(UNIT_FINGER)

    # take the core width from the PMOS mirror: MP1 (A), MP2 (B) and MP3 (C) in ABCCBA, end dummies
    mirror_specs = [
        ("dummy", w, l),
        (w, l, ["VDD", "gn", "VDD", "gp", "VDD", "IREF", "VDD", "IREF", "VDD", "gp", "VDD", "gn", "VDD"], "gp"),
        ("dummy", w, l),
    ]
    core = 2 * margin + extent(mirror_specs)
    axis = snap(core / 2)
    startup_right = core - nm(16)

    # set the trunk columns: the signals near the axis, the start-up capacitor's at the start-up band's right
    trunks = {
        "VSS": TAP / 2, "IREF": axis - 6400, "src": axis - 2400, "gn": axis - 1600, "gp": axis - 800,
        "enb": axis, "kick": axis + 800, "VDD": axis + 1600, "EN_BIAS": startup_right + 1000,
    }
    wiring.trunks = trunks

    # place RS as one group of strips between dummies, from the top a, c, d, b: a and b (src to rsm) round
    # c and d (rsm to VSS), in a ring whose top side is the pair's
    length = nm(RS_LENGTH)
    x = trunks["src"] + RESISTOR_HEAD / 2
    ring_left = x - RESISTOR_HEAD - 200 - 800 - TAP
    ring_right = x + length + RESISTOR_HEAD + 200 + 800 + TAP
    lowest = TAP + 800 + RPM_WIDTH - 200
    tops = [lowest + (5 - index) * nm(RS_PITCH) for index in range(6)]
    strips = [resistor(canvas, x, top, RS_LENGTH, count=1, width=nm(RS_WIDTH))[:2] for top in tops]
    rs_top = tops[0] + 200 + 800 + TAP
    tap_strip(canvas, "ptap", ring_left, 0, ring_right, TAP)
    tap_strip(canvas, "ptap", ring_left, TAP, ring_left + TAP, rs_top - TAP)
    tap_strip(canvas, "ptap", ring_right - TAP, TAP, ring_right, rs_top - TAP)
    for left, right in strips:
        head_contact(canvas, left)
        head_contact(canvas, right)

    # tie the dummies' heads to the ring
    for head in strips[0]:
        canvas.box("met1", head[0], head[3], head[2], rs_top - TAP / 2)
    for head in strips[-1]:
        canvas.box("met1", head[0], TAP / 2, head[2], head[1])

    # join c and d to VSS at the left, a and b to src in met2, and all four to rsm at the right
    canvas.box("met1", ring_left, strips[3][0][1] - 30, strips[2][0][2], strips[2][0][3] + 30)
    src_ys = []
    for index in (1, 4):
        head = strips[index][0]
        y = (head[1] + head[3]) / 2
        via1(canvas, trunks["src"], y)
        src_ys.append(y)
    canvas.box("met2", trunks["src"] - 160, src_ys[1], trunks["src"] + 160, src_ys[0])
    via2(canvas, trunks["src"], src_ys[0])
    wiring.extend("src", src_ys[0])
    canvas.box("met1", strips[4][1][0], strips[4][1][1] - 30, strips[1][1][2], strips[1][1][3] + 30)

    # place the NMOS pair: MN1 (A) and MN2 (B) in BBABBBBABB, end dummies, one island for each group
    pair = Row(canvas, wiring, "nfet", 0, core, rs_top - TAP, ["VSS", "src", "gn", "gp"], ["gn"], height=w)
    pair_specs = [
        ("dummy", w, l),
        (w, l, ["src", "gp", "src"], "gn"),
        (w, l, ["VSS", "gn"], "gn"),
        (w, l, ["src", "gp", "src", "gp", "src"], "gn"),
        (w, l, ["gn", "VSS"], "gn"),
        (w, l, ["src", "gp", "src"], "gn"),
        ("dummy", w, l),
    ]
    islands(pair, axis - snap(extent(pair_specs) / 2), pair_specs)

    # place the enable inverter's nfet and the power-down clamp on gn
    logic_n_specs = [
        (nm(0.42), nm(0.15), ["VSS", "enb"], "EN_BIAS"),         # Xmninv
        (nm(0.42), nm(0.15), ["VSS", "gn"], "enb"),              # Xmpd2
    ]
    logic_n = Row(canvas, wiring, "nfet", 0, core, pair.y1 - TAP, *row_nets(logic_n_specs, "VSS"),
                  place="below", height=nm(0.42))
    islands(logic_n, axis - nm(4), logic_n_specs)

    # place the enable inverter's pfet and the power-down clamp on gp in the n-well
    logic_p_specs = [
        (nm(0.42), nm(0.15), ["VDD", "enb"], "EN_BIAS"),         # Xmpinv
        (nm(0.42), nm(0.5), ["VDD", "gp"], "EN_BIAS"),           # Xmpd1
    ]
    well_bottom = logic_n.y1 + 800
    logic_p = Row(canvas, wiring, "pfet", 0, core, well_bottom, *row_nets(logic_p_specs, "VDD"),
                  place="below", height=nm(0.42))
    islands(logic_p, axis - nm(4), logic_p_specs)

    # place the PMOS mirror
    mirror = Row(canvas, wiring, "pfet", 0, core, logic_p.y1 - TAP, ["VDD", "gn", "gp", "IREF"], ["gp"], height=w)
    islands(mirror, margin, mirror_specs)

    # place the start-up devices apart from the core, in a ring and an n-well of their own
    startup_n_specs = [
        (nm(0.42), nm(1), ["gp", "VSS"], "kick"),                # Xms1
        (nm(2), nm(0.5), ["VSS", "kick"], "gn"),                 # Xms3
        (nm(0.42), nm(0.15), ["VSS", "kick"], "enb"),            # Xms4
    ]
    startup_n = Row(canvas, wiring, "nfet", 0, startup_right, mirror.y1 + 800, *row_nets(startup_n_specs, "VSS"),
                    place="below", height=nm(2))
    islands(startup_n, axis - nm(6), startup_n_specs)
    startup_p_specs = [
        (nm(0.42), nm(20), ["VDD", "kick"], "enb"),              # Xmsu
    ]
    startup_p = Row(canvas, wiring, "pfet", 0, startup_right, startup_n.y1 + 800, *row_nets(startup_p_specs, "VDD"),
                    place="below", height=nm(0.42))
    islands(startup_p, axis - nm(10), startup_p_specs)

    rows = [pair, logic_n, logic_p, mirror, startup_n, startup_p]
    for row in rows:
        row.finish()
    canvas.box("nwell", -WELL, well_bottom - WELL, core + WELL, mirror.y1 + WELL)
    canvas.box("nwell", -WELL, startup_p.y0 - WELL, startup_right + WELL, startup_p.y1 + WELL)

    # land the trunks on every level that carries their net, and the supply trunks on the rings
    for row in rows:
        for net in dict.fromkeys(list(row.levels) + list(row.gate_levels)):
            if net not in ("VSS", "VDD"):
                row.land(net)

    wiring.land_on_ring("VSS", pair.y0 + TAP / 2)
    wiring.land_on_ring("VSS", startup_n.y0 + TAP / 2)
    wiring.land_on_ring("VDD", mirror.y1 - TAP / 2)
    wiring.land_on_ring("VDD", startup_p.y0 + TAP / 2)

    # place Cstart beside the start-up band, bottom plate on the EN_BIAS trunk, top plate strapped to kick
    side = nm(CSTART_SIDE)
    plate = mim(canvas, trunks["EN_BIAS"] + 2000, startup_n.y0, side)
    y = plate[1] + 1000
    canvas.box("met3", trunks["EN_BIAS"] - TRUNK / 2, y - 500, plate[0], y + 500)
    wiring.extend("EN_BIAS", y)
    y = plate[1] + side - 1000
    via3(canvas, trunks["kick"], y)
    canvas.box("met4", trunks["kick"] - 200, y - 200, plate[0] + 1000, y + 200)
    wiring.extend("kick", y)

    wiring.finish()

    # pin the ports at the cell's top and bottom edges
    edge_pins(canvas, wiring, top=("VDD", "EN_BIAS"), bottom=("VSS", "IREF"))
    return canvas


def main():
    write_cell(build(), "build/layout/beta_ref.gds")


if __name__ == "__main__":
    main()
