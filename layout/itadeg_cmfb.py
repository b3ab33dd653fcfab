# itadeg CMFB layout

import os

import drawing
from drawing import Mos, Sheet, STRIP, WIRE, gate_bar, lane, rppd_head, tap, track, via_at

drawing.load_kit("itadeg_cmfb")

GDS = os.path.join(drawing.ROOT, "build", "layout", "itadeg_cmfb.gds")
CELL = "itadeg_cmfb"

RIGHT = 136.5        # right edge, where VCMFB, VBP and ENB leave
STRAP = 1.0          # height of the VSS straps
BAND_Y = 59.2        # VSS strap between the resistor arrays and the upper row
TOP_Y = 121.0        # VDD strap on the upper edge
CMS_TRACK = 56.6     # Metal4 tracks under the band
VCMREF_TRACK = 57.9

# rppd arrays, bodies from RES_Y up
RES_Y = 8.0
PITCH = 2.0
UNIT = 1.0
HEAD = 0.96          # Metal1 heads and risers of a unit
LEVEL = 1.3          # link track pitch
SENSE_X = 28.0
SENSE_L = 43.0
DIVIDER_X = 72.0
DIVIDER_L = 44.0
SIDE_TAPS = (25.4, 69.0, 134.6)   # left edges of the ptap columns beside the arrays

# capacitors, MIM lower left corners
ISLAND = 3.0         # Metal5 islands at the left edge for the top plates
CAP_X = 4.8
SENSE_CAP_Y = (8.0, 30.0)
CM_CAP_Y = 61.0


def unit_centre(x0, position):
    return x0 + position * PITCH + UNIT / 2


def head(sheet, x0, length, position, side, net):
    return rppd_head(sheet, net, x0 + position * PITCH, RES_Y, UNIT, length, side)


def level_y(length, side, level):
    if side == "top":
        return RES_Y + length + 1.83 + level * LEVEL
    return RES_Y - 1.83 - level * LEVEL


def riser(sheet, x0, length, position, side, net, y):
    """Metal1 from a unit's head straight out to y."""
    box = head(sheet, x0, length, position, side, net)
    c = unit_centre(x0, position)
    edge = box.top if side == "top" else box.bottom
    sheet.box("Metal1", c - HEAD / 2, edge, c + HEAD / 2, y, net)


def rppd_array(sheet, x0, count, length):
    # place the units and close the implant and block gaps between them
    for position in range(count):
        sheet.place("rppd", {"w": f"{UNIT:g}u", "l": f"{length:g}u", "b": "0"}, x0 + position * PITCH, RES_Y)
    last = x0 + (count - 1) * PITCH + UNIT
    sheet.box("pSD", x0 - 0.18, RES_Y - 0.61, last + 0.18, RES_Y + length + 0.61)
    sheet.box("EXTBlock", x0 - 0.18, RES_Y - 0.61, last + 0.18, RES_Y + length + 0.61)
    sheet.box("SalBlock", x0 - 0.2, RES_Y, last + 0.2, RES_Y + length)

    # tie both dummies to the ptap columns beside the array
    left_tap = max(x for x in SIDE_TAPS if x < x0)
    right_tap = min(x for x in SIDE_TAPS if x > last)
    for position, side_tap in ((0, left_tap), (count - 1, right_tap)):
        for side in ("top", "bottom"):
            box = head(sheet, x0, length, position, side, "VSS")
            x = side_tap + 0.5
            sheet.box("Metal1", min(box.left, x), box.bottom, max(box.right, x), box.top, "VSS")


def chain_runs(positions, nets, first_side):
    """Runs that link a series string of units: link i joins positions i and i + 1."""
    other = {"top": "bottom", "bottom": "top"}
    runs = []
    for i in range(len(positions) - 1):
        side = first_side if i % 2 == 0 else other[first_side]
        runs.append((nets[i + 1], side, [positions[i], positions[i + 1]], None))
    return runs


