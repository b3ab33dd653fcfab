"""THD measurement tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import thd_fft  # noqa: E402

FREQUENCY = 10e3
STEP = 1 / FREQUENCY / 2000


def record(levels_dbc=(), amplitude=0.5, periods=8, offset=0.0, step=STEP):
    """Sine of 1 Vpp with harmonics at the given levels, one (order, dBc) pair each."""
    time = offset + np.arange(periods * round(1 / (FREQUENCY * step)) + 1) * step
    phase = 2 * math.pi * FREQUENCY * time
    value = 1.3 + amplitude * np.sin(phase)
    for order, level in levels_dbc:
        value += amplitude * 10 ** (level / 20) * np.sin(order * phase + 0.4 * order)
    return time, value


def write(path, time, value):
    with open(path, "w") as handle:
        handle.write(" time            vout\n")
        for pair in zip(time, value):
            handle.write(" %.8e %.8e\n" % pair)
    return path


# pure sine
def test_pure_sine_floor():
    result = thd_fft.thd(*record())
    print("pure sine", result["thd_dbc"])
    assert result["thd_dbc"] < -120
    assert result["fund_vpp"] == pytest.approx(1.0, rel=1e-6)


# single known harmonic
@pytest.mark.parametrize("order", [2, 3, 5, 9])
def test_known_harmonic(order):
    result = thd_fft.thd(*record([(order, -70)]))
    print(f"HD{order} at -70 dBc reads", result["thd_dbc"])
    assert result["thd_dbc"] == pytest.approx(-70, abs=0.2)


# HD2 and HD3 add as powers
def test_harmonic_sum():
    result = thd_fft.thd(*record([(2, -70), (3, -76)]))
    expected = 10 * math.log10(10 ** -7 + 10 ** -7.6)
    print("HD2 -70 and HD3 -76 read", result["thd_dbc"], "expected", expected)
    assert result["thd_dbc"] == pytest.approx(expected, abs=0.2)
    assert result["harmonics_dbc"][0] == pytest.approx(-70, abs=0.05)
    assert result["harmonics_dbc"][1] == pytest.approx(-76, abs=0.05)


# harmonic amplitude doubled
def test_factor_of_two():
    single = thd_fft.thd(*record([(3, -70)]))["thd_dbc"]
    double = thd_fft.thd(*record([(3, -70 + 20 * math.log10(2))]))["thd_dbc"]
    print("HD3 x1", single, "x2", double)
    assert single == pytest.approx(-70, abs=0.2)
    assert double == pytest.approx(-63.98, abs=0.2)


# fundamental amplitude doubled
def test_fundamental_scale():
    time, value = record([(3, -70)], amplitude=1.0)
    result = thd_fft.thd(time, value)
    print("2 Vpp reads", result["fund_vpp"])
    assert result["fund_vpp"] == pytest.approx(2.0, rel=1e-6)
    assert result["thd_dbc"] == pytest.approx(-70, abs=0.2)


# only the last four periods count
def test_takes_last_periods():
    time, value = record(periods=6, offset=2e-4)
    settled = time >= 4e-4
    value = np.where(settled, value, value + 0.2 * np.sin(2 * math.pi * 3 * FREQUENCY * time))
    result = thd_fft.thd(time, value)
    print("six periods, first two distorted", result["thd_dbc"])
    assert result["thd_dbc"] < -120


# record written and read back through main
def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    write(tmp_path / "thd_out.txt", *record([(3, -70)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd_fft.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    print(lines)
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["thd_dbc"]) == pytest.approx(-70, abs=0.2)
    assert float(figures["fund_vpp"]) == pytest.approx(1.0, rel=1e-5)


def failing_main(path, capsys):
    code = thd_fft.main([str(path)])
    captured = capsys.readouterr()
    print("exit", code, captured.err.strip().splitlines()[-1])
    assert code != 0
    assert "=" not in captured.out
    return captured.err


# missing file
def test_missing_file(tmp_path, capsys):
    assert "no such file" in failing_main(tmp_path / "thd_out.txt", capsys)


# no record folder
def test_no_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert thd_fft.main([]) != 0
    assert "=" not in capsys.readouterr().out


# empty file
def test_empty_file(tmp_path, capsys):
    (tmp_path / "thd_out.txt").write_text("")
    assert "no samples" in failing_main(tmp_path / "thd_out.txt", capsys)


# garbled line inside the record
def test_garbled_file(tmp_path, capsys):
    path = write(tmp_path / "thd_out.txt", *record())
    lines = path.read_text().splitlines()
    lines[5000] = " 2.02e-04 1.3x7"
    path.write_text("\n".join(lines) + "\n")
    assert "not a number" in failing_main(path, capsys)


# truncated last line
def test_truncated_line(tmp_path, capsys):
    path = write(tmp_path / "thd_out.txt", *record())
    path.write_text(path.read_text()[:-20])
    assert "columns" in failing_main(path, capsys)


# three periods only
def test_short_record(tmp_path, capsys):
    path = write(tmp_path / "thd_out.txt", *record(periods=3))
    assert "too short" in failing_main(path, capsys)


# uneven time steps
def test_uneven_steps():
    time, value = record()
    time = time.copy()
    time[100] += 0.3 * STEP
    with pytest.raises(thd_fft.RecordError, match="uniformly"):
        thd_fft.thd(time, value)


# step that does not divide the period
def test_step_not_dividing_period():
    time, value = record(step=STEP * 1.0007)
    with pytest.raises(thd_fft.RecordError, match="divide"):
        thd_fft.thd(time, value)


# non-finite sample
def test_nan_sample():
    time, value = record()
    value[10] = np.nan
    with pytest.raises(thd_fft.RecordError, match="non-finite"):
        thd_fft.thd(time, value)


# floor of the transient settings on a linear divider
def test_linear_divider_floor(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(ROOT / "tests" / "cases" / "thd_linear.sp", tmp_path)
    run = subprocess.run(
        [ngspice, "-b", "thd_linear.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300
    )
    assert run.returncode == 0, run.stdout + run.stderr

    time, value = thd_fft.read_record(tmp_path / "thd_out.txt")
    result = thd_fft.thd(time, value)
    print("linear divider", result)
    assert result["thd_dbc"] < -100
    assert result["fund_vpp"] == pytest.approx(1.0, rel=1e-3)
