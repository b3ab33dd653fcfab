"""Block hand calculations"""

import math
import re
import sys
from pathlib import Path

RUN = "`signoff sim signoff/itadeg.toml blocks --corner typical --schematic`, schematic"

# A row whose hand value is off by more than this factor either way gets its reason printed.
AGREEMENT = 1.25

VDD = 3.3
VCM = 1.3

# Process, typical corner, 27 C

# SG13G2 Process Specification, 2.4 HV-NMOS and 2.5 HV-PMOS, long-channel threshold (10 x 10 um2)
VTN = 0.69
VTP = 0.70

# SG13G2 Process Specification, 2.8 Rppd: sheet resistance and metal-to-body resistance
RPPD_SHEET = 260.0
RPPD_CONTACT = 35e-6

# The kit's documents give no k', lambda or body factor, so these come from a one-device
# characterisation of the kit's PSP cards at tt, 27 C, W = 10 um (tests/cases/handcalc_device.sp).
# k' is the sqrt(ID) slope 0.2 to 0.35 V above threshold at L = 2 um, VDS = 1.5 V.
KN = 89e-6
KP = 25.2e-6
# lambda = gds/ID at VGS 0.9 V (NMOS), VSG 0.95 V (PMOS), by channel length in um
LAMBDA_N = {1: 0.070, 2: 0.036, 4: 0.0185}
LAMBDA_P = {1: 0.0113, 2: 0.0058, 3: 0.00446}
# A sink 0.3 V above its saturation voltage has about 1.7 times the gds it has at 1 V, so the F and
# G sinks take lambda at VDS = 0.6 V.
LAMBDA_N_SINK = 0.031
# gmb/gm of the NMOS at VSB = 0, L = 1 to 2 um
ETA_N = 0.30

# Bias unit, itadeg_bias xmn1 (6u/2u) and xmp1 (20u/2u)
UNIT = 10e-6
REF_WL = 6 / 2
PMOS_UNIT_WL = 20 / 2

# itadeg_bias
MN2_WL = 24 / 2
RB_SQUARES, RB_WIDTH = 48, 1e-6
FOLD_LINE_WL = 12 / 2
FOLD_LINE_CURRENT = 2 * UNIT

# itadeg_core, per side
MIP_WL = 2 * 200 / 1
M2_WL = 240 / 3
M3_WL = 10 / 1
M4_WL = 120 / 4
M5_UNITS = 2
R1_UNITS, R_UNIT_SQUARES, R_UNIT_WIDTH = 3, 4.9 / 2, 2e-6

# itadeg_transfer, per side
M6_WL = 120 / 4
M6C_WL = 72 / 4
M7_WL = 80 / 1
M8_UNITS = 8

# itadeg_output, per side
MF_WL = 150 / 1
MF_UNITS = 20

# itadeg_cmfb
TAIL_UNITS = 2
MC_WL = 20 / 2
MIRROR_WL = 4 / 4
MR_WL = 72 / 4
MR_UNITS = 6
RL_SQUARES, RS_SQUARES, CMFB_R_WIDTH = 9, 387, 1e-6

# ADC load across the pair
LOAD_R = 20e3

# Planned node voltages at typical, from the operating point of the itadeg architecture
NODE_F = 0.55
NODE_Y = 2.45
NODE_G = 0.60
NODE_O = 1.89

FIGURES = [
    "idd_op", "v_vcmfb", "v_vr",
    "mip_id", "mip_gm", "mip_vsg",
    "m2_gm", "m2c_id", "copy_ratio", "m4_id", "m4_gds", "m3_id", "m3_gm",
    "m6_gds", "m6c_gds", "m6c_gm", "m7_id", "m7_gm", "gds_sink_gm7",
    "mf_id", "mf_gm", "mf_gmb", "mf_gds", "mf3_gds", "aout",
    "mc_id", "mc_gm", "cm_err_mv",
    "ref_id", "ref_gm", "rb_ohm", "ref_gm_rb",
    "zx_ohm", "fvf_gx", "fvf_gy", "fvf_a", "fvf_loop_gain", "fraction_o",
    "cm_gcmfb", "cm_loop_gain",
]

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


class HandcalcError(ValueError):
    pass


# Square law and small signal

def gm_square_law(k, w_over_l, current):
    return math.sqrt(2 * k * w_over_l * current)


def overdrive(k, w_over_l, current):
    return math.sqrt(2 * current / (k * w_over_l))