def link_runs(sheet, x0, length, runs):
    """Join each run's heads on a Metal2 track; tracks that overlap take separate levels.
    A run may reach out to x = reach. Returns the track height of each net."""
    levels = {"top": [], "bottom": []}
    heights = {}
    spans = []
    for net, side, positions, reach in runs:
        xs = [unit_centre(x0, p) for p in positions]
        left, right = min(xs) - HEAD / 2, max(xs) + HEAD / 2
        if reach is not None:
            left, right = min(left, reach), max(right, reach)
        spans.append((left, right, net, side, positions))
    for left, right, net, side, positions in sorted(spans):
        ends = levels[side]
        level = next((k for k, end in enumerate(ends) if end + 0.5 <= left), len(ends))
        if level == len(ends):
            ends.append(right)
        ends[level] = right
        y = level_y(length, side, level)
        far = y + (WIRE / 2 if side == "top" else -WIRE / 2)
        for position in positions:
            riser(sheet, x0, length, position, side, net, far)
            via_at(sheet, net, unit_centre(x0, position), y, "Metal1", "Metal2", HEAD, WIRE)
        track(sheet, net, y, left, right, "Metal2")
        heights[net] = y
    return heights


# sense resistors RS1 and RS2, nine units each, interleaved so that their centroids
# lie a ninth of a pitch apart; OUTP and OUTN below on the left, CMS on top at the right
SENSE_ORDER = "ABABABABABBABABABA"


def sense_array(sheet):
    x0, length = SENSE_X, SENSE_L
    rppd_array(sheet, x0, len(SENSE_ORDER) + 2, length)
    rs1 = [k + 1 for k, unit in enumerate(SENSE_ORDER) if unit == "A"]
    rs2 = [k + 1 for k, unit in enumerate(SENSE_ORDER) if unit == "B"]

    # link both strings, ends on the left down to the pins
    runs = chain_runs(rs1, ["OUTP"] + [f"rs1_{k}" for k in range(1, 9)] + ["CMS"], "top")
    runs += chain_runs(rs2, ["OUTN"] + [f"rs2_{k}" for k in range(1, 9)] + ["CMS"], "top")
    runs += [("OUTP", "bottom", [rs1[0]], 0.0), ("OUTN", "bottom", [rs2[0]], 0.0)]
    heights = link_runs(sheet, x0, length, runs)

    # join the CMS ends and raise them to the CMS track
    a, b = sorted((rs1[-1], rs2[-1]))
    head_box = head(sheet, x0, length, a, "top", "CMS")
    sheet.box("Metal1", head_box.right - 0.1, head_box.bottom, unit_centre(x0, b) - 0.38, head_box.top, "CMS")
    for position in (a, b):
        riser(sheet, x0, length, position, "top", "CMS", CMS_TRACK + WIRE / 2)
        via_at(sheet, "CMS", unit_centre(x0, position), CMS_TRACK, "Metal1", "Metal4", HEAD, WIRE)
    return heights


# divider RD: 20 units DTOP to VCMREF and 9 units VCMREF to VSS, the lower part spread
# through the upper part with both centroids on the array's centre
LOWER = [3, 6, 9, 12, 15, 18, 21, 24, 27]


