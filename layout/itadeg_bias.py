# itadeg bias layout

import os

import drawing
from drawing import Mos, Sheet, STRIP, WIRE, gate_bar, lane, rppd_head, tap, track, via_at

drawing.load_kit("itadeg_bias")

GDS = os.path.join(drawing.ROOT, "build", "layout", "itadeg_bias.gds")
CELL = "itadeg_bias"

# enable lines leave on the left edge, bias lines on the right edge
WIDTH = 56.0
TOP = 76.0
COLUMN = (0.6, 1.6)                  # x of the left ptap column, mirrored on the right
TGO_Y = 33.6                         # thick oxide from here up, the rppd array below

# tie rows (Activ bottom), bottom up
BOTTOM_TIE_Y = 0.0
MID_TIE_Y = 34.2
LOWER_TIE_Y = 43.4
UPPER_TIE_Y = 55.4
WELL_Y = 57.2
WELL_TIE_Y = 58.2
TOP_TIE_Y = 73.4

# device rows (Activ bottom)
ANALOG_Y = 36.2
SWITCH_Y = 45.4
STACK_Y = 48.6
PULLDOWN_Y = 50.6
FEEDBACK_Y = 53.0
START_Y = 60.2
MIRROR_Y = 62.4

# logic lanes, Metal3, drawn over every y that something lands on
LOGIC_LANES = {"SCH": 2.5, "EN": 4.5, "ENI": 7.0, "ENB": 9.0, "ST": 11.0}
SCH_LANE, EN_LANE, ENI_LANE, ENB_LANE, ST_LANE = LOGIC_LANES.values()
LANDINGS = {net: [] for net in LOGIC_LANES}

# bias line tracks, Metal4, run to the right edge
TRACKS = {"VBN": 48.4, "VBP": 49.8, "VBNF": 51.2, "VBN2": 52.6, "VBN3": 54.0}
BIAS_LANES = {net: [] for net in TRACKS}

# power-down switch MD4, left of the VBP mirror
MIRROR_X = 24.0
MD4_X, MD4_Y = MIRROR_X - 2.5, MIRROR_Y + 4.0

# enable line tracks, Metal4, run to the left edge; the ENI track runs on over MD4's gate pad
PORT_TRACKS = {"EN": 56.6, "ENB": 58.0, "ENI": MD4_Y + 2 + 0.43}


def on_lane(sheet, net, y, low="Metal2", height=0.36):
    via_at(sheet, net, LOGIC_LANES[net], y, low, "Metal3", WIRE, height)
    LANDINGS[net] += [y - height / 2, y + height / 2]


def bar_to_lane(sheet, net, bar):
    """Metal2 from a gate bar's pad out to the net's lane."""
    x = LOGIC_LANES[net]
    sheet.box("Metal2", min(x - WIRE / 2, bar[0]), bar[1], max(x + WIRE / 2, bar[2]), bar[3], net)
    on_lane(sheet, net, (bar[1] + bar[3]) / 2)


def drain_on_lane(sheet, net, y1, y2):
    """Via stack on a strip that lies under its lane."""
    x = LOGIC_LANES[net]
    sheet.stack(net, x - 0.13, y1, x + 0.13, y2, "Metal1", "Metal3", 0.035)
    LANDINGS[net] += [y1, y2]


def strips(sheet, device, nets):
    """Metal1 on every source and drain strip, each with its own net."""
    for k, net in enumerate(nets):
        c = device.centre(k)
        sheet.box("Metal1", c - STRIP / 2, device.y, c + STRIP / 2, device.top, net)