def rppd(squares, width):
    return RPPD_SHEET * squares + 2 * RPPD_CONTACT / width


def lambda_shift(lambda_, vds, vds_reference):
    return 1 + lambda_ * (vds - vds_reference)


def copy_ratio(lambda_, vsd_copy, vsd_shunt):
    return (1 + lambda_ * vsd_copy) / (1 + lambda_ * vsd_shunt)


def follower_gain(gm, gds, g_load):
    return gm / (gm + gds + g_load)


def follower_gain_textbook(gm, gmb, gds, g_load):
    return gm / (gm + gmb + gds + g_load)


def loop_gain(a, gm2, g_x, g_y):
    return a * gm2 / (g_x * g_y)


def closed_loop_impedance(g_open, gain):
    return 1 / (g_open * (1 + gain))


def current_fraction(g_source, g_loss):
    return g_source / (g_source + g_loss)


def constant_gm_current(k, w_over_l, rb, ratio, eta):
    return 2 * (1 - 1 / math.sqrt(ratio)) ** 2 / (k * w_over_l * rb**2 * (1 + eta) ** 2)


def constant_gm_transconductance(rb, ratio, eta):
    return 2 * (1 - 1 / math.sqrt(ratio)) / (rb * (1 + eta))


def pair_offset(lambda_mirror, lambda_pair, v_out, v_diode, current, gm):
    """Input offset of a mirror-loaded pair whose output sits at v_out against the diode at v_diode."""
    return (lambda_mirror + lambda_pair) * (v_out - v_diode) * current / gm


def ratio(hand, simulated):
    return hand / simulated


# Hand values