def divider_array(sheet):
    x0, length = DIVIDER_X, DIVIDER_L
    rppd_array(sheet, x0, 31, length)
    upper = [p for p in range(1, 30) if p not in LOWER]
    lower = LOWER[::-1]

    # link the upper string with both ends on top, the lower one from VCMREF on top to VSS below
    runs = chain_runs(upper, ["DTOP"] + [f"rd{k}" for k in range(1, 20)] + ["VCMREF"], "bottom")
    runs += chain_runs(lower, ["VCMREF"] + [f"rd{k}" for k in range(21, 29)] + ["VSS"], "bottom")
    link_runs(sheet, x0, length, runs)

    # raise DTOP and both VCMREF ends to the band, drop the VSS end onto the lower strap
    riser(sheet, x0, length, upper[0], "top", "DTOP", CMS_TRACK + WIRE / 2)
    via_at(sheet, "DTOP", unit_centre(x0, upper[0]), CMS_TRACK, "Metal1", "Metal3", HEAD, WIRE)
    for position in (upper[-1], lower[0]):
        riser(sheet, x0, length, position, "top", "VCMREF", VCMREF_TRACK + WIRE / 2)
        via_at(sheet, "VCMREF", unit_centre(x0, position), VCMREF_TRACK, "Metal1", "Metal4", HEAD, WIRE)
    track(sheet, "VCMREF", VCMREF_TRACK, PAIR_LANES["VCMREF"] - WIRE / 2, unit_centre(x0, upper[-1]) + HEAD / 2)
    riser(sheet, x0, length, lower[-1], "bottom", "VSS", STRAP / 2)


def straps(sheet):
    # tie VSS along the lower edge and through the band, joined by the ptap columns
    for y in (0.0, BAND_Y):
        sheet.box("Metal1", 0, y, RIGHT, y + STRAP, "VSS")
        sheet.box("Metal2", 0, y, RIGHT, y + STRAP, "VSS")
    tap(sheet, "ptap1", "VSS", 0.1, 0.03, RIGHT - 0.2, STRAP - 0.06)
    sheet.cuts("Via1", 0.3, 0.1, RIGHT - 0.3, STRAP - 0.1, "VSS")
    sheet.cuts("Via1", 0.3, BAND_Y + 0.1, RIGHT - 0.3, BAND_Y + STRAP - 0.1, "VSS")
    for x in SIDE_TAPS:
        tap(sheet, "ptap1", "VSS", x, STRAP + 1.0, 1, BAND_Y - STRAP - 2.0)
        sheet.box("Metal1", x + 0.08, 0, x + 0.92, BAND_Y + STRAP, "VSS")
    tap(sheet, "ptap1", "VSS", 4.0, BAND_Y, 58.0, STRAP)
    tap(sheet, "ptap1", "VSS", NMOS_TIE[0], BAND_Y, NMOS_TIE[1] - NMOS_TIE[0], STRAP)
    sheet.label("VSS", "Metal2", 0.5, STRAP / 2)

    # VDD along the upper edge, over the well tie of the PMOS row and out to the oxide's edge
    top = TOP_Y + 2.6
    sheet.box("Metal1", 0, TOP_Y, RIGHT, top, "VDD")
    sheet.box("Metal2", 0, TOP_Y, RIGHT, top, "VDD")
    sheet.cuts("Via1", 0.3, TOP_Y + 0.1, RIGHT - 0.3, top - 0.1, "VDD")
    sheet.label("VDD", "Metal2", 0.5, (TOP_Y + top) / 2)


def top_plate(sheet, net, plate_left, y, height):
    """Bring a MIM top plate out to a Metal5 island at the left edge."""
    sheet.box("TopMetal1", 0, y, plate_left + 2.6, y + height, net)
    sheet.box("Metal5", 0, y, ISLAND, y + height, net)
    sheet.cuts("TopVia1", 0.42, y + 0.42, ISLAND - 0.42, y + height - 0.42, net)


# bypass capacitors, OUTP over CMS below and OUTN over CMS above, one CMS plate
SENSE_PLATE = 20.0
# The OUTN lane runs down the edge past the OUTP island, so each island drops to Metal3 on its own part.
SENSE_DROPS = {"OUTP": ((1.7, 2.9), 2.3), "OUTN": ((0.0, 1.2), 0.4)}


