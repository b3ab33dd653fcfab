# itadeg transfer layout

import os

import drawing
from drawing import Mos, Sheet, STRIP, WIRE, activ_width, gate_bar, lane, tap, track, via_at

drawing.load_kit("itadeg_transfer")

GDS = os.path.join(drawing.ROOT, "build", "layout", "itadeg_transfer.gds")
CELL = "itadeg_transfer"

# P side on the left, N side on the right, mirrored about x = 0
EDGE = 48.9          # half width, the thick oxide edge
TIE_HALF = 48.3
PIECE_GAP = 1.5
TIE_GAP = 1.0
WELL_MARGIN = 1.0

# row bottoms (Activ), bottom up
LOWER_TIE_Y = 0.0
SINK_Y = 2.0
UPPER_TIE_Y = 33.6
SWITCH_G_Y = 35.6
CASCODE_Y = 42.5
SWITCH_O_Y = 49.0
SOURCE_Y = 70.5

# horizontal tracks
GP_TRACK, GN_TRACK = 38.2, 39.6      # Metal4
ENB_TRACK = 38.9                     # Metal2, halfway between the G tracks
VCMFB_TRACK = 20.43                  # Metal4, on the M6C gate bar
VBN3_TRACK = 52.93                   # Metal2, on the M7 gate bars
OP_TRACK, ON_TRACK = 66.6, 68.0      # Metal4
VBP_PIN_Y = 100.0                    # Metal4, above the filter string

# sink row, nested ABBA with a dummy at each end: (name, net, w, ng) from the left edge to the centre
# M6 keeps the 30 um fingers of the F sink M4 in the core, so that it takes exactly what M4 gives.
SINK_ROW = [("dummy", "VSS", 30, 1), ("xm6p", "GP", 60, 2), ("xm6n", "GN", 60, 2),
            ("xm6cp", "GP", 36, 2), ("xm6cn", "GN", 36, 2)]
SINK_L = 4
SINK_STRAP = (7.0, 9.0)              # drain straps, from the row's bottom
GP_PIN_X = 31.68                     # G pin lanes in the gaps between M6n and M6p
G_TRACK_HALF = 42.3                  # G tracks out to the G clamp lanes
SWITCH_G_X = 41.72                   # inner Activ edge of the G clamp on the right
SWITCH_W = activ_width(0.5, 1)
PAD = 1.3                            # clamp gate pads beside the Activ


def drain_ks(device, sign):
    """Drain strips of a sink piece; the right half is mirrored, so odd pieces swap ends."""
    if device.ng % 2 and sign > 0:
        return list(range(0, device.ng + 1, 2))
    return list(range(1, device.ng + 1, 2))


def source_ks(device, sign):
    drains = drain_ks(device, sign)
    return [k for k in range(device.ng + 1) if k not in drains]


