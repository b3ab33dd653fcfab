# itadeg core layout

import os

import drawing
from drawing import Mos, Sheet, STRIP, WIRE, activ_width, gate_bar, lane, rppd_head, tap, track, via_at

drawing.load_kit("itadeg_core")

GDS = os.path.join(drawing.ROOT, "build", "layout", "itadeg_core.gds")
CELL = "itadeg_core"

# row bottoms (Activ, or the rppd bodies), bottom up
CAP_Y = 0.0
NMOS_Y = 20.2
RES_Y = 59.6
INPUT_Y = 72.2
PMOS_Y = 91.4

PIECE_GAP = 1.5      # Activ to Activ between neighbouring devices
TIE_GAP = 1.0        # device Activ to tie Activ
WELL_MARGIN = 1.0    # NWell beyond Activ
RES_PITCH = 2.6
LINK = 1.6            # width of the R2 link risers and vias
RES_UNITS = 37

# tracks under the PMOS block and edge lanes
C1, C2, C3, C4 = PMOS_Y - 1.6, PMOS_Y - 3.0, PMOS_Y - 4.4, PMOS_Y - 5.8
VDD_LANE = 72.25
VSS_LANE = 74.75
EDGE_LANE = 1.5


# PMOS block in one VDD well, M2 and M2C cross-coupled over two rows
# upper row P CP | CN N, lower row N CN | CP P
PMOS_SIZES = {"centre": (120, 3, 8), "m2": (120, 3, 8), "m5": (20, 2, 2), "sy": (2, 0.5, 1)}
ROW = 15.0           # finger width of M2 and M2C, the height of both rows
# The shunt columns keep the 28.86 um of the former 2 um devices, so M5, the switches and the lanes stay put.
SHUNT_COLUMN = 28.86
UPPER_ROW = {"centre": ("xm2cp", "xm2cn"), "m2": ("xm2p", "xm2n"), "m5": ("xm5p", "xm5n"), "sy": ("xsyp", "xsyn")}
LOWER_ROW = {"centre": ("xm2cn", "xm2cp"), "m2": ("xm2n", "xm2p"), "m5": ("xm5n", "xm5p")}
PMOS_NETS = {  # drain, gate
    "xm2p": ("XP", "YP"), "xm2n": ("XN", "YN"), "xm2cp": ("GP", "YP"), "xm2cn": ("GN", "YN"),
    "xm5p": ("YP", "VBP"), "xm5n": ("YN", "VBP"), "xsyp": ("YP", "EN"), "xsyn": ("YN", "EN"),
}
# lane x on the right half (mirrored on the left) for the shunt and copy drains
UPPER_LANES = {"centre": 10.0, "m2": 40.0}
LOWER_LANES = {"centre": 20.0, "m2": 50.0}
DRAIN_TRACKS = {"XP": (C3, "Metal4"), "XN": (C4, "Metal4"), "GP": (C2, "Metal2"), "GN": (C3, "Metal2")}
Y_LANE, VBP_LANE, Y_STUB, EN_LANE, GATE_STUB = 65.8, 64.4, 63.0, 68.6, 45.0


def pmos_columns():
    """Left Activ edge of each column on the right half, from the centre out."""
    columns, x = {}, PIECE_GAP / 2
    for column in ("centre", "m2", "m5", "sy"):
        columns[column] = x
        w, l, ng = PMOS_SIZES[column]
        x += max(activ_width(l, ng), SHUNT_COLUMN if column in ("centre", "m2") else 0) + PIECE_GAP
    return columns