def sense_caps(sheet, heights):
    for y, net in zip(SENSE_CAP_Y, ("OUTP", "OUTN")):
        sheet.place("cmim", {"w": "20u", "l": "20u"}, CAP_X, y)

        # take the top plate to its island and down a lane to its track
        island_y = y + 7.5
        top_plate(sheet, net, CAP_X, island_y, 5.0)
        (left, right), x = SENSE_DROPS[net]
        sheet.stack(net, left, island_y, right, island_y + 5.0, "Metal3", "Metal5")
        lane(sheet, net, x, heights[net] - WIRE / 2, island_y + 5.0)
        via_at(sheet, net, x, heights[net], "Metal2", "Metal3")
        sheet.label(net, "Metal2", 0.3, heights[net])

    # join the lower plates and reach the CMS track above them
    left, right = CAP_X - 0.6, CAP_X + SENSE_PLATE + 0.6
    sheet.box("Metal5", left, SENSE_CAP_Y[0] + SENSE_PLATE, right, SENSE_CAP_Y[1], "CMS")
    sheet.box("Metal5", 12.0, SENSE_CAP_Y[1] + SENSE_PLATE, 18.0, CMS_TRACK + WIRE / 2, "CMS")
    via_at(sheet, "CMS", 15.0, CMS_TRACK, "Metal4", "Metal5", 6.0, WIRE)


# loop capacitor at MID, lower plate on the band
CM_PLATE = 60.0


def cm_capacitor(sheet):
    sheet.place("cmim", {"w": "60u", "l": "60u"}, CAP_X, CM_CAP_Y)
    island_y = CM_CAP_Y + CM_PLATE / 2 - 2.5
    top_plate(sheet, "MID", CAP_X, island_y, 5.0)
    sheet.stack("MID", 0, island_y, ISLAND, island_y + 5.0, "Metal4", "Metal5")
    sheet.label("MID", "Metal4", 0.5, island_y + 2.5)
    sheet.stack("VSS", CAP_X + 3.0, BAND_Y + 0.1, CAP_X + CM_PLATE - 3.0, CM_CAP_Y, "Metal2", "Metal5")


# PMOS row on VDD: the divider switch, the tail and the replica source, with the
# schematic's 20 um fingers because the replica must match the VBP sources of the other
# blocks; a second tie under the gate bars keeps every point of their Activ within 20 um of a tie
PMOS_Y = 100.0
SWITCH_X, TAIL_X, REPLICA_X = 75.5, 79.0, 85.56
ENB_TRACK = 96.5
VR_LANE = 103.4
TAIL_LANE = 81.53

# sense pair in its own well on TAIL, halves A B B A (A on CMS, B on VCMREF), drains of B inside
PAIR_Y = 82.0
PAIR_X = 80.0
PAIR_GAP = 1.5
PAIR_LANES = {"CMS": (80.8, 94.4), "VCMREF": 89.9}
PAIR_TIE_Y = PAIR_Y + 11.0
DM_TRACK = 78.0
DM_LANE = 84.0

# NMOS row on the band: the mirror load, the replica sink and RL
NMOS_Y = 61.0
MIRROR_X = (81.5, 87.68)
SINK_X = 98.0
LOAD_X = 127.3
LOAD_L = 9.0
VCMFB_TRACK = 70.0
VR_TRACK = 76.0
NMOS_TIE = (81.2, 124.9)


