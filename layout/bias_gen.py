"""Drawn cascode bias generator"""

from devices import (CLEAR, TAP, TRUNK, TRUNK_PITCH, WELL, Canvas, Row, Wiring, extent, head_contact, islands, nm,
                     resistor, row_nets, snap, via3, write_cell)

# Sizes that a designer would change (um), each as its device in ip/bias_gen.spice

MIRROR_LENGTH = 8       # Xmnina to Xmns2d
REFERENCE_FINGER = 8    # Xmnina, Xmninb, Xmns1a, Xmns1b
VB2_FINGER = 7.22       # Xmns2a to Xmns2d
SOURCE_FINGER = 6.2     # Xmpb1a to Xmpb3l, 2 um long
MPB4_FINGER = 6         # Xmpb4a, Xmpb4b
MPB5_WIDTH = 3.2        # Xmpb5
SINK_FINGER = 4.4       # Xmnb0a to Xmnb0i, 2 um long
CASCODE_FINGER = 5      # Xmpc1a to Xmpc4c, Xmpd2a to Xmpq2b, 0.5 um long
MPC5_WIDTH = 4          # Xmpc5
R2A_LENGTH = 290        # Xr2a
R2B_LENGTH = 110        # Xr2b
R3A_LENGTH = 130        # Xr3a
R3B_LENGTH = 220        # Xr3b