def pmos_block(sheet):
    lower = PMOS_Y
    tie_y = lower + ROW + TIE_GAP
    upper = tie_y + 1 + TIE_GAP
    top = upper + ROW
    columns = pmos_columns()
    half = columns["sy"] + activ_width(0.5, 1)
    pieces = {}

    # place both rows, sources onto the tie between them
    for row, base in ((UPPER_ROW, upper), (LOWER_ROW, lower)):
        for column, names in row.items():
            w, l, ng = PMOS_SIZES[column]
            for name, x in zip(names, (-columns[column] - activ_width(l, ng), columns[column])):
                device = Mos(sheet, "pmosHV", w, l, ng, x, base)
                device.strips("VDD", PMOS_NETS[name][0])
                device.extend(device.sources(), tie_y + 0.5, "VDD")
                pieces[(base, name)] = device

    # tie VDD and strap it out to the edge lanes
    tap(sheet, "ntap1", "VDD", -half, tie_y, 2 * half, 1)
    sheet.box("Metal2", -VDD_LANE - EDGE_LANE / 2, tie_y + 0.05, VDD_LANE + EDGE_LANE / 2, tie_y + 0.95, "VDD")
    sheet.cuts("Via1", -half + 0.3, tie_y + 0.1, half - 0.3, tie_y + 0.9, "VDD")
    for sign in (-1, 1):
        lane(sheet, "VDD", sign * VDD_LANE, CAP_Y + 6.0, tie_y + 1.0, EDGE_LANE)
        sheet.cuts("Via2", sign * VDD_LANE - 0.7, tie_y + 0.1, sign * VDD_LANE + 0.7, tie_y + 0.9, "VDD")
    sheet.label("VDD", "Metal2", 0, tie_y + 0.5)

    # join the gates, upper row above and lower row below
    for row, base, side, edge in ((UPPER_ROW, upper, "top", top), (LOWER_ROW, lower, "bottom", lower)):
        for sign, pick in ((-1, 0), (1, 1)):
            group = [pieces[(base, row[column][pick])] for column in ("centre", "m2")]
            net = PMOS_NETS[row["m2"][pick]][1]
            x1, x2 = min(d.gates()[0] for d in group), max(d.gates()[1] for d in group)
            bar = gate_bar(sheet, net, x1, x2, edge, side)
            if base == upper:
                # lift the group onto its Y track, which runs out to the Y lane
                sheet.box("Metal2", bar[0], bar[3], bar[2], top + 1.8, net)
                end = sign * (Y_LANE + WIRE / 2)
                track(sheet, net, top + 1.5, min(end, bar[0]), max(end, bar[2]), "Metal2", 0.6)
                via_at(sheet, net, sign * Y_LANE, top + 1.5, "Metal2", "Metal3", WIRE, 0.6)
            else:
                y_track = C1 if net == "YP" else C2
                lane(sheet, net, sign * GATE_STUB, y_track, bar[3])
                via_at(sheet, net, sign * GATE_STUB, (bar[1] + bar[3]) / 2, "Metal2", "Metal3", WIRE, 0.36)
                via_at(sheet, net, sign * GATE_STUB, y_track, "Metal3", "Metal4")
            source = pieces[(base, row["m5"][pick])]
            bar = gate_bar(sheet, "VBP", *source.gates(), source.top if base == upper else edge, side)
            via_at(sheet, "VBP", sign * VBP_LANE, (bar[1] + bar[3]) / 2, "Metal2", "Metal3", WIRE, 0.36)
            if base == upper:
                lane(sheet, "VBP", sign * VBP_LANE, C1, bar[3])

    # take the shunt and copy drains down to their tracks
    for row, base, lanes in ((UPPER_ROW, upper, UPPER_LANES), (LOWER_ROW, lower, LOWER_LANES)):
        for column, x_lane in lanes.items():
            for sign, pick in ((-1, 0), (1, 1)):
                device = pieces[(base, row[column][pick])]
                net = PMOS_NETS[row[column][pick]][0]
                y_track, layer = DRAIN_TRACKS[net]
                device.strap(net, device.drains(), base + 4.0, base + 6.0)
                via_at(sheet, net, sign * x_lane, base + 5.0, "Metal2", "Metal3", WIRE, 1.6)
                lane(sheet, net, sign * x_lane, y_track - WIRE / 2, base + 6.0)
                via_at(sheet, net, sign * x_lane, y_track, "Metal3", layer)

    # feed Y from the M5 drains and the power-down switches
    for sign, pick in ((-1, 0), (1, 1)):
        source = pieces[(upper, UPPER_ROW["m5"][pick])]
        net = PMOS_NETS[UPPER_ROW["m5"][pick]][0]
        source.strap(net, source.drains(), upper + 4.0, upper + 6.0, reach=sign * (Y_LANE + WIRE / 2))
        via_at(sheet, net, sign * Y_LANE, upper + 5.0, "Metal2", "Metal3", WIRE, 1.6)

        source = pieces[(lower, LOWER_ROW["m5"][pick])]
        net = PMOS_NETS[LOWER_ROW["m5"][pick]][0]
        y_track = C1 if net == "YP" else C2
        source.strap(net, source.drains(), lower + 4.0, lower + 6.0, reach=sign * (Y_STUB - WIRE / 2))
        via_at(sheet, net, sign * Y_STUB, lower + 5.0, "Metal2", "Metal3", WIRE, 1.6)
        lane(sheet, net, sign * Y_STUB, y_track, lower + 6.0)
        via_at(sheet, net, sign * Y_STUB, y_track, "Metal3", "Metal4")

        switch = pieces[(upper, UPPER_ROW["sy"][pick])]
        net = PMOS_NETS[UPPER_ROW["sy"][pick]][0]
        switch.strap(net, [1], upper + 0.4, upper + 1.2, reach=sign * (Y_LANE - WIRE / 2))
        via_at(sheet, net, sign * Y_LANE, upper + 0.8, "Metal2", "Metal3")
        bar = gate_bar(sheet, "EN", *switch.gates(), switch.top, "top")
        via_at(sheet, "EN", sign * EN_LANE, (bar[1] + bar[3]) / 2, "Metal2", "Metal3", WIRE, 0.36)
        lane(sheet, "EN", sign * EN_LANE, bar[1], top + 3.2)
        via_at(sheet, "EN", sign * EN_LANE, top + 2.8, "Metal3", "Metal4")

    # run the Y lanes from the top tracks down to the capacitor band
    for sign, net in ((-1, "YP"), (1, "YN")):
        lane(sheet, net, sign * Y_LANE, Y_BAND - WIRE / 2, top + 1.8)

    # draw the tracks under the block and the EN track above it
    track(sheet, "YP", C1, -Y_LANE - WIRE / 2, Y_STUB + WIRE / 2)
    via_at(sheet, "YP", -Y_LANE, C1, "Metal3", "Metal4")
    track(sheet, "YN", C2, -Y_STUB - WIRE / 2, Y_LANE + WIRE / 2)
    via_at(sheet, "YN", Y_LANE, C2, "Metal3", "Metal4")
    track(sheet, "VBP", C1, -VBP_LANE - WIRE / 2, VBP_LANE + WIRE / 2, "Metal2")
    for sign in (-1, 1):
        via_at(sheet, "VBP", sign * VBP_LANE, C1, "Metal2", "Metal3")
    track(sheet, "XP", C3, -UPPER_LANES["m2"] - WIRE / 2, LOWER_LANES["m2"] + WIRE / 2)
    track(sheet, "XN", C4, -LOWER_LANES["m2"] - WIRE / 2, UPPER_LANES["m2"] + WIRE / 2)
    track(sheet, "GP", C2, -UPPER_LANES["centre"] - WIRE / 2, LOWER_LANES["centre"] + WIRE / 2, "Metal2")
    track(sheet, "GN", C3, -LOWER_LANES["centre"] - WIRE / 2, UPPER_LANES["centre"] + WIRE / 2, "Metal2")
    track(sheet, "EN", top + 2.8, -EN_LANE - WIRE / 2, EN_LANE + WIRE / 2)
    for net, y, layer in (("VBP", C1, "Metal2"), ("GP", C2, "Metal2"), ("GN", C3, "Metal2"),
                          ("EN", top + 2.8, "Metal4")):
        sheet.label(net, layer, 0, y)

    # cover both rows and the tie with one well
    sheet.box("NWell", -half - WELL_MARGIN, lower - WELL_MARGIN, half + WELL_MARGIN, top + WELL_MARGIN)


