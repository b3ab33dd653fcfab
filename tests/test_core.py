"""Core bench measurement on stand-in blocks with a known gain to O."""

import math
import re
import subprocess

import pytest

from benchrun import CASES, ROOT, VALUE, ngspice


def run_core(tmp_path, gain):
    # swap the four block includes for the stand-ins, keep the rest of the deck
    text = (ROOT / "benches" / "core.sp").read_text()
    text, count = re.subn(r"(?m)^\.include \.\./cells/itadeg_\w+\.spice\s*$\n", "", text)
    assert count == 4, f"core.sp includes {count} blocks, expected 4"
    text = text.replace("\n.control", f"\n.include {CASES / 'standin_core.spice'}\n.param sgain={gain}\n.control", 1)
    (tmp_path / "core.sp").write_text(text)
    print(f"running core.sp with a gain of {gain}")
    done = subprocess.run([ngspice(), "-b", "core.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in (done.stdout + done.stderr).split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return figures


@pytest.mark.parametrize("gain", [10.667, 5.0])
def test_core_reads_the_gain_to_o(tmp_path, gain):
    figures = run_core(tmp_path, gain)
    assert figures["gain_o_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
