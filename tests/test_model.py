"""Model fit, comparison and Icarus model tests"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import thd_fft  # noqa: E402


def cubic(vin, gain, a3, vos):
    shifted = vin + vos
    return gain * shifted + a3 * shifted**3


# cubic fit

def test_cubic_recovered():
    vin = np.linspace(-0.05, 0.05, 101)
    fit = model.fit_cubic(vin, cubic(vin, 9.98, -2.04, 0.7e-3))
    print(f"fit {fit}")
    assert fit["gain"] == pytest.approx(9.98, rel=0.01)
    assert fit["a3"] == pytest.approx(-2.04, rel=0.01)
    assert fit["vos"] == pytest.approx(0.7e-3, rel=0.01)


def test_cubic_sign_kept():
    vin = np.linspace(-0.05, 0.05, 101)
    expanding = model.fit_cubic(vin, cubic(vin, 9.98, 2.04, -0.7e-3))
    compressing = model.fit_cubic(vin, cubic(vin, 9.98, -2.04, -0.7e-3))
    assert expanding["a3"] == pytest.approx(2.04, rel=0.01)
    assert compressing["a3"] == pytest.approx(-2.04, rel=0.01)
    assert expanding["vos"] == pytest.approx(-0.7e-3, rel=0.01)


def test_cubic_swapped_output_fails():
    vin = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(model.FitError, match="swapped"):
        model.fit_cubic(vin, -cubic(vin, 9.98, -2.04, 0.0))


def test_cubic_reversed_sweep_fails():
    vin = np.linspace(0.05, -0.05, 101)
    with pytest.raises(model.FitError, match="monotonic"):
        model.fit_cubic(vin, cubic(vin, 9.98, -2.04, 0.0))


# pole fit

def test_pole_recovered():
    frequency = np.logspace(3, 9, 301)
    for pole in (2.83e7, 4.1e6):
        magnitude = np.abs(9.98 / (1 + 1j * frequency / pole))
        found = model.fit_pole(frequency, magnitude)
        print(f"pole {pole:.4g} Hz found {found:.4g} Hz")
        assert found == pytest.approx(pole, rel=0.01)


def test_pole_needs_the_corner():
    frequency = np.logspace(3, 6, 151)
    magnitude = np.abs(9.98 / (1 + 1j * frequency / 2.83e7))
    with pytest.raises(model.FitError, match="ends before"):
        model.fit_pole(frequency, magnitude)


def test_fall_found_none_or_refused():
    frequency = np.array([1e3, 1e4, 1e5])
    assert model.fall_frequency(frequency, np.array([20.0, 18.0, 16.0]), 20.0) == pytest.approx(
        10 ** (4 + 1 / 2))
    assert model.fall_frequency(frequency, np.array([20.0, 19.0, 18.0]), 20.0) is None
    with pytest.raises(model.FitError, match="starts below"):
        model.fall_frequency(frequency, np.array([10.0, 9.0, 8.0]), 20.0)


# comparison

def test_delta_both_orders():
    assert model.thd_delta(-77.9, -74.8) == pytest.approx(3.1)
    assert model.thd_delta(-74.8, -77.9) == pytest.approx(3.1)
    with pytest.raises(model.FitError):
        model.thd_delta(float("nan"), -74.8)


# records

def test_record_read():
    frequency, magnitude = model.read_columns(os.path.join(CASES, "model_ac.txt"), 2)
    assert frequency.size == 3 and magnitude[0] == pytest.approx(9.98)


@pytest.mark.parametrize("name, message", [
    ("model_missing.txt", "no such file"),
    ("model_empty.txt", "no samples"),
    ("model_garbled.txt", "not a number"),
    ("model_columns.txt", "columns"),
])
def test_record_broken(name, message):
    with pytest.raises(model.FitError, match=message):
        model.read_columns(os.path.join(CASES, name), 2)


def test_verilog_number():
    assert model.verilog_number(0) == "0"
    assert float(model.verilog_number(np.float64(-2.04))) == -2.04
    with pytest.raises(model.FitError):
        model.verilog_number(float("inf"))


# the SystemVerilog model in Icarus

def run_testbench(tmp_path, **parameters):
    binary = tmp_path / "tb.vvp"
    record = tmp_path / "out.txt"
    overrides = [f"-Ptb_itadeg.{name}={model.verilog_number(value)}" for name, value in parameters.items()]
    sources = [os.path.join(ROOT, source) for source in model.MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides, *sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stderr, compiled.stderr
    subprocess.run(["vvp", "-n", str(binary), f"+record={record}"], check=True, capture_output=True)
    return thd_fft.read_record(str(record))


def test_model_third_harmonic(tmp_path):
    time, vout = run_testbench(tmp_path, GAIN=9.98, A3=-2.04, NOISE=0)
    result = thd_fft.thd(time, vout)

    # HD3 of a cubic: a3 A^3 / 4 against the fundamental
    amplitude = 0.05
    expected = 20 * math.log10(2.04 * amplitude**2 / 4 / 9.98)
    print(f"model THD {result['thd_dbc']:.2f} dBc, cubic {expected:.2f} dBc")
    assert result["thd_dbc"] == pytest.approx(expected, abs=0.2)
    assert result["fund_vpp"] == pytest.approx(2 * 9.98 * amplitude, rel=0.01)


def test_model_pole(tmp_path):
    # a 10 kHz pole halves the power at the stimulus frequency
    time, vout = run_testbench(tmp_path, GAIN=10.0, A3=0.0, POLE_HZ=10e3, NOISE=0)
    result = thd_fft.thd(time, vout)
    print(f"fundamental {result['fund_vpp']:.4f} Vpp through the pole")
    assert result["fund_vpp"] == pytest.approx(1.0 / math.sqrt(2), rel=0.01)


def test_model_noise(tmp_path):
    # one pole at 1 MHz passes pi/2 times its frequency of white noise
    time, vout = run_testbench(tmp_path, GAIN=10.0, A3=0.0, VD=0.0, POLE_HZ=1e6, VN=100e-9, NOISE=1)
    expected = 10.0 * 100e-9 * math.sqrt(math.pi / 2 * 1e6)
    measured = float(np.std(vout))
    print(f"output noise {measured * 1e3:.3f} mV rms, expected {expected * 1e3:.3f}")
    assert measured == pytest.approx(expected, rel=0.15)


def test_model_header_ignores_the_testbench(tmp_path):
    # HEADER 1 runs the module with its own defaults: a fitted gain of 5 and a3 of -20 must not reach it
    fitted = thd_fft.thd(*run_testbench(tmp_path, GAIN=5.0, A3=-20.0, NOISE=0))
    shipped = thd_fft.thd(*run_testbench(tmp_path, GAIN=5.0, A3=-20.0, NOISE=0, HEADER=1))
    print(f"fitted {fitted['fund_vpp']:.4f} Vpp {fitted['thd_dbc']:.2f} dBc, "
          f"header {shipped['fund_vpp']:.4f} Vpp {shipped['thd_dbc']:.2f} dBc")
    assert fitted["fund_vpp"] == pytest.approx(2 * 5.0 * 0.05, rel=0.01)
    # the header's gain is the amplifier's 20 dB
    assert shipped["fund_vpp"] == pytest.approx(1.0, rel=0.02)
    assert shipped["thd_dbc"] < fitted["thd_dbc"] - 10


def test_model_disabled(tmp_path):
    # EN never rises, so both outputs stay at VSS
    time, vout = run_testbench(tmp_path, GAIN=9.98, A3=-2.04, NOISE=0, VDD=3.3, EN_DELAY_NS=2e6)
    assert np.max(np.abs(vout)) == 0.0


# fitted parameter file

def test_fit_file_round_trip(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    path = tmp_path / "model_fit.txt"
    written = {"GAIN": 9.98, "A3": -2.04, "VOS": 1e-4, "POLE_HZ": 2.83e7, "VN": 1.75e-8, "NOISE": 0}
    model.write_fit(written, str(path))
    assert model.read_fit(str(path)) == pytest.approx(written)


@pytest.mark.parametrize("name, message", [
    ("model_fit_missing.txt", "no such file"),
    ("model_fit_garbled.txt", "not a number"),
    ("model_fit_short.txt", "missing A3"),
])
def test_fit_file_broken(name, message):
    with pytest.raises(model.FitError, match=message):
        model.read_fit(os.path.join(CASES, name))