def hand_values():
    hand = {}

    # bias lines
    vsg_unit = VTP + overdrive(KP, PMOS_UNIT_WL, UNIT)
    vgs_fold_line = VTN + overdrive(KN, FOLD_LINE_WL, FOLD_LINE_CURRENT)
    rb = rppd(RB_SQUARES, RB_WIDTH)
    hand["rb_ohm"] = rb
    hand["ref_id"] = constant_gm_current(KN, REF_WL, rb, MN2_WL / REF_WL, ETA_N)
    hand["ref_gm"] = constant_gm_transconductance(rb, MN2_WL / REF_WL, ETA_N)
    hand["ref_gm_rb"] = hand["ref_gm"] * rb

    # design currents
    i5 = M5_UNITS * UNIT
    i4 = M4_WL / FOLD_LINE_WL * FOLD_LINE_CURRENT
    i1 = i4 - i5
    i6 = M6_WL / FOLD_LINE_WL * FOLD_LINE_CURRENT
    i8 = M8_UNITS * UNIT
    i6c = MR_UNITS * UNIT
    i_f = MF_UNITS * UNIT
    i_c = TAIL_UNITS * UNIT / 2
    hand.update(mip_id=i1, m4_id=i4, m3_id=i5, m7_id=i8, mf_id=i_f, mc_id=i_c)

    # input follower
    r1 = R1_UNITS * rppd(R_UNIT_SQUARES, R_UNIT_WIDTH)
    gm1 = gm_square_law(KP, MIP_WL, i1)
    gm2 = gm_square_law(KP, M2_WL, i1)
    gm3 = gm_square_law(KN, M3_WL, i5)
    gds1 = LAMBDA_P[1] * i1
    gds2 = LAMBDA_P[3] * i1
    gds3 = LAMBDA_N[1] * i5
    gds4 = LAMBDA_N_SINK * i4
    gds5 = LAMBDA_P[2] * i5
    fold = current_fraction(gm3 * (1 + ETA_N), gds4 + gds1)
    g_x = gm1 + gds2 + 1 / r1
    g_y = gds5 + gds3 * gds4 / (gm3 * (1 + ETA_N))
    hand.update(mip_gm=gm1, m2_gm=gm2, m3_gm=gm3, m4_gds=gds4, fold=fold, fvf_gx=g_x, fvf_gy=g_y)
    hand["mip_vsg"] = VTP + overdrive(KP, MIP_WL, i1)
    hand["fvf_loop_gain"] = loop_gain(gm1 * fold, gm2, g_x, g_y)
    hand["zx_ohm"] = closed_loop_impedance(g_x, hand["fvf_loop_gain"])
    hand["r1"] = r1

    # copy
    node_x = VCM + hand["mip_vsg"]
    vsd2 = VDD - node_x
    vsd2c = VDD - NODE_G
    hand["copy_ratio"] = copy_ratio(LAMBDA_P[3], vsd2c, vsd2)
    hand["copy_error"] = hand["copy_ratio"] - 1
    hand["m2c_id"] = i1 * hand["copy_ratio"]

    # folded cascode
    gm7 = gm_square_law(KN, M7_WL, i8)
    gds6 = LAMBDA_N_SINK * i6
    gds6c = LAMBDA_N_SINK * i6c
    gds2c = LAMBDA_P[3] * i1
    gds7 = LAMBDA_N[1] * i8
    hand.update(m7_gm=gm7, sink_gds=gds6 + gds6c)
    hand["gds_sink_gm7"] = (gds6 + gds6c) / gm7
    hand["fraction_o"] = current_fraction(gm7 * (1 + ETA_N), gds6 + gds6c + gds2c)

    # output follower
    gm_f = gm_square_law(KN, MF_WL, i_f)
    gds_out = (LAMBDA_N[1] + LAMBDA_N[2]) * i_f
    rs = rppd(RS_SQUARES, CMFB_R_WIDTH)
    g_load = 2 / LOAD_R + 1 / rs
    hand.update(mf_gm=gm_f, out_gds=gds_out, g_load=g_load)
    hand["aout"] = follower_gain(gm_f, gds_out, g_load)
    hand["aout_textbook"] = follower_gain_textbook(gm_f, ETA_N * gm_f, gds_out, g_load)
    hand["gmb_db"] = 20 * math.log10(hand["aout_textbook"] / hand["aout"])

    # common-mode loop
    gm_c = gm_square_law(KP, MC_WL, i_c)
    gm6c = gm_square_law(KN, M6C_WL, i6c)
    rl = rppd(RL_SQUARES, CMFB_R_WIDTH)
    z_cmfb = rl + 1 / gm6c
    a_cm = follower_gain(gm_f, gds_out, 1 / rs)
    g_o = LAMBDA_P[2] * i8 + gds7 * (gds6 + gds6c + gds2c) / (gm7 * (1 + ETA_N))
    hand.update(mc_gm=gm_c, m6c_gm=gm6c, z_cmfb=z_cmfb)
    hand["cm_loop_gain"] = gm_c * z_cmfb * gm6c * hand["fraction_o"] * a_cm / g_o

    # imbalance at G left to the loop, from the drain voltages of each current against its reference
    v_r = VTN + overdrive(KN, MR_WL, i6c)
    v_dm = VTN + overdrive(KN, MIRROR_WL, i_c)
    i5_real = i5 * lambda_shift(LAMBDA_P[2], VDD - NODE_Y, vsg_unit)
    i8_real = i8 * lambda_shift(LAMBDA_P[2], VDD - NODE_O, vsg_unit)
    i_mrp = i6c * lambda_shift(LAMBDA_P[2], VDD - v_r, vsg_unit)
    i4_real = i4 * lambda_shift(LAMBDA_N_SINK, NODE_F, vgs_fold_line)
    i6_real = i6 * lambda_shift(LAMBDA_N_SINK, NODE_G, vgs_fold_line)
    i2c_real = (i4_real - i5_real) * hand["copy_ratio"]
    needed = i2c_real + i8_real - i6_real
    offered = i_mrp * lambda_shift(LAMBDA_N_SINK, NODE_G, v_r)
    hand["vcmfb_vr"] = (needed - offered) / gm6c
    offset = pair_offset(LAMBDA_N[4], LAMBDA_P[2], v_r, v_dm, i_c, gm_c)
    hand["cm_err"] = offset + hand["vcmfb_vr"] / (rl * gm_c)
    return hand


# Run log

def read_figures(path, names=FIGURES):
    path = Path(path)
    if not path.is_file():
        raise HandcalcError(f"{path}: no run log; run {RUN.split(',')[0]} first")

    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(line)
        if not match or match[1] not in names:
            continue
        name, text = match[1], match[2].strip()
        try:
            value = float(text)
        except ValueError:
            raise HandcalcError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise HandcalcError(f"{path}:{number}: {name} is not finite: {text!r}")
        if name in found and found[name] != value:
            raise HandcalcError(f"{path}:{number}: {name} printed twice with different values")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise HandcalcError(f"{path}: figures missing: {', '.join(missing)}")

    # Device figures of an extracted core would belong to renumbered devices.
    cells = path.with_name("cells.spice")
    if cells.is_file():
        header = [line for line in cells.read_text(errors="replace").splitlines() if line.startswith("* itadeg")]
        if any("extracted" in line for line in header):
            raise HandcalcError(f"{path}: run on an extracted core; rerun with --schematic")
    return found