def sink_row(sheet):
    # tie VSS below and above the row, the lower tie being the VSS strap on the bottom edge
    for y in (LOWER_TIE_Y, UPPER_TIE_Y):
        tap(sheet, "ptap1", "VSS", -TIE_HALF, y, 2 * TIE_HALF, 1)
        sheet.cuts("Via1", -TIE_HALF + 0.3, y + 0.1, TIE_HALF - 0.3, y + 0.9, "VSS")
    sheet.box("Metal2", -EDGE, -0.6, EDGE, LOWER_TIE_Y + 0.95, "VSS")
    sheet.box("Metal2", -TIE_HALF, UPPER_TIE_Y + 0.05, TIE_HALF, UPPER_TIE_Y + 0.95, "VSS")
    sheet.label("VSS", "Metal2", 0, LOWER_TIE_Y + 0.2)

    # place the pieces outward from the centre, sources down to the lower tie
    pieces = []
    for sign in (-1, 1):
        x = PIECE_GAP / 2
        for name, net, w, ng in reversed(SINK_ROW):
            width = activ_width(SINK_L, ng)
            left = x if sign > 0 else -x - width
            device = Mos(sheet, "nmosHV", w, SINK_L, ng, left, SINK_Y)
            drains = drain_ks(device, sign)
            even, odd = (net, "VSS") if 0 in drains else ("VSS", net)
            device.strips(even, odd)
            device.extend(source_ks(device, sign) if name != "dummy" else range(ng + 1), LOWER_TIE_Y + 0.5, "VSS")
            pieces.append((name, net, sign, device))
            x += width + PIECE_GAP

    # tie each dummy's strips and gate to both ties
    for name, net, sign, device in pieces:
        if name == "dummy":
            gate_bar(sheet, "VSS", *device.gates(), device.top, "top", (device.x, device.right))
            device.extend(range(device.ng + 1), UPPER_TIE_Y + 0.5, "VSS")

    # join the M6C gates on one bar across the centre
    m6c = [d for name, _, _, d in pieces if name in ("xm6cp", "xm6cn")]
    gate_bar(sheet, "VCMFB", min(d.gates()[0] for d in m6c), max(d.gates()[1] for d in m6c), m6c[0].top, "top")

    # join the M6 gates on one bar across the row, clear above the shorter M6C fingers
    m6 = [d for name, _, _, d in pieces if name in ("xm6p", "xm6n")]
    bar = gate_bar(sheet, "VBNG", min(d.gates()[0] for d in m6), max(d.gates()[1] for d in m6), m6[0].top, "top")
    vbng_y = (bar[1] + bar[3]) / 2

    # run VCMFB out to the left edge on a track across the whole row
    via_at(sheet, "VCMFB", 0, VCMFB_TRACK, "Metal2", "Metal4", WIRE, 0.36)
    track(sheet, "VCMFB", VCMFB_TRACK, -EDGE, EDGE - 1.0)
    sheet.label("VCMFB", "Metal4", -EDGE + 0.4, VCMFB_TRACK)

    # strap the drains and lift each piece onto its G track
    for name, net, sign, device in pieces:
        if name == "dummy":
            continue
        y1, y2 = SINK_STRAP
        drains = drain_ks(device, sign)
        device.strap(net, drains, y1, y2)
        k = drains[0] if sign < 0 else drains[-1]
        x = device.centre(k)
        via_at(sheet, net, x, (y1 + y2) / 2, "Metal2", "Metal3", WIRE, y2 - y1)
        y_track = GP_TRACK if net == "GP" else GN_TRACK
        lane(sheet, net, x, y1, y_track + WIRE / 2)
        via_at(sheet, net, x, y_track, "Metal3", "Metal4")

    return vbng_y


def g_band(sheet):
    # draw the G tracks and the ENB line between them, the same length on both sides
    track(sheet, "GP", GP_TRACK, -G_TRACK_HALF, G_TRACK_HALF)
    track(sheet, "GN", GN_TRACK, -G_TRACK_HALF, G_TRACK_HALF)
    track(sheet, "ENB", ENB_TRACK, -EDGE, SWITCH_G_X + SWITCH_W + PAD, "Metal2", 0.6)
    sheet.label("ENB", "Metal2", -EDGE + 0.4, ENB_TRACK)

    # take each G track to its pin lane on the bottom edge
    for sign, net in ((-1, "GP"), (1, "GN")):
        y_track = GP_TRACK if net == "GP" else GN_TRACK
        lane(sheet, net, sign * GP_PIN_X, -0.6, y_track + WIRE / 2)
        via_at(sheet, net, sign * GP_PIN_X, y_track, "Metal3", "Metal4")
        sheet.label(net, "Metal3", sign * GP_PIN_X, -0.2)

    # place the G clamps above the upper tie, drains up to their tracks
    for sign, net in ((-1, "GP"), (1, "GN")):
        x = SWITCH_G_X if sign > 0 else -SWITCH_G_X - SWITCH_W
        switch = Mos(sheet, "nmosHV", 1, 0.5, 1, x, SWITCH_G_Y)
        drain = 1 if sign < 0 else 0
        switch.strips(net if drain == 0 else "VSS", "VSS" if drain == 0 else net)
        switch.extend([1 - drain], UPPER_TIE_Y + 0.5, "VSS")
        pad = (switch.right - 0.1, switch.right + PAD) if sign > 0 else (x - PAD, x + 0.1)
        bar = gate_bar(sheet, "ENB", *switch.gates(), switch.top, "top", pad)
        sheet.box("Metal2", pad[0], bar[3] - 0.1, pad[1], ENB_TRACK, "ENB")
        c = switch.centre(drain)
        y_track = GP_TRACK if net == "GP" else GN_TRACK
        sheet.stack(net, c - 0.13, SWITCH_G_Y, c + 0.13, switch.top, "Metal1", "Metal3", 0.035)
        lane(sheet, net, c, SWITCH_G_Y, y_track + WIRE / 2)
        via_at(sheet, net, c, y_track, "Metal3", "Metal4")


