"""Layout scripts run side by side, each with a temporary folder of its own."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("blocks", [("itadeg_core", "itadeg_transfer"), ("itadeg_output", "itadeg_output")])
def test_two_drawings_at_once(tmp_path, blocks):
    # The kit's PCell library writes its preprocessed modules to a fixed file name in the
    # temporary folder, so two runs that shared one folder would race.
    runs = []
    for n, block in enumerate(blocks):
        out = tmp_path / f"{block}_{n}.gds"
        print(f"drawing {block} into {out.name}")
        runs.append((block, out, subprocess.Popen([sys.executable, str(ROOT / "layout" / f"{block}.py"), str(out)],
                                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
    for block, out, run in runs:
        log, _ = run.communicate(timeout=300)
        print(log)
        assert run.returncode == 0, f"{block} failed"
        layout = db.Layout()
        layout.read(str(out))
        assert [cell.name for cell in layout.top_cells()] == [block]
        assert layout.top_cells()[0].dbbox().area() > 1000