def ties(sheet):
    # strap VSS along the bottom edge
    tap(sheet, "ptap1", "VSS", 0, BOTTOM_TIE_Y, WIDTH, 1)
    sheet.box("Metal2", 0, BOTTOM_TIE_Y + 0.05, WIDTH, BOTTOM_TIE_Y + 0.95, "VSS")
    sheet.cuts("Via1", 0.3, BOTTOM_TIE_Y + 0.1, WIDTH - 0.3, BOTTOM_TIE_Y + 0.9, "VSS")
    sheet.label("VSS", "Metal2", WIDTH / 2, BOTTOM_TIE_Y + 0.5)

    # tie the side columns, broken where the thick oxide starts, and the rows between them
    inner = COLUMN[1]
    for left, right in (COLUMN, (WIDTH - COLUMN[1], WIDTH - COLUMN[0])):
        tap(sheet, "ptap1", "VSS", left, BOTTOM_TIE_Y + 1, 1, TGO_Y - 0.4 - 1)
        tap(sheet, "ptap1", "VSS", left, MID_TIE_Y, 1, UPPER_TIE_Y + 1 - MID_TIE_Y)
        sheet.box("Metal1", left + 0.16, BOTTOM_TIE_Y + 0.5, right - 0.16, UPPER_TIE_Y + 0.9, "VSS")
    for y in (MID_TIE_Y, LOWER_TIE_Y, UPPER_TIE_Y):
        tap(sheet, "ptap1", "VSS", inner, y, WIDTH - 2 * inner, 1)

    # tie the well at its bottom and top, and strap VDD along the top edge
    for y in (WELL_TIE_Y, TOP_TIE_Y):
        tap(sheet, "ntap1", "VDD", inner, y, WIDTH - 2 * inner, 1)
    sheet.box("Metal1", WIDTH - 2.6, WELL_TIE_Y + 0.5, WIDTH - 1.9, TOP_TIE_Y + 0.5, "VDD")
    sheet.box("Metal2", 0, TOP_TIE_Y + 0.05, WIDTH, TOP, "VDD")
    sheet.cuts("Via1", inner + 0.3, TOP_TIE_Y + 0.1, WIDTH - inner - 0.3, TOP_TIE_Y + 0.9, "VDD")
    sheet.label("VDD", "Metal2", WIDTH / 2, TOP - 0.4)
    sheet.box("NWell", COLUMN[0], WELL_Y, WIDTH - COLUMN[0], TOP - 0.6)
    sheet.box("ThickGateOx", 0, TGO_Y, WIDTH, TOP)


# rppd array with RB at the centre, RC2 and RC3 interleaved about it and a dummy at each end
RES_X = 4.0
RES_Y = 5.6
RES_PITCH = 2.0
HEAD = 0.96
LEVEL = 1.3
UNIT_LENGTH = {"rc2": 21.9, "rc3": 23.9, "rb": 24.0, "dummy": 24.0}
LEFT_HALF = ["rc3" if position % 2 else "rc2" for position in range(1, 11)]
STRINGS = ["dummy"] + LEFT_HALF + ["rb", "rb"] + LEFT_HALF[::-1] + ["dummy"]
# series order of each string, from its free end at the transistor to its VSS end
CHAINS = {"rc2": ([21, 19, 17, 15, 13, 10, 8, 6, 4, 2], "S2"),
          "rc3": ([22, 20, 18, 16, 14, 9, 7, 5, 3, 1], "S3"),
          "rb": ([12, 11], "SB")}
LINK_LEVEL = {"rc2": 0, "rc3": 1}
FREE_END_Y = 32.4                    # via stacks of S2, S3 and SB between the top tracks


def unit_centre(position):
    return RES_X + position * RES_PITCH + 0.5


def head(sheet, position, side, net):
    return rppd_head(sheet, net, RES_X + position * RES_PITCH, RES_Y, 1.0, UNIT_LENGTH[STRINGS[position]], side)


def riser(sheet, position, side, net, y):
    box = head(sheet, position, side, net)
    c = unit_centre(position)
    sheet.box("Metal1", c - HEAD / 2, box.top if side == "top" else box.bottom, c + HEAD / 2, y, net)


def level_y(side, level):
    if side == "top":
        return RES_Y + 24.0 + 1.83 + level * LEVEL
    return RES_Y - 1.83 - level * LEVEL


