# Layout rule check (layout/check_rules.py) on small layouts drawn at run time

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import check_rules  # noqa: E402

ACTIV, GATPOLY, CONT, PSD, NWELL, NBULAY = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (32, 0)
TOPMETAL1 = (126, 0)


def write_gds(tmp_path, shapes, name="case.gds", cell="TOP"):
    """shapes: list of (layer, (x1, y1, x2, y2)) in um; returns the written GDS path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def tie(x, y):
    """A 1 um square substrate tie (Activ, pSD, Cont) with its lower left corner at x, y."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(x, y, w=1.0, h=1.0):
    return [(ACTIV, (x, y, x + w, y + h))]


def results(path, cell=None):
    found = check_rules.check(str(path), cell)
    for result in found:
        print("   ", result.line())
    return found


def lu_b(path):
    return results(path)[0]


def wide(path, name, width):
    """The wide-space result of a layer at the tier whose width limit is width."""
    found = [r for r, rule in zip(results(path)[1:], check_rules.WIDE_RULES)
             if rule[0] == name and rule[2] == width]
    assert len(found) == 1
    return found[0]


# LU.b: N+ Activ outside NWell within 20 um of a substrate tie

@pytest.mark.parametrize("gap, ok", [(19.0, True), (21.0, False)])
def test_lu_b_either_side_of_20um(tmp_path, gap, ok):
    print(f"N+ area whose far edge is {gap} um from the tie")
    path = write_gds(tmp_path, nplus(0, 0) + tie(gap, 0))
    result = lu_b(path)
    assert result.ok is ok
    assert result.worst == pytest.approx(gap, abs=0.1)


def test_lu_b_diagonal_distance_is_euclidean(tmp_path):
    print("tie 12 um right and 9 um up from the far corner: 15 um")
    path = write_gds(tmp_path, nplus(0, 0) + tie(12, 9))
    assert lu_b(path).worst == pytest.approx(15.0, abs=0.1)


def test_lu_b_nplus_inside_nwell_needs_no_tie(tmp_path):
    print("N+ Activ inside NWell and no tie anywhere")
    path = write_gds(tmp_path, nplus(0, 0) + [(NWELL, (-1, -1, 2, 2))])
    result = lu_b(path)
    assert result.ok and result.worst == 0


def mirrored(shapes):
    return [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in shapes]


@pytest.mark.parametrize("mirror", [False, True], ids=["tie-right", "tie-left"])
@pytest.mark.parametrize("order", ["near first", "far first"])
def test_lu_b_reports_the_larger_of_two_distances(tmp_path, order, mirror):
    print(f"N+ areas 5 um and 15 um from a tie on either side, {order}, mirrored {mirror}")
    near, far = nplus(25, 0), nplus(5, 0)   # far edges at x=26 and x=5, tie from 20 to 21
    shapes = (near + far if order == "near first" else far + near) + tie(20, 0)
    path = write_gds(tmp_path, mirrored(shapes) if mirror else shapes)
    result = lu_b(path)
    assert result.ok
    assert result.worst == pytest.approx(15.0, abs=0.1)


def test_lu_b_no_tie_fails_with_message(tmp_path):
    print("N+ Activ and no tie at all")
    result = lu_b(write_gds(tmp_path, nplus(0, 0)))
    assert not result.ok
    assert "no tie" in result.line()


def test_lu_b_tie_without_contact_does_not_count(tmp_path):
    print("pSD Activ next to the N+ area but without a Cont")
    shapes = nplus(0, 0) + [s for s in tie(2, 0) if s[0] != CONT]
    assert not lu_b(write_gds(tmp_path, shapes)).ok