# input row MIP1 MIN1 MIN2 MIP2, each half in its own well tied to its source
INPUT_HALVES = [("xmip1", -63.3, "XP", "INP", "FPD"), ("xmin1", -30.4, "XN", "INN", "FND"),
                ("xmin2", 2.5, "XN", "INN", "FND"), ("xmip2", 35.4, "XP", "INP", "FPD")]
INPUT_TIE_Y = INPUT_Y - TIE_GAP - 1
INP_LANE = 50.0
FPD_LANE = 50.0
# F pins on the side edges: FPD beside FP on the left, FND beside FN on the right
EDGE_X = 75.5
F_LANE = 70.0
FD_PIN = INPUT_Y + 5.0      # FPD, on its track
FND_PIN = INPUT_Y + 3.0
F_PIN = INPUT_Y + 7.0       # FP and FN
FND_RISE = 28.4


def input_row(sheet):
    top = INPUT_Y + 10
    halves = {}

    # place the halves with their wells and source ties
    for name, x, source, gate, drain in INPUT_HALVES:
        device = Mos(sheet, "pmosHV", 200, 1, 20, x, INPUT_Y)
        device.strips(source, drain)
        device.extend(device.sources(), INPUT_TIE_Y + 0.5, source)
        tap(sheet, "ntap1", source, x, INPUT_TIE_Y, device.right - x, 1)
        sheet.box("NWell", x - WELL_MARGIN, INPUT_TIE_Y - WELL_MARGIN, device.right + WELL_MARGIN, top + WELL_MARGIN)
        halves[name] = device
    min1, min2 = halves["xmin1"], halves["xmin2"]

    # join INN across the middle pair and INP through a track above
    bar = gate_bar(sheet, "INN", min1.gates()[0], min2.gates()[1], top, "top")
    sheet.label("INN", "Metal2", 0, (bar[1] + bar[3]) / 2)
    for sign, name in ((-1, "xmip1"), (1, "xmip2")):
        bar = gate_bar(sheet, "INP", *halves[name].gates(), top, "top")
        via_at(sheet, "INP", sign * INP_LANE, (bar[1] + bar[3]) / 2, "Metal2", "Metal3", WIRE, 0.36)
        lane(sheet, "INP", sign * INP_LANE, bar[1], top + 2.0)
        via_at(sheet, "INP", sign * INP_LANE, top + 1.6, "Metal3", "Metal4")
    track(sheet, "INP", top + 1.6, -INP_LANE - WIRE / 2, INP_LANE + WIRE / 2)
    sheet.label("INP", "Metal4", 0, top + 1.6)

    # collect FND across the middle pair and FPD on a track over the row
    min1.strap("FND", min1.drains(), INPUT_Y + 4.0, INPUT_Y + 6.0, reach=min2.centre(min2.drains()[-1]) + STRIP / 2)
    for k in min2.drains():
        c = min2.centre(k)
        sheet.cuts("Via1", c - 0.095, INPUT_Y + 4.05, c + 0.095, INPUT_Y + 5.95, "FND")
    for sign, name in ((-1, "xmip1"), (1, "xmip2")):
        halves[name].strap("FPD", halves[name].drains(), INPUT_Y + 4.0, INPUT_Y + 6.0)
        via_at(sheet, "FPD", sign * FPD_LANE, INPUT_Y + 5.0, "Metal2", "Metal4")

    # run FPD out to the left edge and FND, under the FPD track, to the right one
    track(sheet, "FPD", FD_PIN, -EDGE_X, FPD_LANE + WIRE / 2)
    sheet.label("FPD", "Metal4", -EDGE_X + 0.4, FD_PIN)
    via_at(sheet, "FND", FND_RISE, INPUT_Y + 5.0, "Metal2", "Metal3")
    lane(sheet, "FND", FND_RISE, FND_PIN - WIRE / 2, INPUT_Y + 5.0 + WIRE / 2)
    via_at(sheet, "FND", FND_RISE, FND_PIN, "Metal3", "Metal4")
    track(sheet, "FND", FND_PIN, FND_RISE - WIRE / 2, EDGE_X)
    sheet.label("FND", "Metal4", EDGE_X - 0.4, FND_PIN)

    # cover the input row and the PMOS block with thick oxide
    sheet.box("ThickGateOx", -71.2, INPUT_TIE_Y - 1.2, 71.2, PMOS_Y + 2 * ROW + 4.2)