def resistor_array(sheet):
    for position, name in enumerate(STRINGS):
        params = {"w": "1u", "l": f"{UNIT_LENGTH[name]:g}u", "b": "0"}
        sheet.place("rppd", params, RES_X + position * RES_PITCH, RES_Y)

    # tie the dummies down to the bottom tie and up to the middle one
    for position in (0, len(STRINGS) - 1):
        riser(sheet, position, "bottom", "VSS", BOTTOM_TIE_Y + 0.5)
        riser(sheet, position, "top", "VSS", MID_TIE_Y + 0.5)

    # link each string, the first link at the bottom, so both free ends come out on top
    for name, (order, free) in CHAINS.items():
        for i in range(len(order) - 1):
            net = f"{name}_{i + 1}"
            side = "bottom" if i % 2 == 0 else "top"
            a, b = order[i], order[i + 1]
            if name == "rb":
                head(sheet, a, side, net)
                head(sheet, b, side, net)
                x1, x2 = sorted((RES_X + a * RES_PITCH, RES_X + b * RES_PITCH))
                low = RES_Y - 0.43
                sheet.box("Metal1", x1 + 0.5, low, x2 + 0.5, low + 0.3, net)
                continue
            y = level_y(side, LINK_LEVEL[name])
            end = y + (WIRE / 2 if side == "top" else -WIRE / 2)
            for position in (a, b):
                riser(sheet, position, side, net, end)
                via_at(sheet, net, unit_centre(position), y, "Metal1", "Metal2", HEAD, WIRE)
            x1, x2 = sorted((unit_centre(a), unit_centre(b)))
            track(sheet, net, y, x1 - WIRE / 2, x2 + WIRE / 2, "Metal2")

        # take the transistor end up to a via stack, the VSS end into the middle tie
        riser(sheet, order[0], "top", free, FREE_END_Y + 0.4)
        via_at(sheet, free, unit_centre(order[0]), FREE_END_Y, "Metal1", "Metal3")
        riser(sheet, order[-1], "top", "VSS", MID_TIE_Y + 0.5)


# constant-gm row, B B A B B with a dummy at each end, then the replica and VBNF diodes
ROW_GAP = 1.0
ANALOG_ROW = [  # name, w, l, ng, strip nets from the left
    ("xms1", 6, 2, 1, ("ST", "VSS")),
    ("dummy", 6, 2, 1, ("VSS", "VSS")),
    ("b1", 6, 2, 1, ("SB", "VBP")),
    ("b2", 6, 2, 1, ("SB", "VBP")),
    ("a", 6, 2, 1, ("VSS", "VBN")),
    ("b3", 6, 2, 1, ("VBP", "SB")),
    ("b4", 6, 2, 1, ("VBP", "SB")),
    ("dummy", 6, 2, 1, ("VSS", "VSS")),
    ("xmn5", 12, 2, 2, ("VSS", "VBNF", "VSS")),
    ("xmn3", 5, 1, 1, ("VBN2", "S2")),
    ("xmn4", 10, 1, 2, ("S3", "VBN3", "S3")),
]
ANALOG_X = 9.8
SOURCE_STRAP = (36.7, 37.5)
DRAIN_STRAP = (40.6, 41.4)
# lanes from the row up to the bias tracks
VBN_LANE, VBP_LANE, VBNF_LANE, VBN2_LANE, VBN3_LANE = 24.0, 29.5, 42.5, 47.2, 48.9


