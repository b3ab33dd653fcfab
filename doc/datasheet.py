"""itadeg datasheet generator"""

import csv
import glob
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import model  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")
CONFIG = "signoff/itadeg.toml"
CROSSING_CONFIG = "benches/crossings.toml"
TEMPLATE = os.path.join(ROOT, "doc", "datasheet.in.md")
OUTPUT = os.path.join(ROOT, "doc", "datasheet.md")
SWEEP = os.path.join(ROOT, "build", "datasheet", "model_thd_amplitude.csv")
BLOCKS_LOG = os.path.join(RUNS, "itadeg.sim.blocks", "spec", "blocks", "typical", "run.log")
BLOCKS_COMMAND = "signoff sim signoff/itadeg.toml blocks --corner typical --schematic"
BODY_LOG = os.path.join(RUNS, "itadeg.sim.body", "spec", "body", "typical", "run.log")
BODY_FIGURES = ["vsg_tied_v", "vsg_well_cm_low_v", "vsg_well_cm_high_v", "vsg_tied_cm_low_v",
                "vsg_tied_cm_high_v", "vgs_iso_v", "vgs_sub_v", "gmb_gm_sub", "a_iso", "a_sub", "a_sub_db"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
BLOCKS = ["itadeg_core", "itadeg_transfer", "itadeg_cmfb", "itadeg_output", "itadeg_bias"]
BLOCK_CONFIGS = [f"signoff/{block}.toml" for block in BLOCKS]


class DatasheetError(RuntimeError):
    pass


# configurations

def load_config(path):
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise DatasheetError(f"{path}: no such configuration")
    with open(full, "rb") as handle:
        config = tomllib.load(handle)
    merged = {"corner": [], "spec": [], "bench": []}
    if "include" in config:
        merged = load_config(config["include"])
    for key in merged:
        merged[key] = merged[key] + config.get(key, [])
    return merged


# records

def read_values(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{os.path.relpath(path, ROOT)}: no such file, run the sign-off first")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: not a number: {fields[2]!r}")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value is not finite")
            rows.append({"row": fields[0], "where": fields[1], "value": value, "unit": fields[3]})
    return rows


def read_figures(path, names):
    """Figures printed as 'name = number' in a run log."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{os.path.relpath(path, ROOT)}: no such file")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^([a-z_0-9]+) = (\S+)\s*$", line)
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: missing {', '.join(missing)}")
    return found


# judging a row

def margin(value, low, high):
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def worst(entries, low, high):
    """The entry nearest to or farthest past a limit."""
    if not entries:
        raise DatasheetError("no values to judge")
    if low is None and high is None:
        raise DatasheetError("a row needs a limit")
    return min(entries, key=lambda entry: margin(entry["value"], low, high))


def summarise(row, values, corners):
    entries = [entry for entry in values if entry["row"] == row["name"]]
    if not entries:
        raise DatasheetError(f"row {row['name']} has no value in the sign-off run")
    low, high = row.get("min"), row.get("max")

    # every corner the row names must be present
    wanted = row.get("corners", corners)
    seen = {corner_of(entry["where"]) for entry in entries}
    absent = [corner for corner in wanted if corner not in seen]
    if absent:
        raise DatasheetError(f"row {row['name']} has no value at {', '.join(absent)}")

    found = worst(entries, low, high)
    met = all(margin(entry["value"], low, high) >= 0 for entry in entries)
    return {"entry": found, "met": met, "count": len(entries)}


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"≥ {number(row['min'])}{unit}"
    return f"≤ {number(row['max'])}{unit}"


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e5 or abs(value) < 1e-3:
        mantissa, exponent = f"{value:.3e}".split("e")
        return f"{float(mantissa):g}e{int(exponent)}"
    return f"{value:.4g}"


def corner_of(where):
    match = re.match(r"[A-Za-z_0-9]+", where)
    if not match:
        raise DatasheetError(f"cannot read a corner from {where!r}")
    return match.group(0)


def command_for(config, bench, where, samples=None):
    command = f"signoff sim {config} {bench} --corner {corner_of(where)}"
    for setting in re.findall(r"\b\w+=\S+", where):
        command += f" --at {setting.rstrip(',')}"
    if samples:
        command += f" --samples {samples}"
    return command


# source of a bench's figures

def netlist_tag(run_folder, bench, blocks=BLOCKS):
    """'extracted' when each of the blocks in every run came from its layout, 'schematic' when none did."""
    decks = glob.glob(os.path.join(run_folder, bench, "*", "cells.spice"))
    if not decks:
        raise DatasheetError(f"no run of bench {bench} under {os.path.relpath(run_folder, ROOT)}")
    drawn = set()
    for deck in decks:
        with open(deck) as handle:
            headers = [line for line in handle if line.startswith("* itadeg_")]
        found = {}
        for line in headers:
            # an extracted netlist may carry a title line of its own after signoff's header
            block = line.split()[1].rstrip(",")
            found[block] = found.get(block, False) or "extracted" in line
        missing = [block for block in blocks if block not in found]
        if missing:
            raise DatasheetError(f"{os.path.relpath(deck, ROOT)} holds no {', '.join(missing)}")
        drawn.add(tuple(found[block] for block in blocks))
    if len(drawn) > 1:
        raise DatasheetError(f"bench {bench} ran with different blocks drawn at different corners")
    flags = drawn.pop()
    if all(flags):
        return "extracted"
    if not any(flags):
        return "schematic"
    return "extracted " + ", ".join(block for block, flag in zip(blocks, flags) if flag)


def block_areas():
    """Each drawn block's size from its GDS and its area from its own sign-off run."""
    import klayout.db as db

    lines = ["| Block | Width (µm) | Height (µm) | Area (µm²) | Configuration |", "|---|---|---|---|---|"]
    total = 0.0
    for block, config in zip(BLOCKS, BLOCK_CONFIGS):
        report = os.path.join(RUNS, block, "report.json")
        if not os.path.isfile(report):
            raise DatasheetError(f"{os.path.relpath(report, ROOT)}: no such file, run `signoff run {config}` first")
        with open(report) as handle:
            figures = json.load(handle).get("figures", {})
        entry = figures.get(f"{block}.area_um2")
        area = entry.get("value") if isinstance(entry, dict) else entry
        if not isinstance(area, (int, float)) or area <= 0:
            raise DatasheetError(f"{os.path.relpath(report, ROOT)}: no area for {block}")
        gds = os.path.join(ROOT, "build", "layout", f"{block}.gds")
        if not os.path.isfile(gds):
            raise DatasheetError(f"{os.path.relpath(gds, ROOT)}: no such file, run make gds first")
        layout = db.Layout()
        layout.read(gds)
        box = layout.cell(block).dbbox()
        lines.append(f"| {block} | {box.width():.1f} | {box.height():.1f} | {area:.0f} | `{config}` |")
        total += area
    lines.append(f"| total of the blocks | | | {total:.0f} | |")
    return "\n".join(lines)


# tables

def results_table(config, rows, values, corners, run_folder, stretch, blocks=BLOCKS):
    lines = ["| Row | Limit | Worst | Where | Status | Source | Command |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        if bool(row.get("stretch")) != stretch:
            continue
        bench = row["figure"].split(".")[0]
        summary = summarise(row, values, corners)
        entry = summary["entry"]
        source = netlist_tag(run_folder, bench, blocks)
        if bench == "model":
            source = f"model, fitted on the {source} circuit"
        command = command_for(config, bench, entry["where"], row.get("samples"))
        status = "met" if summary["met"] else ("above target" if stretch else "**unmet**")
        unit = f" {entry['unit']}" if entry["unit"] else ""
        lines.append(f"| {row['name']} | {limit_text(row)} | {number(entry['value'])}{unit} | "
                     f"{entry['where']} | {status} | {source} | `{command}` |")
    return "\n".join(lines)


def crossing_table(rows, values, crossings):
    lines = ["| Row | Limit | " + " | ".join(crossings) + " | Status |",
             "|---|---|" + "---|" * len(crossings) + "---|"]
    shown = 0
    for row in rows:
        if row.get("stretch"):
            continue
        entries = [entry for entry in values if entry["row"] == row["name"]]
        if not entries:
            continue
        low, high = row.get("min"), row.get("max")
        cells = []
        for corner in crossings:
            here = [entry for entry in entries if corner_of(entry["where"]) == corner]
            if not here:
                raise DatasheetError(f"crossing run holds row {row['name']} but not at {corner}")
            cells.append(number(worst(here, low, high)["value"]))
        met = all(margin(entry["value"], low, high) >= 0 for entry in entries)
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) +
                     f" | {'met' if met else '**unmet**'} |")
        shown += 1
    if shown == 0:
        raise DatasheetError("the crossing runs hold no row")
    return "\n".join(lines)