def test_lu_b_tie_inside_nwell_or_over_nbulay_does_not_count(tmp_path):
    print("ties in an NWell and over NBulay near the N+ area, a real one 30 um away")
    shapes = nplus(0, 0) + tie(2, 0) + [(NWELL, (1.5, -0.5, 3.5, 1.5))]
    shapes += tie(0, 2) + [(NBULAY, (-0.5, 1.5, 1.5, 3.5))] + tie(30, 0)
    result = lu_b(write_gds(tmp_path, shapes))
    assert not result.ok
    assert result.worst == pytest.approx(30.0, abs=0.1)


def test_lu_b_gate_region_counts(tmp_path):
    print("N+ Activ whose far end is under GatPoly: the distance runs to the Activ end")
    shapes = nplus(0, 0, w=4) + [(GATPOLY, (-0.2, -0.5, 0.5, 1.5))] + tie(23, 0)
    result = lu_b(write_gds(tmp_path, shapes))
    assert result.worst == pytest.approx(23.0, abs=0.1)
    assert not result.ok


def test_lu_b_isolated_pwell_uses_its_own_tie(tmp_path):
    print("N+ Activ over NBulay with a tie over the same NBulay, the substrate tie far away")
    shapes = nplus(0, 0) + tie(3, 0) + [(NBULAY, (-2, -2, 6, 3))] + tie(60, 0)
    result = lu_b(write_gds(tmp_path, shapes))
    assert result.ok
    assert result.worst == pytest.approx(3.0, abs=0.1)


# Wide-metal spacing, per layer and tier: (name, layer, width above, run above, space)

TIERS = [(name, layer, width, run, space) for name, layer, width, run, space
         in check_rules.WIDE_RULES]
IDS = [f"{t[0]}-w{t[2]:g}" for t in TIERS]


def pair_of_lines(width_a, width_b, space, length_a, length_b, layer):
    """Line a from x=0 leftwards, line b from x=space rightwards, both starting at y=0."""
    return [(layer, (-width_a, 0, 0, length_a)), (layer, (space, 0, space + width_b, length_b))]


@pytest.mark.parametrize("tier", TIERS, ids=IDS)
@pytest.mark.parametrize("delta, ok", [(-0.01, False), (0.01, True)])
def test_wide_line_neighbour_either_side_of_limit(tmp_path, tier, delta, ok):
    name, layer, width, run, space = tier
    gap = round(space + delta, 3)
    print(f"{name}: line {width + 0.2:g} um wide, neighbour at {gap} um over {run + 1:g} um")
    path = write_gds(tmp_path, pair_of_lines(width + 0.2, 0.25, gap, run + 1, run + 1, layer))
    result = wide(path, name, width)
    assert result.ok is ok
    assert result.worst == pytest.approx(gap, abs=0.0005)


@pytest.mark.parametrize("tier", TIERS, ids=IDS)
def test_narrow_line_is_exempt(tmp_path, tier):
    name, layer, width, run, space = tier
    print(f"{name}: two lines exactly {width:g} um wide at {space - 0.05:g} um")
    path = write_gds(tmp_path, pair_of_lines(width, width, space - 0.05, run + 1, run + 1, layer))
    result = wide(path, name, width)
    assert result.ok and result.worst is None


@pytest.mark.parametrize("tier", TIERS, ids=IDS)
@pytest.mark.parametrize("extra, ok", [(0.0, True), (0.05, False)])
def test_short_run_is_exempt(tmp_path, tier, extra, ok):
    name, layer, width, run, space = tier
    print(f"{name}: wide line, neighbour at {space - 0.05:g} um over a run of {run + extra:g} um")
    path = write_gds(tmp_path, pair_of_lines(width + 0.2, 0.25, space - 0.05,
                                             run * 3, run + extra, layer))
    result = wide(path, name, width)
    assert result.ok is ok
    assert (result.worst is None) is ok


def test_notch_between_wide_arms_of_one_shape(tmp_path):
    print("Metal1 U shape: two 1 um arms 0.2 um apart, joined at the bottom")
    layer = (8, 0)
    shapes = [(layer, (0, 0, 1, 5)), (layer, (1.2, 0, 2.2, 5)), (layer, (0, -1, 2.2, 0))]
    result = wide(write_gds(tmp_path, shapes), "Metal1", 0.3)
    assert not result.ok and result.worst == pytest.approx(0.2, abs=0.0005)


