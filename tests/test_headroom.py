"""Headroom bench: the replicas follow the cells and the smallest margin is picked."""

import os
import re
from pathlib import Path

import pytest

from benchrun import ROOT, run_deck

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
DUT = "xdut VDD 0 INP INN OUTP OUTN EN itadeg"
MODELS = (DUT, f".lib {KIT / 'models' / 'cornerMOShv.lib'} mos_tt\n{DUT}")
REPLICA = re.compile(r"^xr(\w+) .* (sg13_hv_[np]mos) (.*)$", re.M)
DEVICE = re.compile(r"^x(\w+) .* (sg13_hv_[np]mos) (.*)$", re.M)


def load_models(folder):
    """Let ngspice in the run folder load the kit's PSP model."""
    (Path(folder) / ".spiceinit").write_text("".join(f"osdi {KIT / 'osdi' / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))


def run(tmp_path, **levels):
    print(f"running headroom.sp with {levels}")
    load_models(tmp_path)
    return run_deck("headroom.sp", tmp_path, circuit="standin_headroom.spice", params=levels, replace=[MODELS])


def test_replicas_have_the_sizes_of_the_cells():
    cells = {}
    for path in (ROOT / "cells").glob("itadeg_*.spice"):
        for name, model, size in DEVICE.findall(path.read_text()):
            cells[name] = (model, size.strip())
    replicas = REPLICA.findall((ROOT / "benches" / "headroom.sp").read_text())
    assert len(replicas) == 24
    for name, model, size in replicas:
        source = {"mip": "mip1", "min": "min1"}.get(name, name)
        print(f"  replica {name} against x{source}")
        assert cells[source] == (model, size.strip()), name


@pytest.mark.parametrize("levels, worst", [({"loutn": 0.12}, "mf4"), ({"lxp": 3.2}, "m2p")])
def test_smallest_margin_is_picked(tmp_path, levels, worst):
    figures, log = run(tmp_path, **levels)
    assert f"smallest margin on {worst}" in log
    assert figures["headroom_v"] == pytest.approx(figures[f"margin_{worst}"], abs=1e-9)
    others = [value for key, value in figures.items() if key.startswith("margin_") and key != f"margin_{worst}"]
    assert len(others) == 23 and min(others) > figures["headroom_v"]


def test_pmos_margin_has_the_right_sign(tmp_path):
    # pulling X up toward VDD shrinks the VSD of M2 by the same amount
    low, _ = run(tmp_path, lxp=2.3)
    high, _ = run(tmp_path, lxp=2.5)
    assert high["margin_m2p"] == pytest.approx(low["margin_m2p"] - 0.2, abs=0.02)


@pytest.mark.parametrize("options", ["", ".option rshunt=1e12\n"])
def test_missing_node_gives_no_figure(tmp_path, options):
    # with rshunt, as in sign-off, the operating point converges with the unknown node at 0 V
    text = (ROOT / "tests" / "cases" / "standin_headroom.spice").read_text().replace("vyp YP VSS {lyp}\n", "")
    broken = tmp_path / "standin_broken.spice"
    broken.write_text(text)
    load_models(tmp_path)
    figures, log = run_deck("headroom.sp", tmp_path, circuit=str(broken),
                            replace=[MODELS, ("\n.control", f"\n{options}.control")])
    assert "headroom_v" not in figures
