# itadeg output layout

import os

import drawing
from drawing import Mos, Sheet, STRIP, WIRE, activ_width, gate_bar, lane, tap, track, via_at

drawing.load_kit("itadeg_output")

GDS = os.path.join(drawing.ROOT, "build", "layout", "itadeg_output.gds")
CELL = "itadeg_output"

EDGE = 32.5          # block half width
TOP = 36.2           # block height
TIE_GAP = 1.0        # device Activ to tie Activ
POWER = 2.5          # width of the OUTP, OUTN and VDD current paths

# substrate tie row and VSS strap along the bottom edge
TIE_Y = 0.5
VSS_STRAP = (0.0, 2.0)

# sink row, MF3 and MF4 as MF3 MF4 | MF4 MF3, clamps outside
ROW_Y = 2.5
SINK = (60, 2, 5)                    # w, l, ng of each half
SINK_X = {"MF4": 0.75, "MF3": 14.45}  # inner Activ edge of each half on the right
CLAMP_X = 28.15
OUTP_BAND = (ROW_Y + 2.0, ROW_Y + 4.5)
OUTN_BAND = (ROW_Y + 6.0, ROW_Y + 8.5)
OUT_LANE = 10.0                      # OUTN lane on the right, OUTP mirrored

# isolation boxes, inner well edge at BOX_X on the right
BOX_X = 3.0
BOX_Y = 19.05                        # bottom of the isolated p-well
BOX_L, BOX_W = 30.0, 16.0            # PCell l across, w up
WELL = 1.05                          # n-well ring width
INSIDE = (BOX_L - 2 * WELL, BOX_W - 2 * WELL)
FOLLOWER = (150, 1, 15)
FOLLOWER_Y = BOX_Y + 1.2
VDD_STRAP = (BOX_Y + INSIDE[1] + 0.25, TOP)
VDD_LANE = 6.0                       # VDD lanes either side of the gate lane


def mirrored(sign, x, width):
    """Left edge of a piece whose inner edge lies x from the axis on the given side."""
    return x if sign > 0 else -x - width


def power_straps(sheet):
    # tie VSS along the bottom and strap it to both edges
    tap(sheet, "ptap1", "VSS", -EDGE + 1.0, TIE_Y, 2 * EDGE - 2.0, 1)
    sheet.box("Metal2", -EDGE, VSS_STRAP[0], EDGE, VSS_STRAP[1], "VSS")
    sheet.cuts("Via1", -EDGE + 1.3, TIE_Y + 0.1, EDGE - 1.3, TIE_Y + 0.9, "VSS")
    sheet.label("VSS", "Metal2", 0, (VSS_STRAP[0] + VSS_STRAP[1]) / 2)

    # strap VDD along the top edge, over both n-well rings
    sheet.box("Metal2", -EDGE, VDD_STRAP[0], EDGE, VDD_STRAP[1], "VDD")
    sheet.label("VDD", "Metal2", 0, VDD_STRAP[1] - 0.5)


def sink_row(sheet):
    w, l, ng = SINK
    width = activ_width(l, ng)
    gates, drains_at = [], {"OUTP": [], "OUTN": []}
    for sign in (-1, 1):
        for name, net in (("MF4", "OUTN"), ("MF3", "OUTP")):
            # place the halves mirrored about the axis, drains on the outer strip of each
            x = mirrored(sign, SINK_X[name], width)
            half = Mos(sheet, "nmosHV", w, l, ng, x, ROW_Y)
            drains, sources = (half.drains(), half.sources()) if sign > 0 else (half.sources(), half.drains())
            for k in range(ng + 1):
                c = half.centre(k)
                sheet.box("Metal1", c - STRIP / 2, ROW_Y, c + STRIP / 2, half.top, net if k in drains else "VSS")
            half.extend(sources, TIE_Y + 0.5, "VSS")
            band = OUTP_BAND if net == "OUTP" else OUTN_BAND
            for k in drains:
                c = half.centre(k)
                sheet.cuts("Via1", c - 0.095, band[0] + 0.05, c + 0.095, band[1] - 0.05, net)
                drains_at[net].append(c)
            gates += half.gates()

    # join the sink gates in one VBN bar and run it out to the left edge
    bar = gate_bar(sheet, "VBN", min(gates), max(gates), ROW_Y + w / ng, "top")
    sheet.box("Metal2", -EDGE, bar[1], bar[0], bar[3], "VBN")
    sheet.label("VBN", "Metal2", -EDGE + 0.4, (bar[1] + bar[3]) / 2)

    # place the clamps, drains inward up to their band, gate pads outward onto the ENB track
    clamp_width = activ_width(0.5, 1)
    for sign, net in ((-1, "OUTP"), (1, "OUTN")):
        x = mirrored(sign, CLAMP_X, clamp_width)
        clamp = Mos(sheet, "nmosHV", 2, 0.5, 1, x, ROW_Y)
        drain, source = (0, 1) if sign > 0 else (1, 0)
        clamp.strips(net if drain == 0 else "VSS", "VSS" if drain == 0 else net)
        clamp.extend([source], TIE_Y + 0.5, "VSS")
        band = OUTP_BAND if net == "OUTP" else OUTN_BAND
        c = clamp.centre(drain)
        sheet.box("Metal2", c - 0.15, ROW_Y + 0.05, c + 0.15, band[1], net)
        sheet.cuts("Via1", c - 0.095, ROW_Y + 0.1, c + 0.095, ROW_Y + 1.9, net)
        drains_at[net].append(c)
        pad = (clamp.right - 0.1, clamp.right + 1.3) if sign > 0 else (x - 1.3, x + 0.1)
        bar = gate_bar(sheet, "ENB", *clamp.gates(), clamp.top, "top", pad)
        enb_y = (bar[1] + bar[3]) / 2
        via_at(sheet, "ENB", (pad[0] + pad[1]) / 2, enb_y, "Metal2", "Metal4", WIRE, 0.36)
    track(sheet, "ENB", enb_y, -EDGE, pad[1], "Metal4", 0.36)
    sheet.label("ENB", "Metal4", -EDGE + 0.4, enb_y)

    # join each output's drains on its band
    for net, band in (("OUTP", OUTP_BAND), ("OUTN", OUTN_BAND)):
        sheet.box("Metal2", min(drains_at[net]) - 0.15, band[0], max(drains_at[net]) + 0.15, band[1], net)

    sheet.box("ThickGateOx", -EDGE + 0.6, 0.0, EDGE - 0.6, ROW_Y + w / ng + 1.1)