# cascode band: M7 on each side, the O clamps outside them, the MIMs between
CASCODE_INNER = 25.77                # inner Activ edge of M7 on the right, its G lane over the M6p drain
SWITCH_O_X = 38.54                   # inner Activ edge of the O clamp on the right
O_TRACK_HALF = 27.7
CASCODE_STRAPS = {"source": (43.5, 45.5), "drain": (48.5, 50.5)}


def cascode_band(sheet):
    for sign, g_net, o_net in ((-1, "GP", "OP"), (1, "GN", "ON")):
        x = CASCODE_INNER if sign > 0 else -CASCODE_INNER - activ_width(1, 8)
        cascode = Mos(sheet, "nmosHV", 80, 1, 8, x, CASCODE_Y)
        cascode.strips(g_net, o_net)


        # place the O clamp outside, its drain under the M7 drain strap
        x = SWITCH_O_X if sign > 0 else -SWITCH_O_X - SWITCH_W
        switch = Mos(sheet, "nmosHV", 1, 0.5, 1, x, SWITCH_O_Y)
        drain = 1 if sign < 0 else 0
        switch.strips(o_net if drain == 0 else "VSS", "VSS" if drain == 0 else o_net)
        # run its source down to the upper tie in Metal1
        source = switch.centre(1 - drain)
        sheet.box("Metal1", source - 0.25, UPPER_TIE_Y + 0.5, source + 0.25, switch.top, "VSS")
        pad = (switch.right - 0.1, switch.right + PAD) if sign > 0 else (x - PAD, x + 0.1)
        bar = gate_bar(sheet, "ENB", *switch.gates(), switch.top, "top", pad)
        middle = (pad[0] + pad[1]) / 2
        via_at(sheet, "ENB", middle, (bar[1] + bar[3]) / 2, "Metal2", "Metal3", WIRE, 0.36)
        lane(sheet, "ENB", middle, ENB_TRACK - 0.3, bar[3])
        via_at(sheet, "ENB", middle, ENB_TRACK, "Metal2", "Metal3", WIRE, 0.6)

        # strap sources and drains, G down to its track and O up to its own
        low, high = CASCODE_STRAPS["source"]
        cascode.strap(g_net, cascode.sources(), low, high)
        outer = cascode.centre(0 if sign < 0 else 8)
        via_at(sheet, g_net, outer, (low + high) / 2, "Metal2", "Metal3", WIRE, high - low)
        g_track = GP_TRACK if g_net == "GP" else GN_TRACK
        lane(sheet, g_net, outer, g_track - WIRE / 2, high)
        via_at(sheet, g_net, outer, g_track, "Metal3", "Metal4")

        low, high = CASCODE_STRAPS["drain"]
        cascode.strap(o_net, cascode.drains(), low, high, reach=switch.centre(drain) + sign * STRIP / 2)
        c = switch.centre(drain)
        sheet.cuts("Via1", c - 0.095, SWITCH_O_Y + 0.05, c + 0.095, switch.top - 0.05, o_net)
        inner = cascode.centre(7 if sign < 0 else 1)
        o_track = OP_TRACK if o_net == "OP" else ON_TRACK
        via_at(sheet, o_net, inner, (low + high) / 2, "Metal2", "Metal3", WIRE, high - low)
        lane(sheet, o_net, inner, low, o_track + WIRE / 2)
        via_at(sheet, o_net, inner, o_track, "Metal3", "Metal4")

        # join the M7 gates on the VBN3 line
        gate_bar(sheet, "VBN3", *cascode.gates(), cascode.top, "top")

    track(sheet, "VBN3", VBN3_TRACK, -EDGE, EDGE - 1.0, "Metal2")
    sheet.label("VBN3", "Metal2", -EDGE + 0.4, VBN3_TRACK)
    track(sheet, "OP", OP_TRACK, -O_TRACK_HALF, O_TRACK_HALF)
    track(sheet, "ON", ON_TRACK, -O_TRACK_HALF, O_TRACK_HALF)

    # cover the sink row, the G band and both cascode groups with thick oxide
    sheet.box("ThickGateOx", -EDGE, -0.6, EDGE, 41.6)
    for sign in (-1, 1):
        inner, outer = sign * (CASCODE_INNER - 0.6), sign * (SWITCH_O_X + 3.4)
        sheet.box("ThickGateOx", min(inner, outer), 41.0, max(inner, outer), 54.0)


