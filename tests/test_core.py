"""Core bench measurement on a stand-in with a known gain to O."""

import math

import pytest

from benchrun import run_deck


@pytest.mark.parametrize("gain", [10.667, 5.0])
def test_core_reads_the_gain_to_o(tmp_path, gain):
    print(f"running core.sp with a gain of {gain}")
    figures, log = run_deck("core.sp", tmp_path, circuit="standin_core.spice", params={"sgain": gain})
    assert figures["gain_o_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
