"""Bench measurements on a stand-in amplifier whose figures are known."""

import math

import pytest

from benchrun import run_deck


def test_ac_reads_gain_and_pole(tmp_path):
    figures, log = run_deck("ac.sp", tmp_path, params={"sgain": 10, "spole": "5meg"})
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["bw_hz"] == pytest.approx(5e6, rel=0.02)


def test_ac_reads_a_lower_gain(tmp_path):
    figures, log = run_deck("ac.sp", tmp_path, params={"sgain": 5, "spole": "2meg"})
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert figures["bw_hz"] == pytest.approx(2e6, rel=0.02)


def test_ac_without_a_pole_in_range_gives_no_bandwidth(tmp_path):
    figures, log = run_deck("ac.sp", tmp_path, params={"spole": "50g"})
    assert "bw_hz" not in figures


def test_function_reads_transient_gain(tmp_path):
    figures, log = run_deck("function.sp", tmp_path, params={"sgain": 10})
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.02)


def test_function_catches_half_gain(tmp_path):
    figures, log = run_deck("function.sp", tmp_path, params={"sgain": 5})
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5), abs=0.02)


@pytest.mark.parametrize("low, high", [(0.02, 0.01), (0.01, 0.02)])
def test_cmrange_takes_the_worst_end(tmp_path, low, high):
    figures, log = run_deck("cmrange.sp", tmp_path, params={"cmlo": low, "cmhi": high})
    expected = max(abs(20 * math.log10(1 + low)), abs(20 * math.log10(1 + high)))
    assert figures["gain_dev_db"] == pytest.approx(expected, rel=0.02)


def test_cmrange_flat_gain_reads_zero(tmp_path):
    figures, log = run_deck("cmrange.sp", tmp_path)
    assert figures["gain_dev_db"] < 1e-4


@pytest.mark.parametrize("vos", [2e-3, -3e-3])
def test_offset_has_the_right_sign(tmp_path, vos):
    figures, log = run_deck("offset.sp", tmp_path, params={"svos": vos})
    assert figures["vos_mv"] == pytest.approx(-vos * 1e3, abs=0.05)


def test_offset_outside_the_sweep_gives_no_figure(tmp_path):
    figures, log = run_deck("offset.sp", tmp_path, params={"svos": 0.1})
    assert "vos_mv" not in figures


def test_noise_reads_a_known_resistor(tmp_path):
    figures, log = run_deck("noise.sp", tmp_path, params={"srn": "10k", "spole": "50meg"})
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 10e3) * 1e9
    assert figures["vn_nv"] == pytest.approx(expected, rel=0.02)


def test_noise_dynamic_range_follows_the_resistor(tmp_path):
    small, _ = run_deck("noise.sp", tmp_path, params={"srn": "10k", "spole": "50meg"})
    large, _ = run_deck("noise.sp", tmp_path, params={"srn": "40k", "spole": "50meg"})
    assert small["dr_db"] - large["dr_db"] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_supply_reads_the_idle_current(tmp_path):
    figures, log = run_deck("supply.sp", tmp_path, params={"sidd": "0.9m"})
    assert figures["idd_ma"] == pytest.approx(0.9, rel=0.01)


@pytest.mark.parametrize("vdd, expected", [(3.3, 23.0), (3.0, 70.0)])
def test_cmerr_reads_the_distance_on_both_sides(tmp_path, vdd, expected):
    # the stand-in holds its outputs at 1 V, below 0.31 VDD at 3.3 V and above it at 3.0 V
    figures, log = run_deck("cmerr.sp", tmp_path, params={"vdd": vdd})
    assert figures["cm_err_mv"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("up, down", [(0.03, -0.01), (0.01, -0.03)])
def test_overload_takes_the_larger_common_mode_move(tmp_path, up, down):
    figures, log = run_deck("overload.sp", tmp_path, params={"socp": up, "socn": down})
    assert figures["cm_over_mv"] == pytest.approx(30.0, abs=0.05)


def test_overload_below_the_shift_reads_zero(tmp_path):
    # at 1.2 times full scale the stand-in's common mode stays where it rests
    figures, log = run_deck("overload.sp", tmp_path, params={"over": 1.2, "socp": 0.03})
    assert figures["cm_over_mv"] < 0.01


def test_noise_wideband_snr_follows_the_resistor_and_pole(tmp_path):
    figures, log = run_deck("noise.sp", tmp_path, params={"srn": "10k", "spole": "50meg"})
    density = 10 * math.sqrt(4 * 1.380649e-23 * 300.15 * 10e3)
    band = 50e6 * (math.atan(500e6 / 50e6) - math.atan(1e3 / 50e6))
    expected = 20 * math.log10(0.5 / math.sqrt(2) / (density * math.sqrt(band)))
    assert figures["snr_db"] == pytest.approx(expected, abs=0.1)


def test_noise_low_frequency_band_reads_the_resistor(tmp_path):
    # a white resistor over 0.1 to 10 Hz gives its density times the root of 9.9 Hz, input-referred
    figures, log = run_deck("noise.sp", tmp_path, params={"srn": "10k", "spole": "50meg"})
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 10e3 * 9.9) * 1e6
    assert figures["vn_lf_uv"] == pytest.approx(expected, rel=0.02)