# bandwidth MIMs about the axis, plates swapped: left top plate OP, right top plate ON
MIM_SIZE = 22.0
MIM_GAP = 2.0
MIM_Y = 42.6
TOP_TAB = (14.5, 17.5)               # |x| of the top plate tabs, TopMetal1 onto a Metal5 island
BOTTOM_TAB = (11.0, 13.0)            # |x| of the bottom plate tabs, Metal5


def capacitors(sheet):
    for sign, top_net, bottom_net in ((-1, "OP", "ON"), (1, "ON", "OP")):
        inner = sign * (MIM_GAP / 2 + 0.6)
        origin = inner if sign > 0 else inner - MIM_SIZE
        sheet.place("cmim", {"w": f"{MIM_SIZE:g}u", "l": f"{MIM_SIZE:g}u"}, origin, MIM_Y)
        plate_top = MIM_Y + MIM_SIZE + 0.6

        # reach the top plate through a TopMetal1 tab onto a Metal5 island over its track
        y_track = OP_TRACK if top_net == "OP" else ON_TRACK
        a, b = sorted((sign * TOP_TAB[0], sign * TOP_TAB[1]))
        island = (y_track - 0.7, y_track + 0.7)
        sheet.box("TopMetal1", a, plate_top - 1.5, b, island[1], top_net)
        sheet.box("Metal5", a, island[0], b, island[1], top_net)
        sheet.cuts("TopVia1", a + 0.42, island[0] + 0.1, b - 0.42, island[1] - 0.1, top_net)
        sheet.cuts("Via4", a + 0.05, y_track - 0.35, b - 0.05, y_track + 0.35, top_net)

        # reach the bottom plate through a Metal5 tab
        y_track = OP_TRACK if bottom_net == "OP" else ON_TRACK
        a, b = sorted((sign * BOTTOM_TAB[0], sign * BOTTOM_TAB[1]))
        sheet.box("Metal5", a, plate_top - 0.3, b, y_track + WIRE / 2, bottom_net)
        sheet.cuts("Via4", a + 0.05, y_track - 0.35, b - 0.05, y_track + 0.35, bottom_net)


# VBNF filter, eight rppd units in series left of the source block, above the O tracks
# The last unit sits over the gap between M7 and the MIM, so that VBNG drops straight onto the M6 bar.
RES_UNITS = 8
RES_PITCH = 1.6
RES_X = -36.7
RES_Y = 70.0
RES_L = 25.0
HEAD_TOP = (RES_L + 0.13, RES_L + 0.43)
HEAD_BOTTOM = (-0.43, -0.13)