# rppd array with R1 at the centre, R2P and R2N interleaved about it, a dummy at each end
HEAD_TOP = (5.03, 5.33)                 # Metal1 heads of a unit, from its body bottom
HEAD_BOTTOM = (-0.43, -0.13)
TOP_TRACKS = {"P": 6.43, "N": 7.63}     # link tracks, Metal2
BOTTOM_TRACKS = {"P": -1.53, "N": -2.73}
PAD = (-4.33, -3.53)                    # end pads and the XN star, under the bottom tracks
XP_STAR = (-5.6, -0.6, 8.03, 8.83)      # Metal3 plate over the left R1 unit
XN_STAR = (0.6, 5.6)
SIDE_TAP = 50.4


def unit_x(position):
    return (position - 18) * RES_PITCH - 1.0


def chains():
    """Array positions of the R2P and R2N units in series order. R1 takes 17 to 19;
    R2P takes the odd distances from it on both sides, R2N the even ones."""
    r2p = [17 - d for d in range(15, 0, -2)] + [19 + d for d in range(1, 16, 2)]
    r2n = [19 + d for d in range(16, 1, -2)] + [17 - d for d in range(2, 17, 2)]
    return r2p, r2n


def resistor_array(sheet):
    y = RES_Y

    # place the units and close the implant and block gaps between them
    for position in range(RES_UNITS):
        sheet.place("rppd", {"w": "2u", "l": "4.9u", "b": "0"}, unit_x(position), y)
    first, last = unit_x(0), unit_x(RES_UNITS - 1) + 2
    sheet.box("pSD", first - 0.18, y - 0.61, last + 0.18, y + 5.51)
    sheet.box("EXTBlock", first - 0.18, y - 0.61, last + 0.18, y + 5.51)
    sheet.box("SalBlock", first - 0.2, y, last + 0.2, y + 4.9)

    def head(position, where, net):
        return rppd_head(sheet, net, unit_x(position), y, 2.0, 4.9, where)

    # link the R2 chains, alternating top and bottom, P tracks nearer the units
    r2p, r2n = chains()
    for kind, chain, name in (("P", r2p, "r2p"), ("N", r2n, "r2n")):
        for i in range(len(chain) - 1):
            net = f"{name}{i + 1}"
            where = "top" if i % 2 == 0 else "bottom"
            y_track = y + (TOP_TRACKS if where == "top" else BOTTOM_TRACKS)[kind]
            far = y_track + (WIRE / 2 if where == "top" else -WIRE / 2)
            near = y + (HEAD_TOP[0] if where == "top" else HEAD_BOTTOM[1])
            # full-width risers and eight-cut vias keep each link near 6 ohm
            for position in chain[i:i + 2]:
                c = unit_x(position) + 1
                head(position, where, net)
                sheet.box("Metal1", c - LINK / 2, near, c + LINK / 2, far, net)
                via_at(sheet, net, c, y_track, "Metal1", "Metal2", LINK, WIRE)
            a, b = sorted((unit_x(chain[i]) + 1, unit_x(chain[i + 1]) + 1))
            track(sheet, net, y_track, a - WIRE / 2, b + WIRE / 2, "Metal2")

    # bring the free ends down to pads for OP, ON and the shared MID
    for position, net in ((r2p[0], "OP"), (r2n[-1], "ON"), (r2p[-1], "MID"), (r2n[0], "MID")):
        head(position, "bottom", net)
        x = unit_x(position)
        sheet.box("Metal1", x + 0.02, y + PAD[0], x + 1.98, y + HEAD_BOTTOM[1], net)
    sheet.box("Metal1", unit_x(r2p[-1]) + 1.98, y + PAD[0], unit_x(r2n[0]) + 0.02, y + PAD[1], "MID")
    for position, net in ((r2p[0], "OP"), (r2n[-1], "ON"), (r2p[-1], "MID")):
        sheet.label(net, "Metal1", unit_x(position) + 1, y + (PAD[0] + PAD[1]) / 2)

    # fold R1 with XP on top of the left unit and XN under the right one
    a, b, c = 17, 18, 19
    for position in (a, b):
        head(position, "bottom", "r1a")
    sheet.box("Metal1", unit_x(a) + 1.9, y + HEAD_BOTTOM[0], unit_x(b) + 0.1, y + HEAD_BOTTOM[1], "r1a")
    for position in (b, c):
        head(position, "top", "r1b")
    sheet.box("Metal1", unit_x(b) + 1.9, y + HEAD_TOP[0], unit_x(c) + 0.1, y + HEAD_TOP[1], "r1b")

    # stack each R1 end up to its star plate, short and 2 um wide
    xa, xc = unit_x(a), unit_x(c)
    head(a, "top", "XP")
    sheet.stack("XP", xa + 0.02, y + HEAD_TOP[0], xa + 1.98, y + XP_STAR[3], "Metal1", "Metal3")
    sheet.box("Metal3", XP_STAR[0], y + XP_STAR[2], XP_STAR[1], y + XP_STAR[3], "XP")
    sheet.label("XP", "Metal3", xa + 1, y + XP_STAR[2] + 0.4)
    head(c, "bottom", "XN")
    sheet.box("Metal1", xc + 0.02, y + PAD[0], xc + 1.98, y + HEAD_BOTTOM[1], "XN")
    sheet.stack("XN", xc + 0.02, y + PAD[0], xc + 1.98, y + PAD[1], "Metal1", "Metal3")
    sheet.box("Metal2", XN_STAR[0], y + PAD[0], XN_STAR[1], y + PAD[1], "XN")
    sheet.box("Metal3", XN_STAR[0], y + PAD[0], XN_STAR[1], y + PAD[1], "XN")
    sheet.label("XN", "Metal3", xc + 1, y + (PAD[0] + PAD[1]) / 2)

    # tie the end dummies to the side taps, which join the upper NMOS tie
    for position, sign in ((0, -1), (RES_UNITS - 1, 1)):
        x = unit_x(position)
        for where in ("top", "bottom"):
            box = head(position, where, "VSS")
            sheet.box("Metal1", sign * (SIDE_TAP - 0.5), box.bottom, x + 1 + sign * 0.98, box.top, "VSS")
        outer = sign * SIDE_TAP
        inner = outer - sign * 1.0
        tap(sheet, "ptap1", "VSS", min(outer, inner), y + PAD[0], 1, HEAD_TOP[1] - PAD[0])
        sheet.box("Metal1", outer - sign * 0.08, UPPER_TIE_Y, inner + sign * 0.08, y + PAD[0] + 1, "VSS")