def derived(sim):
    values = dict(sim)
    values["fold"] = sim["fvf_a"] / sim["mip_gm"]
    values["copy_error"] = sim["copy_ratio"] - 1
    values["sink_gds"] = sim["m6_gds"] + sim["m6c_gds"]
    values["out_gds"] = sim["mf_gds"] + sim["mf3_gds"]
    values["aout_textbook"] = 1 / (1 / sim["aout"] + sim["mf_gmb"] / sim["mf_gm"])
    values["gmb_db"] = 20 * math.log10(values["aout_textbook"] / sim["aout"])
    values["z_cmfb"] = 1 / sim["cm_gcmfb"]
    values["vcmfb_vr"] = sim["v_vcmfb"] - sim["v_vr"]
    values["cm_err"] = sim["cm_err_mv"] * 1e-3
    return values


# Tables

PREFIXES = {-9: "n", -6: "µ", -3: "m", 0: "", 3: "k", 6: "M"}


def engineering(value, unit, digits=3):
    if unit == "gain":
        return f"{float(f'{value:.{digits}g}'):.0f} ({20 * math.log10(value):.1f} dB)"
    if not unit:
        return f"{value:.{digits}g}"
    if unit in ("%", "dB"):
        return f"{value:.{digits}g} {unit}"
    exponent = 3 * math.floor(math.log10(abs(value)) / 3) if value else 0
    exponent = min(max(exponent, -9), 6)
    return f"{value / 10**exponent:.{digits}g} {PREFIXES[exponent]}{unit}"


def row(quantity, equation, key, unit, digits=3, scale=1.0, reason=None):
    return {"quantity": quantity, "equation": equation, "key": key, "unit": unit,
            "digits": digits, "scale": scale, "reason": reason}


