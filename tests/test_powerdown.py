"""Power-down bench measurements on a stand-in with known levels."""

import pytest

from benchrun import run_deck

# the probe device is replaced by a conductance of 10 uA/V, so ibias_on_ua is 10 times VBN
PROBE = ("xprobe PD xdut.VBN 0 0 sg13_hv_nmos w=6u l=2u", "gprobe PD 0 xdut.VBN 0 10u")


def run(tmp_path, **levels):
    print(f"running powerdown.sp with {levels}")
    return run_deck("powerdown.sp", tmp_path, circuit="standin_powerdown.spice", params=levels,
                    replace=[PROBE])


def test_supply_is_read_while_disabled(tmp_path):
    figures, log = run(tmp_path, ioff="0.4u", ion="1m")
    assert figures["idd_off_ua"] == pytest.approx(0.4, rel=0.01)


@pytest.mark.parametrize("levels", [(0.03, 0.01), (0.01, 0.03)])
def test_output_takes_the_higher_side(tmp_path, levels):
    figures, log = run(tmp_path, pdp=levels[0], pdn=levels[1])
    assert figures["vout_off_mv"] == pytest.approx(30.0, abs=0.05)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_wake_common_mode_is_a_distance(tmp_path, offset):
    figures, log = run(tmp_path, cmw=offset)
    assert figures["cm_on_mv"] == pytest.approx(20.0, abs=0.05)


def test_wake_reference_is_read_after_the_rise(tmp_path):
    figures, log = run(tmp_path, vbw=0.75)
    assert figures["ibias_on_ua"] == pytest.approx(7.5, abs=0.01)