def filter_string(sheet, vbng_y):
    y = RES_Y
    for unit in range(RES_UNITS):
        sheet.place("rppd", {"w": "1u", "l": f"{RES_L:g}u", "b": "0"}, RES_X + unit * RES_PITCH, y)
    first, last = RES_X, RES_X + (RES_UNITS - 1) * RES_PITCH + 1
    sheet.box("pSD", first - 0.18, y - 0.61, last + 0.18, y + RES_L + 0.61)
    sheet.box("EXTBlock", first - 0.2, y - 0.61, last + 0.2, y + RES_L + 0.61)
    sheet.box("SalBlock", first - 0.2, y, last + 0.2, y + RES_L)

    # link the units, top and bottom in turn, from VBNF at unit 0 to VBNG at the last
    for unit in range(RES_UNITS - 1):
        low, high = HEAD_TOP if unit % 2 == 0 else HEAD_BOTTOM
        x = RES_X + unit * RES_PITCH
        sheet.box("Metal1", x + 0.5, y + low, x + RES_PITCH + 0.5, y + high, f"rg{unit + 1}")

    # bring VBNF out to the left edge and VBNG down onto the M6 gate bar
    sheet.box("Metal1", -EDGE, y + HEAD_BOTTOM[0], RES_X + 0.5, y + HEAD_BOTTOM[1], "VBNF")
    sheet.label("VBNF", "Metal1", -EDGE + 0.4, y + (HEAD_BOTTOM[0] + HEAD_BOTTOM[1]) / 2)
    x = RES_X + (RES_UNITS - 1) * RES_PITCH + 0.5
    via_at(sheet, "VBNG", x, y + (HEAD_BOTTOM[0] + HEAD_BOTTOM[1]) / 2, "Metal1", "Metal3", WIRE, 0.3)
    lane(sheet, "VBNG", x, vbng_y - 0.18, y + HEAD_BOTTOM[1])
    via_at(sheet, "VBNG", x, vbng_y, "Metal2", "Metal3", WIRE, 0.36)


# M8 halves in one VDD well, cross-coupled over two rows: upper P N, lower N P
SOURCE_W, SOURCE_L, SOURCE_NG = 80, 2, 4
UPPER_ROW = ("OP", "ON")
LOWER_ROW = ("ON", "OP")
VBP_LANE = 13.0
OUTER_TIE_GAP = 1.16                 # gate bar side Activ to the outer ties
VDD_LANE = 15.5
O_STRAP = (9.0, 11.0)                # drain straps, from each row's bottom