def pmos_row(sheet):
    switch = Mos(sheet, "pmosHV", 10, 0.5, 1, SWITCH_X, PMOS_Y)
    tail = Mos(sheet, "pmosHV", 40, 2, 2, TAIL_X, PMOS_Y)
    replica = Mos(sheet, "pmosHV", 120, 2, 6, REPLICA_X, PMOS_Y)

    # take the sources up to the tie under the VDD strap, and join the lower tie to it at the right
    switch.strips("DTOP", "VDD")
    switch.extend([1], TOP_Y + 0.5, "VDD")
    for device, drain in ((tail, "TAIL"), (replica, "VR")):
        device.strips("VDD", drain)
        device.extend(device.sources(), TOP_Y + 0.5, "VDD")
    right = replica.right + 1.4
    for y in (TOP_Y, PMOS_Y - 2.0):
        tap(sheet, "ntap1", "VDD", SWITCH_X, y, right - SWITCH_X, 1)
    sheet.box("Metal1", right - 0.8, PMOS_Y - 2.0, right - 0.08, TOP_Y + 1.0, "VDD")

    # join the gates below the row: ENB on the switch, one VBP bar over the tail and the replica
    pad = (switch.right - 0.1, switch.right + 1.3)
    bar = gate_bar(sheet, "ENB", *switch.gates(), PMOS_Y, "bottom", pad)
    middle, y = (pad[0] + pad[1]) / 2, (bar[1] + bar[3]) / 2
    via_at(sheet, "ENB", middle, y, "Metal2", "Metal3", WIRE, 0.36)
    lane(sheet, "ENB", middle, ENB_TRACK - WIRE / 2, bar[3])
    via_at(sheet, "ENB", middle, ENB_TRACK, "Metal3", "Metal4")
    track(sheet, "ENB", ENB_TRACK, middle - WIRE / 2, RIGHT)
    sheet.label("ENB", "Metal4", RIGHT - 0.4, ENB_TRACK)

    bar = gate_bar(sheet, "VBP", tail.gates()[0], replica.gates()[1], PMOS_Y, "bottom")
    x, y = replica.gates()[1] - 0.5, (bar[1] + bar[3]) / 2
    via_at(sheet, "VBP", x, y, "Metal2", "Metal4", WIRE, 0.36)
    track(sheet, "VBP", y, x - WIRE / 2, RIGHT, "Metal4", 0.36)
    sheet.label("VBP", "Metal4", RIGHT - 0.4, y)

    # take the drains down, DTOP to the divider, TAIL to the pair's tie and VR to the sink
    strap_y = (PMOS_Y + 9.0, PMOS_Y + 11.0)
    x_dtop = unit_centre(DIVIDER_X, 1)
    switch.strap("DTOP", [0], PMOS_Y + 4.0, PMOS_Y + 6.0, reach=x_dtop - WIRE / 2)
    via_at(sheet, "DTOP", x_dtop, PMOS_Y + 5.0, "Metal2", "Metal3", WIRE, 1.6)
    lane(sheet, "DTOP", x_dtop, CMS_TRACK, PMOS_Y + 6.0)
    tail.strap("TAIL", tail.drains(), *strap_y)
    via_at(sheet, "TAIL", TAIL_LANE, PMOS_Y + 10.0, "Metal2", "Metal3", WIRE, 1.6)
    lane(sheet, "TAIL", TAIL_LANE, PAIR_TIE_Y + 0.5, strap_y[1])
    via_at(sheet, "TAIL", TAIL_LANE, PAIR_TIE_Y + 0.5, "Metal1", "Metal3")
    replica.strap("VR", replica.drains(), *strap_y, reach=VR_LANE + WIRE / 2)
    via_at(sheet, "VR", VR_LANE, PMOS_Y + 10.0, "Metal2", "Metal3", WIRE, 1.6)

    sheet.box("NWell", SWITCH_X - 1.0, PMOS_Y - 3.0, right + 1.0, TOP_Y + 2.0)
    return right + 1.6