# NMOS row with M4 in ABBA at the centre, M3 and the switches outside
M4_HALVES = [("FP", -20.37), ("FN", -9.81), ("FN", 0.75), ("FP", 11.31)]
M3_X = 21.87                         # inner Activ edge of M3 on the right
SWITCH_X = {"F": 24.82, "X": 28.82}  # inner Activ edges of the switches on the right
FP_TRACK = NMOS_Y + 5.0
FN_TRACK = NMOS_Y + 7.0
VBN2_TRACK = NMOS_Y + 12.0
ENB_TRACK = NMOS_Y + 20.0
SWITCH_Y = NMOS_Y + 29.0
UPPER_TIE_Y = NMOS_Y + 31.5
Y_BAND = CAP_Y + 16.6                # Y tracks from the edge lanes to M3 and the capacitors
X_BAND = RES_Y - 5.53                # X tracks from the switches to the R1 ends
X_RISE = 2.6


def nmos_row(sheet):
    lower_tie = NMOS_Y - TIE_GAP - 1

    # tie VSS below and above the row, joined at the edges
    for y in (lower_tie, UPPER_TIE_Y):
        tap(sheet, "ptap1", "VSS", -SIDE_TAP, y, 2 * SIDE_TAP, 1)
        sheet.box("Metal2", -VSS_LANE - EDGE_LANE / 2, y + 0.05, VSS_LANE + EDGE_LANE / 2, y + 0.95, "VSS")
        sheet.cuts("Via1", -SIDE_TAP + 0.3, y + 0.1, SIDE_TAP - 0.3, y + 0.9, "VSS")
        for sign in (-1, 1):
            sheet.cuts("Via2", sign * VSS_LANE - 0.7, y + 0.1, sign * VSS_LANE + 0.7, y + 0.9, "VSS")
    for sign in (-1, 1):
        lane(sheet, "VSS", sign * VSS_LANE, lower_tie, UPPER_TIE_Y + 1, EDGE_LANE)
    sheet.label("VSS", "Metal2", 0, lower_tie + 0.5)

    # place the M4 halves, sources down to the lower tie, one VBN bar on top
    sinks = []
    for net, x in M4_HALVES:
        device = Mos(sheet, "nmosHV", 60, 4, 2, x, NMOS_Y)
        device.strips("VSS", net)
        device.extend(device.sources(), lower_tie + 0.5, "VSS")
        sinks.append((device, net))
    bar = gate_bar(sheet, "VBN", sinks[0][0].gates()[0], sinks[-1][0].gates()[1], sinks[0][0].top, "top")
    sheet.label("VBN", "Metal2", 0, (bar[1] + bar[3]) / 2)

    # collect the M4 drains on the F tracks
    f_drain = SWITCH_X["F"] + 0.15
    track(sheet, "FP", FP_TRACK, -f_drain - 0.15, sinks[3][0].centre(1) + STRIP / 2, "Metal2", 0.6)
    track(sheet, "FN", FN_TRACK, sinks[1][0].centre(1) - STRIP / 2, f_drain + 0.15, "Metal2", 0.6)
    for device, net in sinks:
        c, y_track = device.centre(1), FP_TRACK if net == "FP" else FN_TRACK
        sheet.cuts("Via1", c - 0.095, y_track - 0.25, c + 0.095, y_track + 0.25, net)

    # bring FP and FN from the ends of their tracks up the side lanes to their pins
    for sign, net, y_track in ((-1, "FP", FP_TRACK), (1, "FN", FN_TRACK)):
        end = sign * (f_drain - 0.05)
        via_at(sheet, net, end, y_track, "Metal2", "Metal4")
        track(sheet, net, y_track, min(end, sign * F_LANE) - WIRE / 2, max(end, sign * F_LANE) + WIRE / 2)
        via_at(sheet, net, sign * F_LANE, y_track, "Metal3", "Metal4")
        lane(sheet, net, sign * F_LANE, y_track - WIRE / 2, F_PIN + WIRE / 2)
        via_at(sheet, net, sign * F_LANE, F_PIN, "Metal3", "Metal4")
        track(sheet, net, F_PIN, min(sign * F_LANE, sign * EDGE_X), max(sign * F_LANE, sign * EDGE_X))
        sheet.label(net, "Metal4", sign * (EDGE_X - 0.4), F_PIN)

    for sign, side in ((-1, "P"), (1, "N")):
        f_net, y_net, x_net = "F" + side, "Y" + side, "X" + side
        f_track = FP_TRACK if side == "P" else FN_TRACK
        inner = 1 if sign < 0 else 0            # strip facing the centre, the drain

        # place M3, source on its F track, drain down to the Y band
        x = M3_X if sign > 0 else -M3_X - activ_width(1, 1)
        cascode = Mos(sheet, "nmosHV", 10, 1, 1, x, NMOS_Y)
        drain, source = inner, 1 - inner
        cascode.strips(y_net if drain == 0 else f_net, f_net if drain == 0 else y_net)
        c = cascode.centre(source)
        sheet.cuts("Via1", c - 0.095, f_track - 0.25, c + 0.095, f_track + 0.25, f_net)
        c = cascode.centre(drain)
        sheet.box("Metal2", c - 0.3, NMOS_Y + 1.5, c + 0.3, NMOS_Y + 2.5, y_net)
        sheet.cuts("Via1", c - 0.095, NMOS_Y + 1.55, c + 0.095, NMOS_Y + 2.45, y_net)
        sheet.cuts("Via2", c - 0.25, NMOS_Y + 1.55, c + 0.25, NMOS_Y + 2.45, y_net)
        lane(sheet, y_net, c, Y_BAND - WIRE / 2, NMOS_Y + 2.5)
        via_at(sheet, y_net, c, Y_BAND, "Metal3", "Metal5")
        track(sheet, y_net, Y_BAND, min(c, sign * Y_LANE) - WIRE / 2, max(c, sign * Y_LANE) + WIRE / 2)
        via_at(sheet, y_net, sign * Y_LANE, Y_BAND, "Metal3", "Metal4")

        # join the M3 gates on the VBN2 track
        bar = gate_bar(sheet, "VBN2", *cascode.gates(), cascode.top, "top")
        middle = (bar[0] + bar[2]) / 2
        via_at(sheet, "VBN2", middle, (bar[1] + bar[3]) / 2, "Metal2", "Metal3", WIRE, 0.36)
        lane(sheet, "VBN2", middle, bar[1], VBN2_TRACK + WIRE / 2)
        via_at(sheet, "VBN2", middle, VBN2_TRACK, "Metal3", "Metal4")
        if sign > 0:
            track(sheet, "VBN2", VBN2_TRACK, -middle - WIRE / 2, middle + WIRE / 2)
            sheet.label("VBN2", "Metal4", 0, VBN2_TRACK)

        # place the switches under the upper tie, gate pads on their outer side
        for kind, net in (("F", f_net), ("X", x_net)):
            x = SWITCH_X[kind] if sign > 0 else -SWITCH_X[kind] - activ_width(0.5, 1)
            switch = Mos(sheet, "nmosHV", 1, 0.5, 1, x, SWITCH_Y)
            drain, source = inner, 1 - inner
            switch.strips(net if drain == 0 else "VSS", "VSS" if drain == 0 else net)
            switch.extend([source], UPPER_TIE_Y + 0.5, "VSS")
            # keep the pad away from the drain, whose Metal2 leaves downwards
            pad = (switch.right - 0.1, switch.right + 1.3) if sign > 0 else (x - 1.3, x + 0.1)
            bar = gate_bar(sheet, "ENB", *switch.gates(), SWITCH_Y, "bottom", pad)
            middle = (pad[0] + pad[1]) / 2
            via_at(sheet, "ENB", middle, (bar[1] + bar[3]) / 2, "Metal2", "Metal3", WIRE, 0.36)
            lane(sheet, "ENB", middle, ENB_TRACK - WIRE / 2, bar[3])
            via_at(sheet, "ENB", middle, ENB_TRACK, "Metal3", "Metal4")
            if sign > 0 and kind == "X":
                track(sheet, "ENB", ENB_TRACK, -middle - WIRE / 2, middle + WIRE / 2)
                sheet.label("ENB", "Metal4", 0, ENB_TRACK)

            # drop the F switch onto its track, raise the X switch to its R1 end
            c = switch.centre(drain)
            if kind == "F":
                sheet.box("Metal2", c - 0.15, f_track - 0.3, c + 0.15, switch.top, net)
                sheet.cuts("Via1", c - 0.095, SWITCH_Y + 0.05, c + 0.095, SWITCH_Y + 0.95, net)
            else:
                sheet.stack(net, c - 0.13, SWITCH_Y, c + 0.13, switch.top, "Metal1", "Metal3", 0.035)
                lane(sheet, net, c, SWITCH_Y, X_BAND + WIRE / 2)
                via_at(sheet, net, c, X_BAND, "Metal3", "Metal4")
                rise = sign * X_RISE
                track(sheet, net, X_BAND, min(c, rise) - WIRE / 2, max(c, rise) + WIRE / 2)
                via_at(sheet, net, rise, X_BAND, "Metal3", "Metal4")
                end = RES_Y + (HEAD_TOP[0] + 0.8 if sign < 0 else PAD[0] + 0.4)
                lane(sheet, net, rise, X_BAND - WIRE / 2, end)

    sheet.box("ThickGateOx", -SIDE_TAP - 0.6, NMOS_Y - 2.6, SIDE_TAP + 0.6, UPPER_TIE_Y + 1.6)


