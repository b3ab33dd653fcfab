"""Benches that wire the leaf blocks one by one, on stand-in blocks with known figures."""

import pytest

from benchrun import run_deck

# the probe device is replaced by a conductance of 10 uA/V, so ibias_ua is 10 times VBN
PROBE = ("xprobe PD VBN 0 0 sg13_hv_nmos w=6u l=2u", "gprobe PD 0 VBN 0 10u")


@pytest.mark.parametrize("loss", [0.004, 0.02])
def test_transfer_reads_the_lost_share(tmp_path, loss):
    print(f"running transfer.sp with a loss of {loss}")
    figures, log = run_deck("transfer.sp", tmp_path, circuit="standin_blocks.spice", params={"sloss": loss})
    assert figures["copy_loss"] == pytest.approx(loss, abs=1e-6)


def test_transfer_catches_a_copy_of_the_wrong_sign(tmp_path):
    figures, log = run_deck("transfer.sp", tmp_path, circuit="standin_blocks.spice", params={"sloss": 2.0})
    assert figures["copy_loss"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("fall, rise", [(1.1, 1.9), (1.4, 1.6)])
def test_bias_reads_both_thresholds(tmp_path, fall, rise):
    print(f"running bias.sp with thresholds {fall} and {rise} V")
    figures, log = run_deck("bias.sp", tmp_path, circuit="standin_blocks.spice",
                            params={"svfall": fall, "svrise": rise}, replace=[PROBE])
    assert figures["en_fall_v"] == pytest.approx(fall, abs=0.01)
    assert figures["en_rise_v"] == pytest.approx(rise, abs=0.01)


def test_bias_reads_its_own_supply_and_reference(tmp_path):
    figures, log = run_deck("bias.sp", tmp_path, circuit="standin_blocks.spice",
                            params={"sidd": "45u"}, replace=[PROBE])
    assert figures["idd_ua"] == pytest.approx(45.0, rel=1e-3)
    assert figures["ibias_ua"] == pytest.approx(8.0, rel=1e-3)
    assert figures["f_v"] == pytest.approx(0.55, abs=1e-3)