def blocks(hand):
    r1 = engineering(hand["r1"], "Ω")
    return [
        ("Input follower (itadeg_core, P side)", None, [
            row("MIP current, both halves", "I4 − I5", "mip_id", "A"),
            row("gm1 of MIP, both halves", "√(2·k'p·W/L·I1), W/L = 400", "mip_gm", "S",
                reason="MIP runs at gm/ID near 13, in moderate inversion, where the square law overstates gm."),
            row("VSG of MIP", "\\|VTP\\| + √(2·I1/(k'p·W/L))", "mip_vsg", "V",
                reason="The long-channel threshold of the process specification is about 0.1 V above the model's "
                       "extrapolated threshold at L = 1 µm."),
            row("Conductance at X, loop open", f"gm1 + gds2 + 1/R1, R1 = {r1}", "fvf_gx", "S"),
            row("Conductance at Y, loop open", "gds5 + gds3·gds4/((1+η)·gm3)", "fvf_gy", "S",
                reason="gds5 and gds3 come from λ at 1 V, while M5 runs at 0.85 V and M3 near 1.9 V with its "
                       "source 0.55 V above the body."),
            row("Follower loop gain", "a·gm2/(gX·gY), a = gm1·(fold transfer)", "fvf_loop_gain", "gain",
                reason="The loop gain carries the square law's excess in gm1 and the λ estimate's shortfall at Y, "
                       "which act in the same direction."),
            row("Impedance at X, loop closed", "1/(gX·(1 + T))", "zx_ohm", "Ω",
                reason="The impedance at X follows the loop gain, so it carries the same error."),
        ]),
        ("Fold and copy (itadeg_core, P side)", None, [
            row("M4 sink current into F", "(W/L)4/(W/L)MN5 · 20 µA", "m4_id", "A"),
            row("gds4", "λ(sink)·I4", "m4_gds", "S"),
            row("M3 current, F to Y", "I5, two bias units", "m3_id", "A"),
            row("gm3", "√(2·k'n·W/L·I3)", "m3_gm", "S"),
            row("Fold transfer a/gm1", "(1+η)·gm3/((1+η)·gm3 + gds4 + gds1)", "fold", "", digits=4),
            row("gm2 of the shunt M2", "√(2·k'p·W/L·I1)", "m2_gm", "S"),
            row("M2C current into G", "I1·(1 + λ·VSD2C)/(1 + λ·VSD2)", "m2c_id", "A"),
            row("Copy ratio M2C/M2", "(1 + λ·VSD2C)/(1 + λ·VSD2)", "copy_ratio", "", digits=4),
            row("Copy error", "copy ratio − 1", "copy_error", "%", scale=100,
                reason="λ of the 2 µm PMOS falls with VSD and M2C sits at 2.7 V, so λ taken at 1 V overstates "
                       "the copy error, which is under 1% either way."),
        ]),
        ("Folded cascode (itadeg_transfer, P side)", None, [
            row("M7 current, G to O", "I8, six bias units", "m7_id", "A"),
            row("gm7", "√(2·k'n·W/L·I7)", "m7_gm", "S",
                reason="M7 runs at 1 µA/sq, in moderate inversion, where the square law overstates gm."),
            row("gds6 + gds6c", "λ(sink)·(I6 + I6C)", "sink_gds", "S"),
            row("Loss at G, (gds6 + gds6c)/gm7", "λ(sink)·(I6 + I6C)/gm7", "gds_sink_gm7", "", digits=3,
                reason="The ratio carries the square law's excess in gm7."),
            row("Fraction of signal current reaching O", "(1+η)·gm7/((1+η)·gm7 + gds6 + gds6c + gds2c)",
                "fraction_o", "", digits=4),
        ]),
        ("Output follower (itadeg_output)",
         "MF1 and MF2 sit in isolated p-wells (isolbox) with the body tied to the source, so vbs stays at zero "
         "and the textbook form A = gm/(gm + gmb + gds + GL) does not apply. The gain is A = gm/(gm + gds + GL), "
         "where gds counts MF and its sink MF3, and GL is half the 20 kohm load in parallel with one 100 kohm "
         "sense resistor. The textbook row applies the model's gmb at vbs = 0 to the simulated gain.", [
            row("MF current", "20 bias units", "mf_id", "A"),
            row("gm of MF", "√(2·k'n·W/L·IF)", "mf_gm", "S"),
            row("gds at OUT, MF and MF3", "(λ(1 µm) + λ(2 µm))·IF", "out_gds", "S"),
            row("A_OUT, body on source", f"gm/(gm + gds + GL), GL = {engineering(hand['g_load'], 'S')}",
                "aout", "", digits=4),
            row("A_OUT with gmb at VSB = 0 counted (textbook)", "gm/(gm + gmb + gds + GL), gmb = η·gm",
                "aout_textbook", "", digits=4),
            row("Gain the gmb term would cost", "20·log10(A_textbook/A)", "gmb_db", "dB"),
        ]),
        ("Output common-mode loop (itadeg_cmfb)", None, [
            row("Sense pair current, each side", "tail/2, one bias unit", "mc_id", "A"),
            row("gm of the sense pair", "√(2·k'p·W/L·IC)", "mc_gm", "S"),
            row("gm6c", "√(2·k'n·W/L·I6C)", "m6c_gm", "S"),
            row("Impedance at VCMFB", "RL + 1/gmR, gmR = gm6c", "z_cmfb", "Ω"),
            row("CM loop gain", "gmC·Z_VCMFB·gm6c·(fraction at O)·A_cm/gO, gO = gds8 + gds7·(gds6 + gds6c + gds2c)/((1+η)·gm7)",
                "cm_loop_gain", "gain",
                reason="gO is mostly gds8, taken from λ at 1 V, while M8 runs at 1.5 V where its gds is "
                       "about two thirds of that."),
            row("VCMFB − VR", "ΔIG/gm6c, ΔIG from λ of each current at G against its reference", "vcmfb_vr", "V",
                reason="ΔIG is a difference of near-equal currents of about 100 µA, so the λ estimates leave "
                       "only its sign and size."),
            row("Static error, output CM − VCMREF", "(λn + λp)·(VR − VDM)·IC/gmC + (VCMFB − VR)/(RL·gmC)", "cm_err", "V",
                reason="The static error follows VCMFB − VR."),
        ]),
        ("Constant-gm reference (itadeg_bias)", None, [
            row("RB", "48 squares of rppd", "rb_ohm", "Ω"),
            row("Reference current", "2·(1 − 1/√K)²/(k'n·W/L·RB²·(1+η)²), K = 4", "ref_id", "A",
                reason="MN2 runs at 0.8 µA/sq, in moderate inversion, where the 1:4 density ratio gives less "
                       "VGS difference than the square law, so the simulated loop settles at a higher current."),
            row("gm of MN1", "2·(1 − 1/√K)/((1+η)·RB)", "ref_gm", "S"),
            row("gm of MN1 against 1/RB", "2·(1 − 1/√K)/(1+η)", "ref_gm_rb", "", digits=3),
        ]),
    ]