def analog_row(sheet):
    pieces, x = {}, ANALOG_X
    for name, w, l, ng, nets in ANALOG_ROW:
        device = Mos(sheet, "nmosHV", w, l, ng, x, ANALOG_Y)
        strips(sheet, device, nets)
        device.extend([k for k, net in enumerate(nets) if net == "VSS"], MID_TIE_Y + 0.5, "VSS")
        pieces.setdefault(name, []).append((device, nets))
        x = device.right + ROW_GAP

    # tie the dummy gates down to the middle tie
    for device, _ in pieces["dummy"]:
        gate_bar(sheet, "VSS", *device.gates(), ANALOG_Y, "bottom", (device.x, device.right))

    # strap the B sources low and the B drains high, across the A unit
    units = [pieces[name][0][0] for name in ("b1", "b2", "b3", "b4")]
    nets = [pieces[name][0][1] for name in ("b1", "b2", "b3", "b4")]
    sources = [d.centre(n.index("SB")) for d, n in zip(units, nets)]
    drains = [d.centre(n.index("VBP")) for d, n in zip(units, nets)]
    sheet.box("Metal2", sources[0] - STRIP / 2, SOURCE_STRAP[0], sources[-1] + STRIP / 2, SOURCE_STRAP[1], "SB")
    sheet.box("Metal2", drains[0] - STRIP / 2, DRAIN_STRAP[0], drains[-1] + STRIP / 2, DRAIN_STRAP[1], "VBP")
    for c in sources:
        sheet.cuts("Via1", c - 0.095, SOURCE_STRAP[0] + 0.05, c + 0.095, SOURCE_STRAP[1] - 0.05, "SB")
    for c in drains:
        sheet.cuts("Via1", c - 0.095, DRAIN_STRAP[0] + 0.05, c + 0.095, DRAIN_STRAP[1] - 0.05, "VBP")

    # join the gates of the pair on one VBN bar, the A drain up into it
    bar = gate_bar(sheet, "VBN", units[0].gates()[0], units[-1].gates()[1], units[0].top, "top")
    unit = pieces["a"][0][0]
    unit.extend([1], bar[3], "VBN")
    sensor = pieces["xms1"][0][0]
    sensor_bar = gate_bar(sheet, "VBN", *sensor.gates(), sensor.top, "top")
    sheet.box("Metal2", sensor_bar[2] - 0.1, bar[1], bar[0] + 0.1, bar[3], "VBN")

    # diode-connect the replicas and the VBNF unit
    bar_y = {"VBN": (bar[1] + bar[3]) / 2}
    for name, net in (("xmn5", "VBNF"), ("xmn3", "VBN2"), ("xmn4", "VBN3")):
        device, nets = pieces[name][0]
        x1, x2 = device.gates()
        drain = device.centre(nets.index(net))
        pad = (min(x1, drain - 0.2), max(x2, drain + 0.2))
        bar = gate_bar(sheet, net, x1, x2, device.top, "top", pad)
        device.extend([nets.index(net)], bar[3], net)
        bar_y[net] = (bar[1] + bar[3]) / 2
        # run the VBN2 bar on to its lane, clear of the mirror's VBN3 lane
        if name == "xmn3":
            sheet.box("Metal2", bar[2] - 0.1, bar[1], VBN2_LANE + WIRE / 2, bar[3], net)

    # bring S2, S3 and SB up from the array onto their source straps
    for name, net in (("xmn3", "S2"), ("xmn4", "S3")):
        device, nets = pieces[name][0]
        ks = [k for k, n in enumerate(nets) if n == net]
        x_lane = unit_centre(CHAINS["rc2" if net == "S2" else "rc3"][0][0])
        device.strap(net, ks, *SOURCE_STRAP, reach=x_lane + (WIRE / 2 if net == "S2" else -WIRE / 2))
    for net in ("S2", "S3", "SB"):
        x_lane = unit_centre(CHAINS[{"S2": "rc2", "S3": "rc3", "SB": "rb"}[net]][0][0])
        lane(sheet, net, x_lane, FREE_END_Y, SOURCE_STRAP[1])
        height = SOURCE_STRAP[1] - SOURCE_STRAP[0]
        via_at(sheet, net, x_lane, sum(SOURCE_STRAP) / 2, "Metal2", "Metal3", WIRE, height)

    # take the start-up sensor's drain over to the ST lane
    c = sensor.centre(0)
    sheet.box("Metal2", c - STRIP / 2, 38.5, ST_LANE + WIRE / 2, 39.3, "ST")
    sheet.cuts("Via1", c - 0.095, 38.55, c + 0.095, 39.25, "ST")
    on_lane(sheet, "ST", 38.9, height=WIRE)

    # raise each bias node to its track
    bar_y["VBP"] = sum(DRAIN_STRAP) / 2
    for net, x_lane in (("VBN", VBN_LANE), ("VBNF", VBNF_LANE), ("VBN2", VBN2_LANE), ("VBN3", VBN3_LANE),
                        ("VBP", VBP_LANE)):
        y = bar_y[net]
        height = 0.36 if net != "VBP" else DRAIN_STRAP[1] - DRAIN_STRAP[0]
        via_at(sheet, net, x_lane, y, "Metal2", "Metal3", WIRE, height)
        lane(sheet, net, x_lane, y - height / 2, TRACKS[net] + WIRE / 2)
        via_at(sheet, net, x_lane, TRACKS[net], "Metal3", "Metal4")
        BIAS_LANES[net].append(x_lane)


