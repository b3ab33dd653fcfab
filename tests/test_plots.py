"""Datasheet plot tests"""

import math
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

# sweeps of the ac and noise benches
AC_FREQUENCY = np.logspace(2, 9, 7 * 50 + 1)
NOISE_FREQUENCY = np.logspace(2, 7, 5 * 20 + 1)
WHITE = 15e-9


def one_pole(pole, gain_db=20.0, frequency=AC_FREQUENCY):
    return frequency, gain_db - 10 * np.log10(1 + (frequency / pole) ** 2)


def flicker(corner, white=WHITE, frequency=NOISE_FREQUENCY):
    return frequency, np.sqrt(white**2 * (1 + corner / frequency))


def sine_record(periods=8, per_period=200, harmonics=((3, -78), (5, -116))):
    step = 1 / plots.thd_fft.FREQUENCY / per_period
    time = 200e-6 + np.arange(periods * per_period + 1) * step
    phase = 2 * math.pi * plots.thd_fft.FREQUENCY * time
    value = 0.5 * np.sin(phase)
    for order, level in harmonics:
        value += 0.5 * 10 ** (level / 20) * np.sin(order * phase)
    return time, value


def write_record(path, names, *columns):
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")
    return path


# 1/f corner

@pytest.mark.parametrize("corner", [300.0, 3e3, 30.8e3, 100e3])
def test_corner_recovered(corner):
    found = plots.flicker_corner(*flicker(corner))
    print(f"corner {corner:g} Hz reads {found:.4g} Hz")
    assert found == pytest.approx(corner, rel=0.03)


def test_corner_doubles():
    single = plots.flicker_corner(*flicker(10e3))
    double = plots.flicker_corner(*flicker(20e3))
    print(f"corner 10 kHz reads {single:.4g} Hz, 20 kHz reads {double:.4g} Hz")
    assert double / single == pytest.approx(2.0, rel=0.03)


def test_corner_with_gain_rolloff():
    frequency, density = flicker(30e3)
    density = density * np.sqrt(1 + (frequency / 28e6) ** 2)
    found = plots.flicker_corner(frequency, density)
    floor = plots.white_floor(frequency, density)
    print(f"corner 30 kHz under a 28 MHz roll-off reads {found:.4g} Hz, floor {floor * 1e9:.3f} nV")
    assert found == pytest.approx(30e3, rel=0.05)
    assert floor == pytest.approx(WHITE, rel=0.015)


@pytest.mark.parametrize("corner", [0.0, 10.0])
def test_corner_outside_sweep(corner):
    found = plots.flicker_corner(*flicker(corner))
    print(f"corner {corner:g} Hz reads {found}")
    assert found is None


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e2, 1e4], [3e-8, 2e-8, 1e-8]),
    ([1e2, 1e3, 1e4], [3e-8, 0.0, 1e-8]),
    ([1e2, 1e3, 1e4], [3e-8, math.nan, 1e-8]),
    ([1e2, 1e3], [3e-8]),
])
def test_corner_refuses_bad_sweep(frequency, density):
    with pytest.raises(ValueError):
        plots.flicker_corner(frequency, density)


# bandwidth

@pytest.mark.parametrize("pole", [50e3, 1.234e6, 28.26e6, 300e6])
def test_bandwidth_recovered(pole):
    found = plots.bandwidth(*one_pole(pole))
    print(f"pole {pole:g} Hz reads {found:.5g} Hz")
    assert found == pytest.approx(pole, rel=0.01)


def test_bandwidth_of_a_lower_gain():
    found = plots.bandwidth(*one_pole(2e6, gain_db=14.0))
    print(f"pole 2 MHz at 14 dB reads {found:.5g} Hz")
    assert found == pytest.approx(2e6, rel=0.01)


def test_bandwidth_beyond_sweep():
    found = plots.bandwidth(*one_pole(50e9))
    print(f"pole 50 GHz reads {found}")
    assert found is None


def test_bandwidth_refuses_reference_outside_sweep():
    frequency, gain = one_pole(1e6)
    with pytest.raises(ValueError):
        plots.bandwidth(frequency[frequency > 2e3], gain[frequency > 2e3])


# records

@pytest.mark.parametrize("reader", [plots.read_ac, plots.read_noise, plots.read_thd])
@pytest.mark.parametrize("name", [
    "plots_missing.txt", "plots_empty.txt", "plots_header_only.txt",
    "plots_not_a_number.txt", "plots_three_columns.txt",
])
def test_reader_refuses(reader, name):
    with pytest.raises(plots.RecordError) as error:
        reader(CASES / name)
    print(f"{reader.__name__} on {name}: {error.value}")


@pytest.mark.parametrize("reader", [plots.read_ac, plots.read_noise])
def test_reader_refuses_falling_frequency(reader):
    with pytest.raises(plots.RecordError, match="rising"):
        reader(CASES / "plots_falling_frequency.txt")


def test_reader_reads_noise():
    frequency, density = plots.read_noise(CASES / "plots_noise_short.txt")
    print("noise record", frequency, density)
    assert frequency == pytest.approx([100.0, 112.20184543, 125.89254118])
    assert density[0] == pytest.approx(3.2329933063e-07)


# plots

def check_png(path):
    image = matplotlib.image.imread(path)
    print(f"{path.name}: {image.shape[1]} x {image.shape[0]}")
    assert image.shape[:2] == (400, 640)


def test_plot_gain(tmp_path):
    found = plots.plot_gain(*one_pole(28e6), tmp_path / "gain.png", "typical, schematic")
    assert found == pytest.approx(28e6, rel=0.01)
    check_png(tmp_path / "gain.png")


def test_plot_noise(tmp_path):
    found = plots.plot_noise(*flicker(30e3), tmp_path / "noise.png", "typical, extracted")
    assert found == pytest.approx(30e3, rel=0.03)
    check_png(tmp_path / "noise.png")


def test_plot_noise_without_corner(tmp_path):
    assert plots.plot_noise(*flicker(0.0), tmp_path / "noise.png") is None
    check_png(tmp_path / "noise.png")


def test_plot_thd(tmp_path):
    result = plots.plot_thd(*sine_record(), tmp_path / "thd.png", "slow, schematic")
    print(f"THD {result['thd_dbc']:.2f} dBc")
    assert result["thd_dbc"] == pytest.approx(-78.0, abs=0.1)
    check_png(tmp_path / "thd.png")


def test_main_writes_every_plot(tmp_path, capsys):
    ac = write_record(tmp_path / "ac_out.txt", ["frequency", "gain"], *one_pole(28e6))
    noise = write_record(tmp_path / "noise_out.txt", ["frequency", "inoise_spectrum"], *flicker(30e3))
    thd = write_record(tmp_path / "thd_out.txt", ["time", "vout"], *sine_record())
    out = tmp_path / "doc"

    status = plots.main(["--corner", "typical", "--netlist", "extracted", "--ac", str(ac),
                         "--noise", str(noise), "--thd", str(thd), "--out", str(out)])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert status == 0
    assert len(lines) == 3
    for name in ("gain.png", "thd_spectrum.png", "noise.png"):
        check_png(out / name)


def test_main_fails_on_missing_record(tmp_path, capsys):
    status = plots.main(["--ac", str(tmp_path / "none.txt"), "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "no such file" in error