def test_topmetal1_is_not_checked(tmp_path):
    print("TopMetal1 lines 10 um wide and 100 um long, 1 um apart")
    shapes = pair_of_lines(10, 10, 1, 100, 100, TOPMETAL1)
    found = results(write_gds(tmp_path, shapes))
    assert all(r.ok for r in found)
    assert not any("TopMetal1" in r.line() for r in found)


# The command line

def run_script(*args):
    proc = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)
    print(proc.stdout, proc.stderr)
    return proc


def test_command_line_pass_and_fail(tmp_path):
    good = write_gds(tmp_path, nplus(0, 0) + tie(5, 0), name="good.gds")
    proc = run_script(good)
    assert proc.returncode == 0
    lines = proc.stdout.splitlines()
    assert lines[0] == "LU.b worst distance 5.00 um (limit 20 um)"
    assert len(lines) == 2 + len(check_rules.WIDE_RULES)
    assert lines[-1] == "rules: PASS"

    bad = write_gds(tmp_path, nplus(0, 0) + tie(5, 0)
                    + pair_of_lines(1, 0.25, 0.2, 5, 5, (10, 0)), name="bad.gds")
    proc = run_script(bad, "--cell", "TOP")
    assert proc.returncode == 1
    assert "Metal2 wide space worst 0.200 um" in proc.stdout
    assert proc.stdout.splitlines()[-1] == "rules: FAIL"


def test_missing_file_fails(tmp_path):
    proc = run_script(tmp_path / "nothing.gds")
    assert proc.returncode not in (0, 1)
    assert "no such file" in proc.stderr
    assert "rules: PASS" not in proc.stdout


@pytest.mark.parametrize("content", [b"this is not a GDS file\n", "truncated"])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "truncated":
        whole = write_gds(tmp_path, nplus(0, 0) + tie(5, 0), name="whole.gds")
        content = whole.read_bytes()[:-40]
    path.write_bytes(content)
    proc = run_script(path)
    assert proc.returncode not in (0, 1)
    assert "cannot read" in proc.stderr
    assert "rules: PASS" not in proc.stdout


def test_no_such_cell_and_empty_layout_fail(tmp_path):
    path = write_gds(tmp_path, nplus(0, 0) + tie(5, 0))
    proc = run_script(path, "--cell", "MISSING")
    assert proc.returncode not in (0, 1) and "no cell named MISSING" in proc.stderr

    empty = write_gds(tmp_path, [], name="empty.gds")
    proc = run_script(empty)
    assert proc.returncode not in (0, 1) and "empty" in proc.stderr
    assert "rules: PASS" not in proc.stdout


def test_two_top_cells_need_cell_option(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    proc = run_script(path)
    assert proc.returncode not in (0, 1) and "needs --cell" in proc.stderr
    assert run_script(path, "--cell", "A").returncode == 0


@pytest.mark.parametrize("order", ["good first", "bad first"])
def test_several_files_fail_on_any(tmp_path, order):
    good = write_gds(tmp_path, nplus(0, 0) + tie(5, 0), name="good.gds")
    bad = write_gds(tmp_path, nplus(0, 0) + tie(25, 0), name="bad.gds")
    files = [good, bad] if order == "good first" else [bad, good]
    proc = run_script(*files)
    assert proc.returncode == 1
    assert proc.stdout.count("rules: PASS") == 1 and proc.stdout.count("rules: FAIL") == 1


def test_several_files_with_one_missing_fail(tmp_path):
    good = write_gds(tmp_path, nplus(0, 0) + tie(5, 0), name="good.gds")
    proc = run_script(good, tmp_path / "nothing.gds")
    assert proc.returncode not in (0, 1)
    assert "no such file" in proc.stderr