# loop capacitors under the NMOS row, top plates on VDD
CAP_X = 15.0        # inner edge of each Metal5 plate
CAP_PLATE = 15.2


def capacitors(sheet):
    for sign, net in ((-1, "YP"), (1, "YN")):
        inner, outer = sign * CAP_X, sign * (CAP_X + CAP_PLATE)
        sheet.place("cmim", {"w": "14u", "l": "14u"}, min(inner, outer) + 0.6, CAP_Y + 0.6)

        # reach the bottom plate through a tab under the Y band
        y_lane = sign * (M3_X + 0.15)
        sheet.box("Metal5", y_lane - WIRE, CAP_Y + CAP_PLATE - 0.3, y_lane + WIRE, Y_BAND + WIRE / 2, net)

        # take the top plate out to a Metal5 island, then on Metal4 to the VDD lane
        near, far = outer + sign * 1.2, outer + sign * 4.2
        low, high = sorted((near, far))
        sheet.box("TopMetal1", far, CAP_Y + 5.0, sign * (CAP_X + 2.0), CAP_Y + 10.0, "VDD")
        sheet.box("Metal5", near, CAP_Y + 5.0, far, CAP_Y + 10.0, "VDD")
        sheet.cuts("TopVia1", low + 0.42, CAP_Y + 5.42, high - 0.42, CAP_Y + 9.58, "VDD")
        sheet.cuts("Via4", low + 0.05, CAP_Y + 6.05, high - 0.05, CAP_Y + 8.95, "VDD")
        sheet.box("Metal4", near, CAP_Y + 6.0, sign * (VDD_LANE + EDGE_LANE / 2), CAP_Y + 9.0, "VDD")
        sheet.cuts("Via3", sign * VDD_LANE - 0.7, CAP_Y + 6.05, sign * VDD_LANE + 0.7, CAP_Y + 8.95, "VDD")


