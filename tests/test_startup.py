"""Startup bench measurements on a stand-in with known levels after each event."""

import pytest

from benchrun import run_deck

# the probe device is replaced by a conductance of 10 uA/V, so ibias_ua is 10 times VBN
PROBE = ("xprobe PD xdut.VBN 0 0 sg13_hv_nmos w=6u l=2u", "gprobe PD 0 xdut.VBN 0 10u")


def run(tmp_path, **levels):
    return run_deck("startup.sp", tmp_path, circuit="standin_startup.spice", params=levels, replace=[PROBE])


@pytest.mark.parametrize("order", [(0.05, 0.12, 0.31), (0.31, 0.12, 0.05), (0.12, 0.31, 0.05)])
def test_injector_takes_the_largest_event(tmp_path, order):
    figures, log = run(tmp_path, st1=order[0], st2=order[1], st3=order[2])
    assert figures["vgs_inject_v"] == pytest.approx(0.31, abs=1e-3)


@pytest.mark.parametrize("order", [(0.004, -0.020, 0.010), (-0.010, 0.004, 0.020)])
def test_common_mode_takes_the_largest_distance(tmp_path, order):
    figures, log = run(tmp_path, cm1=order[0], cm2=order[1], cm3=order[2])
    assert figures["cm_dev_mv"] == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("order, expected", [((0.030, 0.028, 0.031), 30.0), ((0.001, 0.002, -0.030), 31.0),
                                             ((0.0, -0.012, 0.005), 12.0)])
def test_differential_takes_the_largest_distance(tmp_path, order, expected):
    # the first settle against ten times the input, each later one against the first
    figures, log = run(tmp_path, dd1=order[0], dd2=order[1], dd3=order[2])
    assert figures["diff_mv"] == pytest.approx(expected, abs=0.05)


def test_loop_stuck_after_an_event_fails(tmp_path):
    # one follower stuck after the EN toggle shifts the output by 300 mV from then on
    figures, log = run(tmp_path, dd1=0.0, dd2=0.3, dd3=0.3)
    assert figures["diff_mv"] == pytest.approx(300.0, abs=0.05)
    assert figures["diff_mv"] > 50


def test_loop_stuck_from_power_up_fails(tmp_path):
    # a gain of one half from the first settle on differs from the design gain, not from the first settle
    figures, log = run(tmp_path, sgain=5)
    assert figures["diff_mv"] == pytest.approx(100.0, abs=0.05)
    assert figures["diff_mv"] > 50


def test_reference_is_printed_for_each_event(tmp_path):
    figures, log = run(tmp_path, vb1=0.5, vb2=0.8, vb3=1.1)
    values = [float(line.split("=")[1]) for line in log.split("\n") if line.startswith("ibias_ua")]
    assert values == pytest.approx([5.0, 8.0, 11.0], abs=0.01)
