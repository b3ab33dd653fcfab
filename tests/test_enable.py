"""Enable bench measurements on a stand-in with known levels at VDD, VIH, VIL and open."""

import math

import pytest

from benchrun import run_deck


def run(tmp_path, **levels):
    print(f"running enable.sp with {levels}")
    return run_deck("enable.sp", tmp_path, circuit="standin_enable.spice", params=levels)


def test_equal_states_read_zero(tmp_path):
    figures, log = run(tmp_path)
    assert figures["en_gain_delta_db"] < 1e-6
    assert figures["en_idd_delta_ua"] < 1e-3
    assert figures["en_cm_delta_mv"] < 1e-3


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_gain_at_vih_is_a_distance(tmp_path, factor):
    figures, log = run(tmp_path, svih=factor)
    assert figures["en_gain_delta_db"] == pytest.approx(abs(20 * math.log10(factor)), abs=0.01)


@pytest.mark.parametrize("shift", [0.004, -0.004])
def test_supply_and_cm_at_vih_are_distances(tmp_path, shift):
    figures, log = run(tmp_path, sidvih=shift * 1e-2, scmvih=shift)
    assert figures["en_idd_delta_ua"] == pytest.approx(40.0, rel=1e-3)
    assert figures["en_cm_delta_mv"] == pytest.approx(4.0, rel=1e-3)


def test_vil_and_open_are_told_apart(tmp_path):
    # the pull-down takes the open pin to 0 V, where the set VIL share drops out
    figures, log = run(tmp_path, sioff="0.1u", sivil="0.4u", soff=0.01, sovil=0.02)
    assert figures["idd_vil_ua"] == pytest.approx(0.5, rel=1e-2)
    assert figures["idd_open_ua"] == pytest.approx(0.1, rel=1e-2)
    assert figures["vout_vil_mv"] == pytest.approx(30.0, rel=1e-2)
    assert figures["vout_open_mv"] == pytest.approx(10.0, rel=1e-2)