def markdown_table(hand, simulated, rows):
    lines = ["| quantity | equation | hand | simulated | ratio |", "|---|---|---|---|---|"]
    reasons = []
    for item in rows:
        key = item["key"]
        if key not in hand or key not in simulated:
            raise HandcalcError(f"no value for {key}")
        hand_value, sim_value = hand[key], simulated[key]
        value_ratio = ratio(hand_value, sim_value)
        scale, unit, digits = item["scale"], item["unit"], item["digits"]
        lines.append(f"| {item['quantity']} | {item['equation']} | {engineering(hand_value * scale, unit, digits)} | "
                     f"{engineering(sim_value * scale, unit, digits)} | {value_ratio:.2f} |")
        if not 1 / AGREEMENT <= value_ratio <= AGREEMENT:
            reason = item["reason"] or (f"{item['quantity']} differs from the hand value by a factor of "
                                        f"{value_ratio:.2f}, for which no reason is recorded.")
            if reason not in reasons:
                reasons.append(reason)
    return "\n".join(lines), reasons


def tables(run_log_path):
    simulated = derived(read_figures(run_log_path))
    hand = hand_values()

    out = ["## Block hand calculations", ""]
    out.append(
        "The tables below set each block's simulated figures against square-law and small-signal hand "
        f"calculations at the typical corner (tt, {VDD} V, 27 C) with both inputs at {VCM} V, on the P side "
        "where the sides are alike. Hand values use the design currents of the cells and the process "
        "parameters below, and the ratio column is hand over simulated. The simulated values come from "
        f"{RUN}, with the supply current at {engineering(simulated['idd_op'], 'A')}.")
    out += ["", "| parameter | value | source |", "|---|---|---|"]
    characterised = "one-device characterisation of the kit's models, W = 10 µm"
    out += [
        f"| k'n, HV NMOS | {KN * 1e6:.1f} µA/V² | {characterised}, L = 2 µm, 0.2 to 0.35 V above threshold |",
        f"| k'p, HV PMOS | {KP * 1e6:.1f} µA/V² | {characterised}, L = 2 µm, 0.2 to 0.35 V above threshold |",
        f"| VTN, VTP | {VTN:.2f} V, −{VTP:.2f} V | SG13G2 Process Specification, 2.4 and 2.5, long channel |",
        "| λ, HV NMOS, L = 1, 2, 4 µm | " + ", ".join(f"{LAMBDA_N[length]}" for length in (1, 2, 4))
        + f" V⁻¹ | {characterised}, VDS = 1 V |",
        f"| λ(sink), HV NMOS, L = 4 µm | {LAMBDA_N_SINK} V⁻¹ | {characterised}, VDS = 0.6 V |",
        f"| λ, HV PMOS, L = 1, 2, 3 µm | {LAMBDA_P[1]}, {LAMBDA_P[2]}, {LAMBDA_P[3]} V⁻¹ | {characterised}, VSD = 1 V |",
        f"| η = gmb/gm, HV NMOS | {ETA_N} | {characterised}, VSB = 0 |",
        f"| rppd sheet and end resistance | {RPPD_SHEET:.0f} Ω/sq, {RPPD_CONTACT * 1e6:.0f} Ω·µm | "
        "SG13G2 Process Specification, 2.8 |",
    ]

    for title, intro, rows in blocks(hand):
        table, reasons = markdown_table(hand, simulated, rows)
        out += ["", f"### {title}", ""]
        if intro:
            out += [intro, ""]
        out.append(table)
        if reasons:
            out += ["", " ".join(reasons[:2])]
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: handcalc.py build/signoff/itadeg.sim.blocks/spec/blocks/typical/run.log")
    path = argv[0]
    print(f"handcalc: reading {path}", file=sys.stderr)
    try:
        text = tables(path)
    except HandcalcError as error:
        sys.exit(f"handcalc: {error}")
    print(text, end="")
    return 0


if __name__ == "__main__":
    main()