# switch row with the power-down switches and the start-up devices on the right,
# the enable buffer's NMOS on the left
SWITCHES = [  # name, x, l, strip nets, gate net, gate side, pad
    ("xmb2", 5.97, 0.5, ("VSS", "ENI"), "SCH", "top", "left"),
    ("xmi2", 8.85, 0.5, ("ENB", "VSS"), "ENI", "bottom", "left"),
    ("xms3", 10.85, 0.5, ("ST", "VSS"), "ENB", "top", None),
    ("xmd1", 22.97, 0.5, ("VSS", "VBN"), "ENB", "top", None),
    ("xms4", 29.35, 1.0, ("VBP", "VSS"), "ST", "bottom", "left"),
    ("xmd5", 41.47, 0.5, ("VSS", "VBNF"), "ENB", "top", None),
    ("xmd2", 46.17, 0.5, ("VSS", "VBN2"), "ENB", "top", None),
    ("xmd3", 48.75, 0.5, ("VBN3", "VSS"), "ENB", "top", None),
]


def switch_row(sheet):
    ends = {}
    for name, x, l, nets, gate, side, pad in SWITCHES:
        device = Mos(sheet, "nmosHV", 1, l, 1, x, SWITCH_Y)
        device.strips(*nets)
        source = nets.index("VSS")
        device.extend([source], LOWER_TIE_Y + 0.5, "VSS")

        # stack the drain up to its lane
        drain = 1 - source
        if nets[drain] in LOGIC_LANES:
            drain_on_lane(sheet, nets[drain], SWITCH_Y, device.top)
        else:
            c = device.centre(drain)
            sheet.stack(nets[drain], c - 0.13, SWITCH_Y, c + 0.13, device.top, "Metal1", "Metal3", 0.035)

        edge = device.top if side == "top" else SWITCH_Y
        if pad == "left":
            pad = (x - 1.3, x + 0.1)
        bar = gate_bar(sheet, gate, *device.gates(), edge, side, pad)
        ends.setdefault((gate, side), []).append(bar)

    # SCH and ENI gates out to their lanes, one ENB line over the row, one ST line under it
    bar_to_lane(sheet, "SCH", ends[("SCH", "top")][0])
    bar_to_lane(sheet, "ENI", ends[("ENI", "bottom")][0])
    bars = ends[("ENB", "top")]
    bar_to_lane(sheet, "ENB", (bars[0][0], bars[0][1], max(b[2] for b in bars), bars[0][3]))
    bar_to_lane(sheet, "ST", ends[("ST", "bottom")][0])


# the long devices of the Schmitt trigger and the pull-down, one row each
LONG_X = 2.35
SN_TRACK = (52.1, 52.5)


def long_rows(sheet):
    # place MN1 and MN2 as one two-finger piece, SCH on the left and SN in the middle
    stack = Mos(sheet, "nmosHV", 2, 20, 2, LONG_X, STACK_Y)
    strips(sheet, stack, ("SCH", "SN", "VSS"))
    stack.extend([2], LOWER_TIE_Y + 0.5, "VSS")
    pad = (EN_LANE - 0.5, EN_LANE + 0.5)
    bar_to_lane(sheet, "EN", gate_bar(sheet, "EN", *stack.gates(), STACK_Y, "bottom", pad))
    drain_on_lane(sheet, "SCH", STACK_Y, stack.top)

    # place the pull-down on EN, gate on VDD
    pulldown = Mos(sheet, "nmosHV", 0.5, 40, 1, EN_LANE - 0.15, PULLDOWN_Y)
    pulldown.strips("EN", "VSS")
    pulldown.extend([1], LOWER_TIE_Y + 0.5, "VSS")
    # stack EN onto its lane, with the Metal2 widened to its minimum area over the short strip
    drain_on_lane(sheet, "EN", PULLDOWN_Y, pulldown.top)
    sheet.box("Metal2", EN_LANE - 0.3, PULLDOWN_Y, EN_LANE + 0.3, pulldown.top, "EN")

    # place MN3 from SN to VDD, gate on SCH
    feedback = Mos(sheet, "nmosHV", 1, 40, 1, LONG_X, FEEDBACK_Y)
    feedback.strips("SN", "VDD")
    bar_to_lane(sheet, "SCH", gate_bar(sheet, "SCH", *feedback.gates(), feedback.top, "top",
                                       (SCH_LANE - 0.4, SCH_LANE + 0.6)))

    # take VDD onto the pull-down gate and up to the well tie
    c = feedback.centre(1)
    bar = gate_bar(sheet, "VDD", *pulldown.gates(), pulldown.top, "top", (c - 0.5, c + 0.5))
    feedback.extend([1], bar[1], "VDD")
    sheet.box("Metal2", c - 0.28, FEEDBACK_Y + 0.05, c + 0.28, WELL_TIE_Y + 0.95, "VDD")
    sheet.cuts("Via1", c - 0.095, FEEDBACK_Y + 0.1, c + 0.095, FEEDBACK_Y + 0.9, "VDD")
    sheet.cuts("Via1", c - 0.23, WELL_TIE_Y + 0.1, c + 0.23, WELL_TIE_Y + 0.9, "VDD")

    # join SN from the middle of the stack to MN3
    middle = stack.centre(1)
    sheet.box("Metal2", middle - 0.28, STACK_Y + 0.05, middle + 0.28, SN_TRACK[1], "SN")
    sheet.cuts("Via1", middle - 0.095, STACK_Y + 0.1, middle + 0.095, STACK_Y + 0.9, "SN")
    left = feedback.centre(0)
    feedback.extend([0], SN_TRACK[0], "SN")
    sheet.box("Metal2", left - 0.13, SN_TRACK[0], middle + 0.28, SN_TRACK[1], "SN")
    sheet.cuts("Via1", left - 0.095, SN_TRACK[0] + 0.05, left + 0.095, SN_TRACK[1] - 0.05, "SN")