def follower_box(sheet, sign, gate, out):
    inner = mirrored(sign, BOX_X, INSIDE[0])
    sheet.place("isolbox", {"w": f"{BOX_W:g}u", "l": f"{BOX_L:g}u", "cont_ring": "O"}, inner, BOX_Y)
    centre = inner + INSIDE[0] / 2
    w, l, ng = FOLLOWER
    height = w / ng

    # place the follower at the centre of the p-well, drains mirrored like the sinks
    width = activ_width(l, ng)
    left = centre - width / 2
    follower = Mos(sheet, "nmosHV", w, l, ng, left, FOLLOWER_Y)
    drains = follower.drains() if sign > 0 else follower.sources()
    sources = follower.sources() if sign > 0 else follower.drains()
    for k in range(ng + 1):
        c = follower.centre(k)
        sheet.box("Metal1", c - STRIP / 2, FOLLOWER_Y, c + STRIP / 2, follower.top, "VDD" if k in drains else out)

    # tie the p-well to the source on both sides
    ties = []
    for x in (left - TIE_GAP - 1.0, follower.right + TIE_GAP):
        ties.append(tap(sheet, "ptap1", out, x, FOLLOWER_Y, 1, height))
    source_strap = (FOLLOWER_Y + 1.0, FOLLOWER_Y + 1.0 + POWER)
    sheet.box("Metal2", ties[0].left, source_strap[0], ties[1].right, source_strap[1], out)
    for box in ties:
        sheet.cuts("Via1", box.left + 0.06, source_strap[0] + 0.05, box.right - 0.06, source_strap[1] - 0.05, out)
    drain_strap = (FOLLOWER_Y + 6.0, FOLLOWER_Y + 6.0 + POWER)
    follower.strap(out, sources, *source_strap)
    follower.strap("VDD", drains, *drain_strap)

    # join the gates on top and take them to the top edge on Metal3
    bar = gate_bar(sheet, gate, *follower.gates(), follower.top, "top")
    via_at(sheet, gate, centre, (bar[1] + bar[3]) / 2, "Metal2", "Metal3", WIRE, 0.36)
    lane(sheet, gate, centre, bar[1], TOP)
    sheet.label(gate, "Metal3", centre, TOP - 0.4)

    # raise the drains to the VDD strap on two lanes
    for offset in (-VDD_LANE, VDD_LANE):
        x = centre + offset
        lane(sheet, "VDD", x, drain_strap[0], VDD_STRAP[1], 2.0)
        sheet.cuts("Via2", x - 0.95, drain_strap[0] + 0.05, x + 0.95, drain_strap[1] - 0.05, "VDD")
        sheet.cuts("Via2", x - 0.95, VDD_STRAP[0] + 0.05, x + 0.95, VDD_STRAP[1] - 0.05, "VDD")

    # strap the n-well ring to VDD through a widened top side
    ring = BOX_Y + INSIDE[1] + WELL / 2 + 0.015
    sheet.box("Metal1", inner + 0.2, ring - 0.25, inner + INSIDE[0] - 0.2, ring + 0.25, "VDD")
    sheet.cuts("Via1", inner + 0.3, ring - 0.2, inner + INSIDE[0] - 0.3, ring + 0.2, "VDD")

    # take the source down to its band in the sink row and on to the bottom edge
    x = sign * OUT_LANE
    lane(sheet, out, x, 0.0, source_strap[1], POWER)
    band = OUTP_BAND if out == "OUTP" else OUTN_BAND
    for y1, y2 in (source_strap, band):
        sheet.cuts("Via2", x - POWER / 2 + 0.05, y1 + 0.05, x + POWER / 2 - 0.05, y2 - 0.05, out)
    sheet.label(out, "Metal3", x, 0.4)

    sheet.box("ThickGateOx", inner + 0.2, BOX_Y + 0.2, inner + INSIDE[0] - 0.2, BOX_Y + INSIDE[1] - 0.2)


def build():
    sheet = Sheet(CELL)
    print("  power straps")
    power_straps(sheet)
    print("  sink row")
    sink_row(sheet)
    print("  follower boxes")
    follower_box(sheet, -1, "OP", "OUTP")
    follower_box(sheet, 1, "ON", "OUTN")
    return sheet


def main():
    print("drawing itadeg_output")
    build().write(GDS)


if __name__ == "__main__":
    main()