def pair_row(sheet):
    width = drawing.activ_width(2, 1)
    halves = []
    for k, side in enumerate("ABBA"):
        x = PAIR_X + k * (width + PAIR_GAP)
        half = Mos(sheet, "pmosHV", 10, 2, 1, x, PAIR_Y)
        drain = "DM" if side == "A" else "VCMFB"
        if k < 2:
            half.strips("TAIL", drain)
            half.extend([0], PAIR_TIE_Y + 0.5, "TAIL")
        else:
            half.strips(drain, "TAIL")
            half.extend([1], PAIR_TIE_Y + 0.5, "TAIL")
        halves.append(half)
    right = halves[-1].right
    tap(sheet, "ntap1", "TAIL", PAIR_X, PAIR_TIE_Y, right - PAIR_X, 1)
    sheet.box("NWell", PAIR_X - 1.0, PAIR_Y - 1.0, right + 1.0, PAIR_TIE_Y + 2.0)

    # join the gates below: the B halves on one bar, each A half on its own, all down to the band
    bar = gate_bar(sheet, "VCMREF", halves[1].gates()[0], halves[2].gates()[1], PAIR_Y, "bottom")
    y = (bar[1] + bar[3]) / 2
    x = PAIR_LANES["VCMREF"]
    via_at(sheet, "VCMREF", x, y, "Metal2", "Metal3", WIRE, 0.36)
    lane(sheet, "VCMREF", x, VCMREF_TRACK - WIRE / 2, bar[3])
    via_at(sheet, "VCMREF", x, VCMREF_TRACK, "Metal3", "Metal4")
    for half, x in zip((halves[0], halves[3]), PAIR_LANES["CMS"]):
        bar = gate_bar(sheet, "CMS", *half.gates(), PAIR_Y, "bottom")
        via_at(sheet, "CMS", x, y, "Metal2", "Metal3", WIRE, 0.36)
        lane(sheet, "CMS", x, CMS_TRACK - WIRE / 2, bar[3])
        via_at(sheet, "CMS", x, CMS_TRACK, "Metal3", "Metal4")
    track(sheet, "CMS", CMS_TRACK, 12.0, PAIR_LANES["CMS"][1] + WIRE / 2)

    # collect DM from the A halves on a track, VCMFB across the B halves
    strap_y = (PAIR_Y + 4.0, PAIR_Y + 6.0)
    drains = [half.centre(1 if k < 2 else 0) for k, half in enumerate(halves)]
    for k in (0, 3):
        halves[k].strap("DM", [1 if k < 2 else 0], *strap_y)
        via_at(sheet, "DM", drains[k], PAIR_Y + 5.0, "Metal2", "Metal3", WIRE, 1.6)
        lane(sheet, "DM", drains[k], DM_TRACK - WIRE / 2, strap_y[1])
        via_at(sheet, "DM", drains[k], DM_TRACK, "Metal3", "Metal4")
    track(sheet, "DM", DM_TRACK, drains[0] - WIRE / 2, drains[3] + WIRE / 2)
    halves[1].strap("VCMFB", [1], *strap_y, reach=drains[2] + STRIP / 2)
    sheet.cuts("Via1", drains[2] - 0.095, strap_y[0] + 0.05, drains[2] + 0.095, strap_y[1] - 0.05, "VCMFB")
    via_at(sheet, "VCMFB", drains[1], PAIR_Y + 5.0, "Metal2", "Metal3", WIRE, 1.6)
    return drains[1]