def model_table(run_folder, corners):
    lines = ["| Corner | Gain (dB) | Pole (MHz) | a3 (V/V³) | Offset (µV) | Noise (nV/√Hz) | "
             "Model THD (dBc) | Transistor THD (dBc) | Distance (dB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    fits = {}
    for corner in corners:
        folder = os.path.join(run_folder, "model", corner)
        try:
            fit = model.read_fit(os.path.join(folder, model.FIT_NAME))
        except model.FitError as error:
            raise DatasheetError(str(error))
        printed = read_figures(os.path.join(folder, "command.log"),
                               ["thd_dbc", "thd_transistor_dbc", "thd_delta_db"])
        fits[corner] = fit
        lines.append(
            f"| {corner} | {20 * math.log10(fit['GAIN']):.3f} | {fit['POLE_HZ'] / 1e6:.2f} | "
            f"{fit['A3']:.3f} | {round(fit['VOS'] * 1e6, 3) + 0.0:.3f} | {fit['VN'] * 1e9:.2f} | "
            f"{printed['thd_dbc']:.2f} | {printed['thd_transistor_dbc']:.2f} | {printed['thd_delta_db']:.2f} |")
    return "\n".join(lines), fits


def sweep_table(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{os.path.relpath(path, ROOT)}: no such file, run model/thd_sweep.py first")
    lines = ["| Output (Vpp) | THD (dBc) |", "|---|---|"]
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["target_vpp", "fund_vpp", "thd_dbc"]:
            raise DatasheetError(f"{path}: unexpected header")
        count = 0
        for fields in reader:
            try:
                vpp, thd = float(fields[1]), float(fields[2])
            except (ValueError, IndexError):
                raise DatasheetError(f"{path}: garbled line {fields}")
            lines.append(f"| {vpp:.2f} | {thd:.1f} |")
            count += 1
    if count == 0:
        raise DatasheetError(f"{path}: no amplitudes")
    return "\n".join(lines)


# assembly

def fill(template, parts):
    used = set()

    def replace(match):
        name = match.group(1)
        if name not in parts:
            raise DatasheetError(f"template asks for {name}, which is not generated")
        used.add(name)
        return str(parts[name])

    text = re.sub(r"\{\{(\w+)\}\}", replace, template)
    unused = set(parts) - used
    if unused:
        raise DatasheetError(f"generated parts not placed: {', '.join(sorted(unused))}")
    return text


def generated(what, source):
    return f"<!-- generated by doc/datasheet.py from {source} -->\n{what}\n<!-- end of generated part -->"


def build():
    import handcalc
    import plots

    config = load_config(CONFIG)
    corners = [corner["name"] for corner in config["corner"]]
    run_folder = os.path.join(RUNS, "itadeg", "spec")
    values_path = os.path.join(run_folder, "values.csv")
    values = read_values(values_path)
    values_source = os.path.relpath(values_path, ROOT)

    block_rows = []
    for block, block_config in zip(BLOCKS, BLOCK_CONFIGS):
        spec = load_config(block_config)["spec"]
        folder = os.path.join(RUNS, block, "spec")
        block_rows.append(results_table(block_config, spec, read_values(os.path.join(folder, "values.csv")),
                                        corners, folder, False, [block]))

    crossing = load_config(CROSSING_CONFIG)
    crossings = [corner["name"] for corner in crossing["corner"] if corner["name"] not in corners]
    crossing_values = []
    for folder, bench in (("crossings", "function"), ("crossings_cmerr", "cmerr"), ("crossings_thd", "thd")):
        spec = os.path.join(RUNS, folder, "spec")
        crossing_values += read_values(os.path.join(spec, "values.csv"))
        if netlist_tag(spec, bench) != "extracted":
            raise DatasheetError(f"the crossing run of {bench} did not use the extracted blocks")

    models = model_table(run_folder, corners)[0]
    startup_rows = [row for row in config["spec"]
                    if row["figure"].split(".")[0] in ("startup", "powerdown", "enable", "overload")]

    # figures quoted in the text
    frequency, density = plots.read_noise(os.path.join(run_folder, "noise", "typical", "noise_out.txt"))
    flicker = plots.flicker_corner(frequency, density)
    if flicker is None:
        raise DatasheetError("no 1/f corner in the typical noise record")
    body = read_figures(BODY_LOG, BODY_FIGURES)
    fold = {corner: read_figures(os.path.join(run_folder, "bias", corner, "run.log"), ["f_v"])["f_v"]
            for corner in corners}
    fold_low = min(fold, key=fold.get)
    fold_high = max(fold, key=fold.get)
    low_band = {corner: read_figures(os.path.join(run_folder, "noise", corner, "run.log"), ["vn_lf_uv"])["vn_lf_uv"]
                for corner in corners}
    low_band_worst = max(low_band, key=low_band.get)

    parts = {
        "results": generated(results_table(CONFIG, config["spec"], values, corners, run_folder, False),
                             f"{values_source} after `signoff run {CONFIG}`"),
        "stretch": generated(results_table(CONFIG, config["spec"], values, corners, run_folder, True),
                             values_source),
        "block_rows": generated("\n\n".join(block_rows), "build/signoff/itadeg_BLOCK/spec/values.csv after "
                                "`signoff run signoff/itadeg_BLOCK.toml` for each block"),
        "areas": generated(block_areas(), "the block GDS files and build/signoff/itadeg_BLOCK/report.json"),
        "low_band_typical_uv": f"{low_band['typical']:.1f}",
        "low_band_worst_uv": f"{low_band[low_band_worst]:.1f}",
        "low_band_worst_corner": low_band_worst,
        "model": generated(models, "the model bench's runs of the sign-off"),
        "sweep": generated(sweep_table(SWEEP), "build/datasheet/model_thd_amplitude.csv from model/thd_sweep.py"),
        "blocks": generated(handcalc.tables(BLOCKS_LOG), f"`{BLOCKS_COMMAND}` and doc/handcalc.py"),
        "crossings": generated(crossing_table(config["spec"], crossing_values, crossings),
                               "build/signoff/crossings, crossings_cmerr and crossings_thd after `make crossings`"),
        "startup": generated(results_table(CONFIG, startup_rows, values, corners, run_folder, False),
                             values_source),
        "flicker_khz": f"{flicker / 1e3:.0f}",
        "white_nv": f"{min(density) * 1e9:.1f}",
        "follower_iso": f"{body['a_iso']:.3f}",
        "follower_sub": f"{body['a_sub']:.3f}",
        "follower_sub_db": f"{body['a_sub_db']:.2f}",
        "tied_vsg": f"{body['vsg_tied_v']:.2f}",
        "well_vsg_low": f"{body['vsg_well_cm_low_v']:.2f}",
        "well_vsg_high": f"{body['vsg_well_cm_high_v']:.2f}",
        "gmb_gm": f"{body['gmb_gm_sub']:.2f}",
        "vgs_extra_mv": f"{(body['vgs_sub_v'] - body['vgs_iso_v']) * 1e3:.0f}",
        "fold_low_v": f"{fold[fold_low]:.2f}",
        "fold_low_corner": fold_low,
        "fold_high_v": f"{fold[fold_high]:.2f}",
        "fold_high_corner": fold_high,
    }

    with open(TEMPLATE) as handle:
        template = handle.read()
    header = ("<!-- This file is generated by doc/datasheet.py (make datasheet) from doc/datasheet.in.md "
              "and the last sign-off runs. Edit the template, not this file. -->\n\n")
    return header + fill(template, parts)


def main():
    print("datasheet: collecting the figures of the last sign-off runs", flush=True)
    try:
        text = build()
    except (DatasheetError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(OUTPUT, "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {os.path.relpath(OUTPUT, ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
