# Loop margin measurement of the loops bench

import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loops.sp"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
LOOPS = ("inp", "inn", "cm")


def control_block():
    # take the injection block, which follows the amplifier's own bias check
    text = BENCH.read_text()
    start = text.index("\n.control", text.index("Tian")) + 1
    end = text.index("\n.endc", start) + len("\n.endc\n")
    block = text[start:end]
    assert "vtian_" in block
    return block


def run_case(tmp_path, case, params=""):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")

    # copy the case folder and append the bench's own control block
    for source in CASES.glob("loop_*"):
        shutil.copy(source, tmp_path / source.name)
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / case).read_text() + params + "\n" + control_block() + ".end\n")

    print(f"running {case} {params.strip()}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


def two_pole_answer(gain, p1, p2):
    def loop_gain(frequency):
        return gain / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))

    # bisect |T| = 1 on a log scale
    low, high = p1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    margin = 180 + math.degrees(cmath.phase(loop_gain(crossover)))
    return crossover, margin


def check_loop(figures, loop, gain, p1, p2):
    crossover, margin = two_pole_answer(gain, p1, p2)
    print(f"{loop}: pm {figures[f'pm_{loop}_deg']:.2f} against {margin:.2f}, "
          f"fc {figures[f'fc_{loop}_hz']:.4g} against {crossover:.4g}")
    assert figures[f"pm_{loop}_deg"] == pytest.approx(margin, abs=1.0)
    assert figures[f"fc_{loop}_hz"] == pytest.approx(crossover, rel=0.02)
    assert figures[f"t0_{loop}_db"] == pytest.approx(20 * math.log10(gain), abs=0.1)


def test_analytic_answers():
    # single pole far below crossover leaves 90 degrees less the second pole
    crossover, margin = two_pole_answer(1000, 1e3, 1e12)
    assert crossover == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90, abs=0.1)


def test_two_pole_margins(tmp_path):
    code, figures, log = run_case(tmp_path, "loop_two_pole.sp")
    assert code == 0, log
    check_loop(figures, "inp", 1000, 1e3, 1.5e6)
    check_loop(figures, "inn", 1000, 1e3, 540e3)
    check_loop(figures, "cm", 300, 10e3, 4e6)
    assert 59 < figures["pm_inp_deg"] < 61
    assert 39 < figures["pm_inn_deg"] < 41


def test_two_pole_margins_swapped(tmp_path):
    code, figures, log = run_case(tmp_path, "loop_two_pole.sp",
                                  ".param p2_inp=540k p2_inn=1.5meg")
    assert code == 0, log
    check_loop(figures, "inp", 1000, 1e3, 540e3)
    check_loop(figures, "inn", 1000, 1e3, 1.5e6)



@pytest.mark.parametrize("coupling, common, differential", [(0.5, 1500, 500), (-0.5, 500, 1500)])
def test_pair_modes(tmp_path, coupling, common, differential):
    code, figures, log = run_case(tmp_path, "loop_pair.sp", f".param coupling={coupling}")
    assert code == 0, log
    check_loop(figures, "pcm", common, 1e3, 1e6)
    check_loop(figures, "pdm", differential, 1e3, 1e6)


def rhp_answer(gain, zero, pole, pole3):
    """Crossover and margin of gain (1 + s/zero) / ((1 - s/pole)^2 (1 + s/pole3)), phase unwrapped from DC."""
    frequency = np.logspace(1, 10, 400001)
    s = 1j * frequency
    loop_gain = gain * (1 + s / zero) / ((1 - s / pole) ** 2 * (1 + s / pole3))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    index = int(np.flatnonzero(np.abs(loop_gain) < 1)[0])
    return frequency[index], phase[index] - 180


@pytest.mark.parametrize("case, zero, pole", [("loop_rhp.sp", 1e3, 1e4), ("loop_rhp_short.sp", 1e5, 1e3)])
def test_margin_past_plus_180(tmp_path, case, zero, pole):
    # two open-loop poles in the right half plane: stable only when the phase has passed +180 at crossover
    code, figures, log = run_case(tmp_path, case)
    assert code == 0, log
    crossover, margin = rhp_answer(100, zero, pole, 1e7)
    print(f"cm: pm {figures['pm_cm_deg']:.2f} against {margin:.2f}, fc {figures['fc_cm_hz']:.4g} against {crossover:.4g}")
    assert figures["pm_cm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["fc_cm_hz"] == pytest.approx(crossover, rel=0.02)

def void_case(tmp_path, case, message):
    code, figures, log = run_case(tmp_path, case)
    assert code != 0, log
    assert message in log
    assert "pm_cm_deg" not in figures
    return figures


def test_no_crossover_voids(tmp_path):
    void_case(tmp_path, "loop_no_crossover.sp", "cm has no gain above 1")


def test_wrong_sign_voids(tmp_path):
    void_case(tmp_path, "loop_wrong_sign.sp", "cm reads with the wrong sign")


def test_missing_injection_voids(tmp_path):
    void_case(tmp_path, "loop_missing_probe.sp", "cm injection missing")


def test_failed_operating_point_voids(tmp_path):
    figures = void_case(tmp_path, "loop_no_op.sp", "no operating point")
    assert not figures
