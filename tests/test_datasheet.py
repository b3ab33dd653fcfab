"""Datasheet generator tests"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet  # noqa: E402

CORNERS = ["typical", "slow", "fast", "slow_hot"]


def entries(*pairs):
    return [{"row": "gain", "where": where, "value": value, "unit": "dB"} for where, value in pairs]


# picking the worst

def test_worst_of_a_max_row_both_orders():
    first = entries(("typical", -77.8), ("slow", -73.8))
    assert datasheet.worst(first, None, -60)["where"] == "slow"
    assert datasheet.worst(list(reversed(first)), None, -60)["where"] == "slow"


def test_worst_of_a_min_row_both_orders():
    first = entries(("typical", 28.3e6), ("slow", 27.5e6))
    assert datasheet.worst(first, 2e6, None)["where"] == "slow"
    assert datasheet.worst(list(reversed(first)), 2e6, None)["where"] == "slow"


def test_worst_of_a_window_row_both_orders():
    # 19.6 is 0.1 dB from the lower limit, 20.3 is 0.2 dB from the upper one
    first = entries(("typical", 20.3), ("slow", 19.6))
    assert datasheet.worst(first, 19.5, 20.5)["where"] == "slow"
    assert datasheet.worst(list(reversed(first)), 19.5, 20.5)["where"] == "slow"


def test_summary_marks_a_miss_and_a_missing_corner():
    row = {"name": "gain", "min": 19.5, "max": 20.5}
    values = entries(("typical", 20.0), ("slow", 19.4), ("fast", 20.1), ("slow_hot", 20.0))
    summary = datasheet.summarise(row, values, CORNERS)
    assert not summary["met"] and summary["entry"]["value"] == 19.4

    with pytest.raises(datasheet.DatasheetError, match="no value at fast"):
        datasheet.summarise(row, values[:2] + values[3:], CORNERS)
    with pytest.raises(datasheet.DatasheetError, match="no value"):
        datasheet.summarise({"name": "noise", "max": 30}, values, CORNERS)


def test_row_corners_narrow_the_check():
    row = {"name": "gain", "min": 19.9, "max": 20.1, "corners": ["typical"]}
    summary = datasheet.summarise(row, entries(("typical", 19.98)), CORNERS)
    assert summary["met"]


# commands

def test_command_for_a_sample_and_a_parameter():
    command = datasheet.command_for("signoff/itadeg.toml", "thd", "slow vcm=1.0 sample 9", 10)
    assert command == "signoff sim signoff/itadeg.toml thd --corner slow --at vcm=1.0 --samples 10"
    command = datasheet.command_for("signoff/itadeg.toml", "offset", "typical, sigma of 40 samples", 40)
    assert command == "signoff sim signoff/itadeg.toml offset --corner typical --samples 40"
    assert datasheet.command_for("c.toml", "ac", "fast") == "signoff sim c.toml ac --corner fast"


# records

def test_values_read():
    values = datasheet.read_values(os.path.join(CASES, "datasheet_values.csv"))
    print(values)
    assert [entry["where"] for entry in values] == ["typical", "slow vcm=1.0"]
    assert values[1]["value"] == pytest.approx(-73.8075)


@pytest.mark.parametrize("name, message", [
    ("datasheet_missing.csv", "no such file"),
    ("datasheet_header.csv", "header"),
    ("datasheet_garbled.csv", "not a number"),
    ("datasheet_fields.csv", "fields"),
])
def test_values_broken(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(os.path.join(CASES, name))


def test_figures_read_and_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise text\nf_v = 5.602e-01\nvsg = oops\n")
    assert datasheet.read_figures(str(log), ["f_v"]) == {"f_v": pytest.approx(0.5602)}
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_figures(str(log), ["vsg"])
    with pytest.raises(datasheet.DatasheetError, match="missing g_v"):
        datasheet.read_figures(str(log), ["f_v", "g_v"])


def write_cells(folder, corner, extracted):
    run = folder / "gain" / corner
    run.mkdir(parents=True)
    lines = [f"* {block}, extracted by Magic" if block in extracted else f"* {block}"
             for block in datasheet.BLOCKS]
    (run / "cells.spice").write_text("\n".join(lines) + "\n.subckt x\n.ends\n")


def test_netlist_tag_reads_every_block(tmp_path):
    write_cells(tmp_path, "typical", datasheet.BLOCKS)
    write_cells(tmp_path, "slow", datasheet.BLOCKS)
    assert datasheet.netlist_tag(str(tmp_path), "gain") == "extracted"


def test_netlist_tag_reads_a_title_after_the_header(tmp_path):
    write_cells(tmp_path, "typical", datasheet.BLOCKS)
    cells = tmp_path / "gain" / "typical" / "cells.spice"
    cells.write_text(cells.read_text().replace("* itadeg_output, extracted by Magic\n",
                                               "* itadeg_output, extracted by the project\n* itadeg_output\n"))
    assert datasheet.netlist_tag(str(tmp_path), "gain") == "extracted"


def test_netlist_tag_names_a_partial_extraction(tmp_path):
    write_cells(tmp_path, "typical", ["itadeg_core", "itadeg_output"])
    assert datasheet.netlist_tag(str(tmp_path), "gain") == "extracted itadeg_core, itadeg_output"


def test_netlist_tag_reads_schematics(tmp_path):
    write_cells(tmp_path, "typical", [])
    assert datasheet.netlist_tag(str(tmp_path), "gain") == "schematic"


@pytest.mark.parametrize("order", [("typical", "slow"), ("slow", "typical")])
def test_netlist_tag_refuses_mixed_corners(tmp_path, order):
    write_cells(tmp_path, order[0], datasheet.BLOCKS)
    write_cells(tmp_path, order[1], ["itadeg_core"])
    with pytest.raises(datasheet.DatasheetError, match="different blocks"):
        datasheet.netlist_tag(str(tmp_path), "gain")


def test_netlist_tag_refuses_a_missing_block(tmp_path):
    run = tmp_path / "gain" / "typical"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* itadeg_core, extracted by Magic\n")
    with pytest.raises(datasheet.DatasheetError, match="holds no itadeg_transfer"):
        datasheet.netlist_tag(str(tmp_path), "gain")
    with pytest.raises(datasheet.DatasheetError, match="no run"):
        datasheet.netlist_tag(str(tmp_path), "noise")


# template

def test_fill_places_every_part():
    assert datasheet.fill("a {{x}} b", {"x": 1}) == "a 1 b"
    with pytest.raises(datasheet.DatasheetError, match="asks for y"):
        datasheet.fill("{{y}}", {})
    with pytest.raises(datasheet.DatasheetError, match="not placed"):
        datasheet.fill("plain", {"x": 1})


def test_limit_text():
    assert datasheet.limit_text({"min": 19.5, "max": 20.5, "unit": "dB"}) == "19.5 to 20.5 dB"
    assert datasheet.limit_text({"min": 2e6, "unit": "Hz"}) == "≥ 2e6 Hz"
    assert datasheet.limit_text({"max": -60, "unit": "dBc"}) == "≤ -60 dBc"