def build():
    canvas = Canvas("bias_gen")
    wiring = Wiring(canvas)
    margin = TAP + CLEAR

    # take the core width from the NMOS mirror: MNS2 (C) either side of MNIN (A) and MNS1 (B) in ABBA
    # MNS2 keeps its 7.22 um fingers in islands of their own, on the same gate line and length as the 8 um ones.
    l = nm(MIRROR_LENGTH)
    w, w2 = nm(REFERENCE_FINGER), nm(VB2_FINGER)
    mirror_specs = [
        ("dummy", w2, l),
        (w2, l, ["VSS", "VB2", "VSS"], "IREF"),
        (w, l, ["IREF", "VSS", "VB1", "VSS", "IREF"], "IREF"),
        (w2, l, ["VSS", "VB2", "VSS"], "IREF"),
        ("dummy", w2, l),
    ]
    core = 2 * margin + extent(mirror_specs) + nm(8)
    axis = snap(core / 2)

    # place R3b over R3a at the bottom, terminal heads at the right, R3b's VSS head next to the mirror's ring
    # The two resistors' bars lie 1.35 um apart, so that their implant outlines keep the rpm spacing.
    heads_x = core - nm(9)
    top = 6250
    r3b_vss, r3b_tap3, _ = resistor(canvas, heads_x - nm(R3B_LENGTH / 4), top, R3B_LENGTH, first="right", count=4)
    r3a_tap3, r3a_vb3, _ = resistor(canvas, heads_x - nm(R3A_LENGTH / 2), top - 4700, R3A_LENGTH, first="right",
                                    count=2)
    canvas.box("li", r3b_tap3[0], r3a_tap3[1], r3b_tap3[2], r3b_tap3[3])

    # place the NMOS mirror
    mirror = Row(canvas, wiring, "nfet", 0, core, top + 1250, ["VSS", "IREF", "VB1", "VB2"], ["IREF"], height=w)
    islands(mirror, axis - snap(extent(mirror_specs) / 2), mirror_specs)

    # place the VB4 stack, its cascode, the VB3 replica and the power-down switches
    # MNB0's three series rows of three share one island, y0 to y0a, y0a to y0b, y0b to VSS, as in the OTA's tail.
    sink = (nm(SINK_FINGER), nm(2))
    bias_n_specs = [
        (nm(0.42), nm(0.15), ["VSS", "enb"], "EN_BIAS"),                         # Xmninv
        (nm(0.42), nm(0.15), ["VSS", "IREF"], "enb"),                            # Xmnd_in
        (nm(0.42), nm(0.15), ["VB3", "VSS", "VB4"], "enb"),                      # Xmnd_vb3, Xmnd_vb4
        ("space", nm(2)),
        ("dummy", *sink),
        (*sink, ["y0", "y0a", "y0", "y0a", "y0b", "y0a", "y0b", "VSS", "y0b", "VSS"], "VB4"),     # Xmnb0a to i
        ("dummy", *sink),
        ("space", nm(2)),
        (nm(4), nm(0.5), ["y0", "VB4"], "VB3"),                                  # Xmnc0
        (nm(4), nm(0.5), ["x3n", "VB3"], "VB3"),                                 # Xmnd3
        (nm(4), nm(0.5), ["VSS", "x3n"], "tap3"),                                # Xmnq3
    ]
    bias_n = Row(canvas, wiring, "nfet", 0, core, mirror.y1 - TAP, *row_nets(bias_n_specs, "VSS"), place="below",
                 height=nm(SINK_FINGER))
    islands(bias_n, axis - snap(extent(bias_n_specs) / 2), bias_n_specs)

    # place the VB2-gated cascodes and the VB2 replica at one finger size, and the power-down pfets
    cascode = nm(CASCODE_FINGER), nm(0.5)
    cascode_specs = [
        (nm(0.42), nm(0.15), ["VDD", "enb"], "EN_BIAS"),                         # Xmpinv
        (nm(0.42), nm(0.5), ["VB1", "VDD", "VB2"], "EN_BIAS"),                   # Xmpd_vb1, Xmpd_vb2
        ("space", nm(2)),
        (*cascode, ["x1", "VB1", "x1"], "VB2"),                                  # Xmpc1a, Xmpc1b
        (*cascode, ["x2", "VB2", "x2"], "VB2"),                                  # Xmpd2a, Xmpd2b
        (*cascode, ["VDD", "x2", "VDD"], "tap2"),                                # Xmpq2a, Xmpq2b
        (*cascode, ["x3", "VB4", "x3"], "VB2"),                                  # Xmpc3a, Xmpc3b
        (*cascode, ["x4", "VB3", "x4", "VB3"], "VB2"),                           # Xmpc4a to Xmpc4c
        (nm(MPC5_WIDTH), nm(0.5), ["x5", "IOSC"], "VB2"),                        # Xmpc5
    ]
    well_bottom = bias_n.y1 + 800
    cascodes = Row(canvas, wiring, "pfet", 0, core, well_bottom, *row_nets(cascode_specs, "VDD"), place="below",
                   height=nm(CASCODE_FINGER))
    islands(cascodes, axis - snap(extent(cascode_specs) / 2), cascode_specs)

    # place the VB1-gated sources: MPB1 (A) and MPB3 (B) in ABBA in one island, MPB4 and MPB5 beside them
    # Each half of a device runs VDD, x1b, x1a, x1, x1a, x1b, VDD, so every series row keeps four fingers
    # in common centroid.
    source = nm(SOURCE_FINGER), nm(2)
    half = {net: [f"{net}b", f"{net}a", net, f"{net}a", f"{net}b"] for net in ("x1", "x3")}
    source_specs = [
        ("dummy", *source),
        (*source, ["VDD"] + half["x1"] + ["VDD"] + half["x3"] + ["VDD"] + half["x3"] + ["VDD"] + half["x1"]
         + ["VDD"], "VB1"),                                                      # Xmpb1a to Xmpb3l
        (nm(MPB4_FINGER), nm(2), ["x4", "VDD", "x4"], "VB1"),                    # Xmpb4a, Xmpb4b
        (nm(MPB5_WIDTH), nm(2), ["VDD", "x5"], "VB1"),                           # Xmpb5
        ("dummy", nm(MPB5_WIDTH), nm(2)),
    ]
    sources = Row(canvas, wiring, "pfet", 0, core, cascodes.y1 - TAP,
                  ["VDD", "x5", "x4", "x1b", "x1a", "x1", "x3b", "x3a", "x3"], ["VB1"], height=nm(SOURCE_FINGER))
    devices = islands(sources, axis - snap(extent(source_specs) / 2), source_specs)

    rows = [mirror, bias_n, cascodes, sources]
    for row in rows:
        row.finish()
    canvas.box("nwell", -WELL, well_bottom - WELL, core + WELL, sources.y1 + WELL)

    # place R2b over R2a above the n-well, terminal heads at the right, R2a's VDD head next to the sources' ring
    top = sources.y1 + 1200 + 6250
    r2b_vb2, r2b_tap2, _ = resistor(canvas, heads_x - nm(R2B_LENGTH / 2), top, R2B_LENGTH, first="right", count=2)
    r2a_tap2, r2a_vdd, _ = resistor(canvas, heads_x - nm(R2A_LENGTH / 4), top - 2700, R2A_LENGTH, first="right",
                                    count=4)
    canvas.box("li", r2b_tap2[0], r2a_tap2[1], r2b_tap2[2], r2b_tap2[3])

    # set the trunk columns: the ports at the edges, the sources' drains over their cascodes
    trunks = {"IREF": 1200, "EN_BIAS": 2000, "enb": 2800}
    for index, net in enumerate(["IOSC", "VB4", "VB3", "VB2", "VB1", "tap2", "tap3"]):
        trunks[net] = core - 1200 - index * TRUNK_PITCH
    trunks["x1"] = axis - 2000
    trunks["x3"] = axis + 2000
    trunks["x4"] = devices[2].columns[0][0]
    trunks["x5"] = devices[3].columns[1][0]
    wiring.trunks = trunks

    # land the trunks on every level that carries their net
    for row in rows:
        for net in dict.fromkeys(list(row.levels) + list(row.gate_levels)):
            if net in trunks:
                row.land(net)

    # join the resistor heads: the rail ends to the rings, the others to their trunks
    for head, y in ((r3b_vss, mirror.y0 + TAP / 2), (r2a_vdd, sources.y1 - TAP / 2)):
        head_contact(canvas, head)
        canvas.box("met1", head[0], min(head[1], y), head[2], max(head[3], y))
    for net, head in (("tap3", r3a_tap3), ("VB3", r3a_vb3), ("tap2", r2a_tap2), ("VB2", r2b_vb2)):
        x, y = head_contact(canvas, head)
        wiring.via(net, x, y)
        wiring.land(net, y)

    # take the bias lines to the right edge side by side on met4, over the cascodes
    right = core + WELL
    for index, net in enumerate(["VB1", "VB2", "VB3", "VB4", "IOSC"]):
        y = cascodes.y0 + TAP + CLEAR + index * 1000
        via3(canvas, trunks[net], y)
        wiring.extend(net, y)
        canvas.box("met4", trunks[net] - 200, y - 200, right, y + 200)
        canvas.pin("met4", net, right - 2 * TRUNK, y - 200, right, y + 200)

    wiring.finish()

    # pin IREF and EN_BIAS at the left edge, and the rails on their rings
    left = -WELL
    for net, y in (("IREF", mirror.levels["IREF"]), ("EN_BIAS", cascodes.gate_levels["EN_BIAS"])):
        canvas.box("met3", left, y - TRUNK / 2, trunks[net] + TRUNK / 2, y + TRUNK / 2)
        canvas.pin("met3", net, left, y - TRUNK / 2, left + 2 * TRUNK, y + TRUNK / 2)
    for net, y in (("VSS", mirror.y0 + 2000), ("VDD", sources.y1 - 2000)):
        canvas.pin("met1", net, left, y - TRUNK / 2, TAP, y + TRUNK / 2)
    return canvas


def main():
    write_cell(build(), "build/layout/bias_gen.gds")


if __name__ == "__main__":
    main()