# star wires from the M2 drains and the input halves to the R1 ends
MIP_TIE_STACK = 36.2
MIN_TIE_STACK = 8.0
STAR_P = INPUT_TIE_Y + 0.5   # XP wires from the MIP ties, along the tie row
STAR_Q = RES_Y + 9.6         # XN wires from the MIN ties


def star_wires(sheet):
    # Each wire lands on the star plate on its own, so only the short stack under
    # the plate carries the signal current of R1 outside the follower loops.

    # run the MIP sources along the tie row onto the XP star
    for sign, landing in ((-1, -5.0), (1, -1.2)):
        x = sign * MIP_TIE_STACK
        via_at(sheet, "XP", x, STAR_P, "Metal1", "Metal4")
        track(sheet, "XP", STAR_P, min(x, landing) - WIRE / 2, max(x, landing) + WIRE / 2)
        via_at(sheet, "XP", landing, STAR_P, "Metal3", "Metal4")
        lane(sheet, "XP", landing, RES_Y + XP_STAR[2], STAR_P + WIRE / 2)

    # bring the M2 drains straight down from the block onto each star
    lane(sheet, "XP", -X_RISE, RES_Y + XP_STAR[2], C3 + WIRE / 2)
    via_at(sheet, "XP", -X_RISE, C3, "Metal3", "Metal4")
    lane(sheet, "XN", X_RISE, RES_Y + PAD[0], C4 + WIRE / 2)
    via_at(sheet, "XN", X_RISE, C4, "Metal3", "Metal4")

    # run the MIN sources over the array onto the XN star
    for sign, landing in ((-1, 1.2), (1, 5.0)):
        x = sign * MIN_TIE_STACK
        via_at(sheet, "XN", x, STAR_P, "Metal1", "Metal3")
        lane(sheet, "XN", x, STAR_Q - WIRE / 2, STAR_P + WIRE / 2)
        via_at(sheet, "XN", x, STAR_Q, "Metal3", "Metal4")
        track(sheet, "XN", STAR_Q, min(x, landing) - WIRE / 2, max(x, landing) + WIRE / 2)
        via_at(sheet, "XN", landing, STAR_Q, "Metal3", "Metal4")
        lane(sheet, "XN", landing, RES_Y + PAD[0], STAR_Q + WIRE / 2)


def build():
    sheet = Sheet(CELL)
    for step, draw in (("PMOS block", pmos_block), ("input row", input_row), ("rppd array", resistor_array),
                       ("NMOS row", nmos_row), ("capacitors", capacitors), ("star wires", star_wires)):
        print(f"  {step}")
        draw(sheet)
    return sheet


def main():
    print("drawing itadeg_core")
    build().write(GDS)


if __name__ == "__main__":
    main()
