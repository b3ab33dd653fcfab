"""Run a bench deck on a stand-in circuit and read its figures."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


def run_deck(deck, folder, circuit="standin_amp.spice", params=None, replace=()):
    """Copy the bench deck with the stand-in in place of the cells, run it, return (figures, log)."""
    text = (ROOT / "benches" / deck).read_text()
    swap = f".include {CASES / circuit}"
    text, count = re.subn(r"(?m)^\.include itadeg_cells\.inc\s*$", swap, text)
    assert count == 1, f"{deck} does not include itadeg_cells.inc exactly once"
    for old, new in replace:
        assert old in text, f"{deck} has no line {old!r}"
        text = text.replace(old, new)
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    text = text.replace("\n.control", f"\n{extra}.control", 1)
    path = Path(folder) / deck
    path.write_text(text)
    done = subprocess.run([ngspice(), "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    figures = {}
    for line in log.split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return figures, log