def source_block(sheet):
    lower = SOURCE_Y
    tie_y = lower + SOURCE_W / SOURCE_NG + TIE_GAP
    upper = tie_y + 1 + TIE_GAP
    top = upper + SOURCE_W / SOURCE_NG
    width = activ_width(SOURCE_L, SOURCE_NG)
    half = PIECE_GAP / 2 + width

    # place both rows, sources onto the tie between them
    pieces = []
    for nets, base in ((UPPER_ROW, upper), (LOWER_ROW, lower)):
        for sign, net in zip((-1, 1), nets):
            x = PIECE_GAP / 2 if sign > 0 else -half
            device = Mos(sheet, "pmosHV", SOURCE_W, SOURCE_L, SOURCE_NG, x, base)
            device.strips("VDD", net)
            device.extend(device.sources(), tie_y + 0.5, "VDD")
            pieces.append((net, sign, base, device))

    # tie the well between the rows and beyond both gate bars, since a 20 um row
    # with one tie leaves its far end just over the 20 um of LU.a
    bottom_tie = lower - OUTER_TIE_GAP - 1
    top_tie = top + OUTER_TIE_GAP
    well = (bottom_tie - WELL_MARGIN, top_tie + 1 + WELL_MARGIN)
    strap = (top_tie + 0.05, well[1] + 0.6)
    for y in (bottom_tie, tie_y, top_tie):
        tap(sheet, "ntap1", "VDD", -half, y, 2 * half, 1)
        sheet.cuts("Via1", -half + 0.3, y + 0.1, half - 0.3, y + 0.9, "VDD")
    for y in (bottom_tie, tie_y):
        sheet.box("Metal2", -VDD_LANE - WIRE / 2, y + 0.05, VDD_LANE + WIRE / 2, y + 0.95, "VDD")
        for sign in (-1, 1):
            sheet.cuts("Via2", sign * VDD_LANE - 0.35, y + 0.1, sign * VDD_LANE + 0.35, y + 0.9, "VDD")

    # run VDD up the lanes to the strap on the top edge
    sheet.box("Metal2", -EDGE, strap[0], EDGE, strap[1], "VDD")
    for sign in (-1, 1):
        lane(sheet, "VDD", sign * VDD_LANE, bottom_tie + 0.05, strap[1])
        sheet.cuts("Via2", sign * VDD_LANE - 0.35, strap[0] + 0.05, sign * VDD_LANE + 0.35, strap[1] - 0.05, "VDD")
    sheet.label("VDD", "Metal2", 0, strap[1] - 0.4)

    # join each row's gates, upper row above and lower row below, onto the VBP lane
    ends = []
    for base, side, edge in ((upper, "top", top), (lower, "bottom", lower)):
        row = [d for _, _, b, d in pieces if b == base]
        bar = gate_bar(sheet, "VBP", min(d.gates()[0] for d in row), max(d.gates()[1] for d in row), edge, side)
        sheet.box("Metal2", -VBP_LANE - WIRE / 2, bar[1], bar[0], bar[3], "VBP")
        via_at(sheet, "VBP", -VBP_LANE, (bar[1] + bar[3]) / 2, "Metal2", "Metal3", WIRE, 0.36)
        ends += [bar[1], bar[3]]
    lane(sheet, "VBP", -VBP_LANE, min(ends), max(ends))
    via_at(sheet, "VBP", -VBP_LANE, VBP_PIN_Y, "Metal3", "Metal4")
    track(sheet, "VBP", VBP_PIN_Y, -EDGE, -VBP_LANE + WIRE / 2)
    sheet.label("VBP", "Metal4", -EDGE + 0.4, VBP_PIN_Y)

    # take the drains down to the O tracks, the upper row's lanes on up to the pins
    for net, sign, base, device in pieces:
        y1, y2 = base + O_STRAP[0], base + O_STRAP[1]
        device.strap(net, device.drains(), y1, y2)
        k = (1 if sign < 0 else 3) if base == upper else (3 if sign < 0 else 1)
        x = device.centre(k)
        o_track = OP_TRACK if net == "OP" else ON_TRACK
        via_at(sheet, net, x, (y1 + y2) / 2, "Metal2", "Metal3", WIRE, y2 - y1)
        lane(sheet, net, x, o_track - WIRE / 2, strap[1] if base == upper else y2)
        via_at(sheet, net, x, o_track, "Metal3", "Metal4")
        if base == upper:
            sheet.label(net, "Metal3", x, strap[1] - 0.2)

    # cover the rows and ties with one well
    sheet.box("NWell", -half - WELL_MARGIN, well[0], half + WELL_MARGIN, well[1])
    sheet.box("ThickGateOx", -half - 1.6, well[0] - 0.6, half + 1.6, well[1] + 0.6)


def build():
    sheet = Sheet(CELL)
    print("  sink row")
    vbng_y = sink_row(sheet)
    for step, draw in (("G band", g_band), ("cascode band", cascode_band), ("capacitors", capacitors),
                       ("source block", source_block)):
        print(f"  {step}")
        draw(sheet)
    print("  filter string")
    filter_string(sheet, vbng_y)
    return sheet


def main():
    print("drawing itadeg_transfer")
    build().write(GDS)


if __name__ == "__main__":
    main()