def nmos_row(sheet, vcmfb_lane):
    tie = BAND_Y + 0.5
    load1 = Mos(sheet, "nmosHV", 4, 4, 1, MIRROR_X[0], NMOS_Y)
    load2 = Mos(sheet, "nmosHV", 4, 4, 1, MIRROR_X[1], NMOS_Y)
    sink = Mos(sheet, "nmosHV", 72, 4, 6, SINK_X, NMOS_Y)

    # place the mirror load side by side, sources outside, one DM bar with the diode drain on it
    load1.strips("VSS", "DM")
    load1.extend([0], tie, "VSS")
    load2.strips("VCMFB", "VSS")
    load2.extend([1], tie, "VSS")
    bar = gate_bar(sheet, "DM", load1.gates()[0], load2.gates()[1], load1.top, "top")
    load1.extend([1], bar[3], "DM")
    via_at(sheet, "DM", DM_LANE, (bar[1] + bar[3]) / 2, "Metal2", "Metal3", WIRE, 0.36)
    lane(sheet, "DM", DM_LANE, bar[1], DM_TRACK + WIRE / 2)
    via_at(sheet, "DM", DM_LANE, DM_TRACK, "Metal3", "Metal4")

    # bring VCMFB from the B halves onto the load drain, and out to the right edge
    load2.strap("VCMFB", [0], NMOS_Y + 1.0, NMOS_Y + 3.0, reach=vcmfb_lane - WIRE / 2)
    via_at(sheet, "VCMFB", vcmfb_lane, NMOS_Y + 2.0, "Metal2", "Metal3", WIRE, 1.6)
    lane(sheet, "VCMFB", vcmfb_lane, NMOS_Y + 1.0, PAIR_Y + 6.0)
    via_at(sheet, "VCMFB", vcmfb_lane, VCMFB_TRACK, "Metal3", "Metal4")
    track(sheet, "VCMFB", VCMFB_TRACK, vcmfb_lane - WIRE / 2, RIGHT)
    sheet.label("VCMFB", "Metal4", RIGHT - 0.4, VCMFB_TRACK)

    # join the replica sink as a diode, with VR from the replica source onto its bar
    sink.strips("VSS", "VR")
    sink.extend(sink.sources(), tie, "VSS")
    bar = gate_bar(sheet, "VR", *sink.gates(), sink.top, "top")
    sink.extend(sink.drains(), bar[3], "VR")
    via_at(sheet, "VR", VR_LANE, (bar[1] + bar[3]) / 2, "Metal2", "Metal3", WIRE, 0.36)
    lane(sheet, "VR", VR_LANE, bar[1], PMOS_Y + 11.0)
    via_at(sheet, "VR", VR_LANE, VR_TRACK, "Metal3", "Metal4")

    # run RL from VCMFB below to VR above, beside the sink
    sheet.place("rppd", {"w": "1u", "l": f"{LOAD_L:g}u", "b": "0"}, LOAD_X, NMOS_Y)
    c = LOAD_X + UNIT / 2
    sheet.box("Metal1", LOAD_X + 0.02, NMOS_Y + LOAD_L + 0.13, LOAD_X + 0.98, VR_TRACK + WIRE / 2, "VR")
    via_at(sheet, "VR", c, VR_TRACK, "Metal1", "Metal4", HEAD, WIRE)
    track(sheet, "VR", VR_TRACK, VR_LANE - WIRE / 2, c + HEAD / 2)
    column = LOAD_X + 2.0
    sheet.box("Metal1", LOAD_X + 0.02, NMOS_Y - 0.43, column + HEAD, NMOS_Y - 0.13, "VCMFB")
    sheet.box("Metal1", column, NMOS_Y - 0.43, column + HEAD, VCMFB_TRACK + WIRE / 2, "VCMFB")
    via_at(sheet, "VCMFB", column + HEAD / 2, VCMFB_TRACK, "Metal1", "Metal4", HEAD, WIRE)

    sheet.box("ThickGateOx", NMOS_TIE[0] - 0.3, BAND_Y - 0.6, NMOS_TIE[1] + 0.3, sink.top + 1.5)


def transistors(sheet):
    right = pmos_row(sheet)
    vcmfb_lane = pair_row(sheet)
    nmos_row(sheet, vcmfb_lane)
    sheet.box("ThickGateOx", SWITCH_X - 1.6, PAIR_Y - 1.6, right, TOP_Y + 2.6)


def build():
    sheet = Sheet(CELL)
    print("  straps")
    straps(sheet)
    print("  sense array")
    heights = sense_array(sheet)
    print("  divider array")
    divider_array(sheet)
    print("  capacitors")
    sense_caps(sheet, heights)
    cm_capacitor(sheet)
    print("  transistors")
    transistors(sheet)
    return sheet


def main():
    print("drawing itadeg_cmfb")
    build().write(GDS)


if __name__ == "__main__":
    main()