# the well with the start-up load, the PMOS of the Schmitt trigger and the buffers, and the VBP mirror
MIRROR_DRAINS = ["VBNF", "VBN2", "VBN", "VBP", "VBN3", "VBNF"]   # MP5, MP3, MP1, MP2, MP4, MP5


def well(sheet):
    # place the start-up load from ST to VDD, gate on ENB
    load = Mos(sheet, "pmosHV", 0.5, 40, 1, ST_LANE - 0.15, START_Y)
    load.strips("ST", "VDD")
    load.extend([1], WELL_TIE_Y + 0.5, "VDD")
    drain_on_lane(sheet, "ST", START_Y, load.top)
    sheet.box("Metal2", ST_LANE - 0.3, START_Y, ST_LANE + 0.3, load.top, "ST")
    pad = (ST_LANE + 0.3, ST_LANE + 1.3)
    bar_to_lane(sheet, "ENB", gate_bar(sheet, "ENB", *load.gates(), load.top, "top", pad))

    # place MP1 and MP2 as one two-finger piece, VDD on the left, SP in the middle and SCH on the right
    stack = Mos(sheet, "pmosHV", 2, 8, 2, LONG_X, MIRROR_Y)
    strips(sheet, stack, ("VDD", "SP", "SCH"))
    c = stack.centre(2)
    stack.extend([0], WELL_TIE_Y + 0.5, "VDD")
    pad = (EN_LANE - 0.5, EN_LANE + 0.5)
    bar_to_lane(sheet, "EN", gate_bar(sheet, "EN", *stack.gates(), MIRROR_Y, "bottom", pad))
    bar_to_lane(sheet, "SCH", (c - 0.13, MIRROR_Y + 0.3, c + 0.13, MIRROR_Y + 0.7))
    sheet.cuts("Via1", c - 0.095, MIRROR_Y + 0.3, c + 0.095, MIRROR_Y + 0.7, "SCH")

    # place MP3 from SP to VSS above the middle of the stack, gate on SCH, VSS up from the upper tie
    row = MIRROR_Y + 2.3
    feedback = Mos(sheet, "pmosHV", 1, 8, 1, stack.centre(1) - 0.15, row)
    feedback.strips("SP", "VSS")
    feedback.extend([0], stack.top, "SP")
    c = feedback.centre(1)
    sheet.stack("VSS", c - 0.13, row, c + 0.13, feedback.top, "Metal1", "Metal3", 0.035)
    lane(sheet, "VSS", c, UPPER_TIE_Y + 0.1, feedback.top)
    via_at(sheet, "VSS", c, UPPER_TIE_Y + 0.5, "Metal1", "Metal3", WIRE, 0.8)
    bar_to_lane(sheet, "SCH", gate_bar(sheet, "SCH", *feedback.gates(), feedback.top, "top",
                                       (feedback.x + 0.34, feedback.x + 1.34)))

    # place the buffer PMOS, MB1 driving ENI and MI1 driving ENB
    buffer = Mos(sheet, "pmosHV", 2, 0.5, 1, ENI_LANE - 0.15, row)
    buffer.strips("ENI", "VDD")
    buffer.extend([1], TOP_TIE_Y + 0.5, "VDD")
    # keep the drain stacks low, clear of MP3's SCH line
    drain_on_lane(sheet, "ENI", row + 0.05, row + 0.75)
    pad = (buffer.x - 1.3, buffer.x + 0.1)
    bar_to_lane(sheet, "SCH", gate_bar(sheet, "SCH", *buffer.gates(), buffer.top, "top", pad))

    inverter = Mos(sheet, "pmosHV", 2, 0.5, 1, ENB_LANE - 0.15, row)
    inverter.strips("ENB", "VDD")
    inverter.extend([1], TOP_TIE_Y + 0.5, "VDD")
    drain_on_lane(sheet, "ENB", row + 0.05, row + 0.75)
    bar_to_lane(sheet, "ENI", gate_bar(sheet, "ENI", *inverter.gates(), row, "bottom"))

    # place the VBP mirror, twelve fingers with each drain between two sources
    mirror = Mos(sheet, "pmosHV", 120, 2, 12, MIRROR_X, MIRROR_Y)
    strips(sheet, mirror, [MIRROR_DRAINS[k // 2] if k % 2 else "VDD" for k in range(13)])
    mirror.extend(mirror.sources(), TOP_TIE_Y + 0.5, "VDD")

    # place MD4 beside it, drain onto the mirror's gate bar
    switch = Mos(sheet, "pmosHV", 2, 0.5, 1, MD4_X, MD4_Y)
    switch.strips("VBP", "VDD")
    switch.extend([1], TOP_TIE_Y + 0.5, "VDD")
    bar = gate_bar(sheet, "VBP", switch.x, mirror.gates()[1], MIRROR_Y, "bottom", (switch.x, mirror.gates()[1]))
    switch.extend([0], bar[1] + 0.1, "VBP")
    pad = gate_bar(sheet, "ENI", *switch.gates(), switch.top, "top", (switch.x - 1.3, switch.x + 0.1))
    via_at(sheet, "ENI", (pad[0] + pad[2]) / 2, PORT_TRACKS["ENI"], "Metal2", "Metal4", 1.0, 0.36)

    # bring each drain down to its track, VBP through the gate bar
    for j, net in enumerate(MIRROR_DRAINS):
        c = mirror.centre(2 * j + 1)
        sheet.stack(net, c - 0.13, MIRROR_Y + 1.0, c + 0.13, MIRROR_Y + 3.0, "Metal1", "Metal3", 0.035)
        lane(sheet, net, c, TRACKS[net] - WIRE / 2, MIRROR_Y + 3.0)
        via_at(sheet, net, c, TRACKS[net], "Metal3", "Metal4")
        BIAS_LANES[net].append(c)
        if net == "VBP":
            via_at(sheet, net, c, (bar[1] + bar[3]) / 2, "Metal2", "Metal3", WIRE, 0.36)


def lanes_and_ports(sheet):
    # enable lines out to the left edge
    for net, y in PORT_TRACKS.items():
        end = LOGIC_LANES[net] + WIRE / 2 if net != "ENI" else MD4_X + 0.1
        track(sheet, net, y, 0, end)
        via_at(sheet, net, LOGIC_LANES[net], y, "Metal3", "Metal4")
        LANDINGS[net] += [y - WIRE / 2, y + WIRE / 2]
        sheet.label(net, "Metal4", 0.4, y)

    # logic lanes over all their landings
    for net, x in LOGIC_LANES.items():
        lane(sheet, net, x, min(LANDINGS[net]), max(LANDINGS[net]))

    # bias lines out to the right edge
    for net, y in TRACKS.items():
        track(sheet, net, y, min(BIAS_LANES[net]) - WIRE / 2, WIDTH)
        sheet.label(net, "Metal4", WIDTH - 0.4, y)


def build():
    sheet = Sheet(CELL)
    for step, draw in (("ties", ties), ("rppd array", resistor_array), ("constant-gm row", analog_row),
                       ("switch row", switch_row), ("long rows", long_rows), ("well", well),
                       ("lanes and pins", lanes_and_ports)):
        print(f"  {step}")
        draw(sheet)
    return sheet


def main():
    print("drawing itadeg_bias")
    build().write(GDS)


if __name__ == "__main__":
    main()
