"""Block hand calculation tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import handcalc  # noqa: E402
from handcalc import HandcalcError  # noqa: E402

GOOD = CASES / "handcalc_run.log"
HEADINGS = ["Input follower", "Fold and copy", "Folded cascode", "Output follower",
            "Output common-mode loop", "Constant-gm reference"]


def table_row(text, quantity):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if cells[0] == quantity:
            return cells
    raise AssertionError(f"no row {quantity!r}")


# square law on typed numbers
def test_gm_square_law():
    gm = handcalc.gm_square_law(100e-6, 10, 20e-6)
    print("gm of k' 100 uA/V2, W/L 10, 20 uA:", gm)
    assert gm == pytest.approx(200e-6, rel=1e-9)
    assert handcalc.gm_square_law(100e-6, 10, 40e-6) == pytest.approx(200e-6 * math.sqrt(2), rel=1e-9)


def test_overdrive_and_gm_agree():
    vov = handcalc.overdrive(100e-6, 10, 20e-6)
    print("overdrive of k' 100 uA/V2, W/L 10, 20 uA:", vov)
    assert vov == pytest.approx(0.2, rel=1e-9)
    assert handcalc.gm_square_law(100e-6, 10, 20e-6) == pytest.approx(2 * 20e-6 / vov, rel=1e-9)


def test_constant_gm_reference():
    current = handcalc.constant_gm_current(100e-6, 3, 10e3, 4, 0)
    gm = handcalc.constant_gm_transconductance(10e3, 4, 0)
    print("1:4 reference with 10 kohm:", current, gm)
    assert current == pytest.approx(1 / 60e3, rel=1e-9)
    assert gm * 10e3 == pytest.approx(1.0, rel=1e-9)
    assert gm == pytest.approx(handcalc.gm_square_law(100e-6, 3, current), rel=1e-9)

    # body effect lowers both
    assert handcalc.constant_gm_current(100e-6, 3, 10e3, 4, 0.3) == pytest.approx(current / 1.69, rel=1e-9)
    assert handcalc.constant_gm_transconductance(10e3, 4, 0.3) == pytest.approx(1 / 13e3, rel=1e-9)


def test_rppd_unit():
    print("R1 unit:", handcalc.rppd(4.9 / 2, 2e-6))
    assert handcalc.rppd(4.9 / 2, 2e-6) == pytest.approx(260 * 2.45 + 35, rel=1e-9)


# small-signal forms
def test_follower_gain():
    body_on_source = handcalc.follower_gain(2e-3, 20e-6, 110e-6)
    textbook = handcalc.follower_gain_textbook(2e-3, 0.6e-3, 20e-6, 110e-6)
    print("follower gain", body_on_source, "textbook", textbook)
    assert body_on_source == pytest.approx(2 / 2.13, rel=1e-9)
    assert textbook == pytest.approx(2 / 2.73, rel=1e-9)
    assert textbook < body_on_source


def test_loop_gain_and_impedance():
    gain = handcalc.loop_gain(1e-3, 0.7e-3, 1.6e-3, 0.16e-6)
    impedance = handcalc.closed_loop_impedance(1.6e-3, gain)
    print("loop gain", gain, "impedance", impedance)
    assert gain == pytest.approx(7e-7 / 2.56e-10, rel=1e-9)
    assert impedance == pytest.approx(1 / (1.6e-3 * (1 + gain)), rel=1e-9)


def test_current_fraction():
    print("fraction of 1 mS against 5 uS:", handcalc.current_fraction(1e-3, 5e-6))
    assert handcalc.current_fraction(1e-3, 5e-6) == pytest.approx(1 / 1.005, rel=1e-9)


# order and sign
def test_copy_ratio_order():
    ratio = handcalc.copy_ratio(0.01, 2.7, 1.2)
    print("copy at VSD 2.7 V against the shunt at 1.2 V:", ratio)
    assert ratio == pytest.approx(1.027 / 1.012, rel=1e-9)
    assert ratio > 1
    assert handcalc.copy_ratio(0.01, 1.2, 2.7) < 1


def test_pair_offset_sign():
    offset = handcalc.pair_offset(0.02, 0.005, 0.85, 1.05, 10e-6, 70e-6)
    print("pair offset with the output 0.2 V below the diode:", offset)
    assert offset == pytest.approx(-0.025 * 0.2 * 10 / 70, rel=1e-9)
    assert handcalc.pair_offset(0.02, 0.005, 1.05, 0.85, 10e-6, 70e-6) == pytest.approx(-offset)


def test_lambda_shift_sign():
    print("lambda shift 0.5 V above the reference:", handcalc.lambda_shift(0.02, 1.5, 1.0))
    assert handcalc.lambda_shift(0.02, 1.5, 1.0) == pytest.approx(1.01, rel=1e-12)
    assert handcalc.lambda_shift(0.02, 0.5, 1.0) == pytest.approx(0.99, rel=1e-12)


def test_ratio_is_hand_over_simulated():
    assert handcalc.ratio(2.0, 1.0) == 2.0
    text = handcalc.tables(GOOD)
    cells = table_row(text, "MIP current, both halves")
    figures = handcalc.read_figures(GOOD)
    expected = 80e-6 / figures["mip_id"]
    print("MIP current row:", cells, "expected ratio", expected)
    assert float(cells[4]) == pytest.approx(expected, abs=0.005)


# tables from a stored run
def test_tables_from_stored_run():
    text = handcalc.tables(GOOD)
    print(text)
    assert text.startswith("## Block hand calculations")
    assert "`signoff sim signoff/itadeg.toml blocks --corner typical --schematic`, schematic" in text
    for heading in HEADINGS:
        assert re.search(rf"^### {heading}", text, re.M), heading
    assert "does not apply" in text and "isolbox" in text

    # every ratio is a number, and rows off by more than the agreement factor have a reason
    ratios = [float(match[1]) for match in re.finditer(r"^\| .* \| (-?\d+\.\d\d) \|$", text, re.M)]
    print("ratios:", ratios)
    assert len(ratios) == sum(len(rows) for _, _, rows in handcalc.blocks(handcalc.hand_values()))
    assert "no reason is recorded" not in text


def test_known_rows_of_stored_run():
    text = handcalc.tables(GOOD)
    gain = table_row(text, "A_OUT, body on source")
    print("follower gain row:", gain)
    assert float(gain[3]) == pytest.approx(0.9402, abs=1e-4)
    cost = table_row(text, "Gain the gmb term would cost")
    print("gmb row:", cost)
    assert float(cost[2].split()[0]) < 0 and float(cost[3].split()[0]) < 0


# bad run logs
def test_missing_run_log(tmp_path):
    missing = tmp_path / "run.log"
    print("reading", missing)
    with pytest.raises(HandcalcError, match="no run log"):
        handcalc.tables(missing)


def test_garbled_figure():
    path = CASES / "handcalc_garbled.log"
    print("reading", path)
    with pytest.raises(HandcalcError, match="mip_gm is not a number"):
        handcalc.tables(path)


def test_missing_figure():
    path = CASES / "handcalc_missing.log"
    print("reading", path)
    with pytest.raises(HandcalcError, match="figures missing: fvf_loop_gain"):
        handcalc.tables(path)


def test_conflicting_figure(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(GOOD.read_text() + "aout = 0.5\n")
    print("reading", path)
    with pytest.raises(HandcalcError, match="aout printed twice"):
        handcalc.tables(path)


def test_extracted_core_refused(tmp_path):
    shutil.copy(GOOD, tmp_path / "run.log")
    (tmp_path / "cells.spice").write_text("* The cells of bench blocks\n* itadeg_core, extracted by Magic\n")
    print("reading", tmp_path / "run.log", "beside an extracted core")
    with pytest.raises(HandcalcError, match="extracted"):
        handcalc.tables(tmp_path / "run.log")


@pytest.mark.parametrize("case", ["missing", "garbled", "absent"])
def test_command_fails(case, tmp_path):
    path = {"missing": CASES / "handcalc_missing.log", "garbled": CASES / "handcalc_garbled.log",
            "absent": tmp_path / "run.log"}[case]
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "handcalc.py"), str(path)],
                          capture_output=True, text=True, timeout=60)
    print(case, "exit", done.returncode, done.stderr.strip())
    assert done.returncode != 0
    assert "handcalc:" in done.stderr
    assert done.stdout == ""


def test_command_prints_tables():
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "handcalc.py"), str(GOOD)],
                          capture_output=True, text=True, timeout=60)
    print("exit", done.returncode, "with", len(done.stdout.splitlines()), "lines")
    assert done.returncode == 0
    assert done.stdout == handcalc.tables(GOOD)


# process parameters against the kit's models
def test_process_parameters_match_characterisation(tmp_path):
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")
    shutil.copy(CASES / "handcalc_device.sp", tmp_path)
    print("characterising one device of each kind")
    done = subprocess.run(["ngspice", "-b", "handcalc_device.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr

    figures = {}
    section = ""
    for line in done.stdout.splitlines():
        if line.startswith("vds "):
            section = "_sink" if float(line.split()[1]) < 1 else ""
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match[1] + (section if match[1].startswith("lambda") else "")] = float(match[2])
    print(figures)

    expected = {
        "kn": handcalc.KN, "kp": handcalc.KP,
        "lambda_n1": handcalc.LAMBDA_N[1], "lambda_n2": handcalc.LAMBDA_N[2], "lambda_n4": handcalc.LAMBDA_N[4],
        "lambda_p1": handcalc.LAMBDA_P[1], "lambda_p2": handcalc.LAMBDA_P[2], "lambda_p3": handcalc.LAMBDA_P[3],
        "lambda_n4_sink": handcalc.LAMBDA_N_SINK,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.02), name
    for name in ("eta_n1", "eta_n2"):
        assert figures[name] == pytest.approx(handcalc.ETA_N, abs=0.015), name
