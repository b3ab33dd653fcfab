"""Output bench measurement on a stand-in with a known follower gain."""

import math

import pytest

from benchrun import run_deck


@pytest.mark.parametrize("follow", [0.94, 0.5])
def test_output_reads_the_follower_gain(tmp_path, follow):
    print(f"running output.sp with a follower gain of {follow}")
    figures, log = run_deck("output.sp", tmp_path, circuit="standin_core.spice", params={"sfollow": follow})
    assert figures["a_out_db"] == pytest.approx(20 * math.log10(follow), abs=0.01)


def test_output_is_not_the_gain_from_the_input(tmp_path):
    # a larger gain to O leaves the follower's own gain unchanged
    figures, log = run_deck("output.sp", tmp_path, circuit="standin_core.spice", params={"sgain": 5, "sfollow": 0.94})
    assert figures["a_out_db"] == pytest.approx(20 * math.log10(0.94), abs=0.01)
