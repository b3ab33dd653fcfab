#!/usr/bin/env python3
"""Own layout rule checks: LU.b and wide-metal spacing"""

import argparse
import math
import os
import sys

import klayout.db as db

# SG13G2 layers (layer, datatype)
ACTIV, CONT, NSD_BLOCK = (1, 0), (6, 0), (7, 21)
PSD, NWELL, NBULAY = (14, 0), (31, 0), (32, 0)

LU_B_LIMIT = 20.0  # um, max. distance from any point of N+ Activ to a substrate tie
DISK_SIDES = 128   # inscribed polygon for the distance circle: reads at most 0.03 % high
DIST_TOL = 0.002   # um, resolution of the LU.b distance search

# Wide-metal spacing rules: (layer name, layer, width above, run above, min. space), um.
# TopMetal1 has no such rule in the specification sentence and is not checked.
WIDE_RULES = [("Metal1", (8, 0), 0.3, 1.0, 0.22), ("Metal1", (8, 0), 10.0, 10.0, 0.6)]
for _name, _layer in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
                      ("Metal5", (67, 0))):
    WIDE_RULES += [(_name, _layer, 0.39, 1.0, 0.24), (_name, _layer, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TopMetal2", (134, 0), 5.0, 50.0, 5.0))
SEARCH = 2.0       # wide spaces are reported up to SEARCH times the limit


class InputError(Exception):
    """The layout cannot be checked (missing, unreadable, no such cell, empty)."""


class Result:
    """One rule's outcome: worst figure in um (None if nothing was measured)."""

    def __init__(self, name, worst, limit, ok, text, where=None):
        self.name, self.worst, self.limit, self.ok = name, worst, limit, ok
        self.text, self.where = text, where

    def line(self):
        at = f" at ({self.where[0]:.2f}, {self.where[1]:.2f})" if self.where else ""
        return self.text + at + ("" if self.ok else "  VIOLATION")


def load(path, cell_name=None):
    """Read a layout and return (layout, cell); raise InputError when it cannot be checked."""
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise InputError(f"cannot read {path}: {err}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path} has no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise InputError(f"{path} needs --cell: top cells are {names}")
        cell = tops[0]
    if cell.bbox().empty():
        raise InputError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def region(layout, cell, layer):
    """All shapes of a layer under the cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grown(reg, radius):
    """reg grown by radius (dbu) with a polygon inscribed in the circle: never too far."""
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * i / DISK_SIDES)),
                                round(radius * math.sin(2 * math.pi * i / DISK_SIDES)))
                       for i in range(DISK_SIDES)])
    return reg.minkowski_sum(disk).merged()


def farthest(area, ties, tol):
    """Largest distance (dbu) from any point of area to the nearest tie, within tol."""
    if area.is_empty():
        return 0
    lo, hi = 0, max(tol, 1)
    while not (area - grown(ties, hi)).is_empty():
        lo, hi = hi, 2 * hi
    while hi - lo > tol:
        mid = (lo + hi) // 2
        if (area - grown(ties, mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return hi


def check_lu_b(layout, cell):
    """LU.b: every point of N+ Activ outside NWell within 20 um of a substrate tie."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, cell, l) for l in (ACTIV, PSD, NWELL))
    nbulay, cont = region(layout, cell, NBULAY), region(layout, cell, CONT)
    # N+ Activ: Activ without pSD (or the nSD block) outside NWell; the whole Activ
    # counts, including the channel under GatPoly (safe: the gate is part of the device).
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell
    # Tie: pSD Activ outside NWell carrying a Cont, as the kit's ptap1 draws it.
    ties = ((activ & psd) - nwell).interacting(cont)
    # N+ in the substrate needs a tie outside NBulay (NBulay isolates a tie from the
    # substrate); N+ in an isolated p-well (over NBulay) needs a tie over the same NBulay.
    groups = [("substrate", nplus - nbulay, ties - nbulay)]
    for poly in nbulay.interacting(nplus).each():
        well = db.Region(poly)
        groups.append(("isolated p-well", nplus & well, ties & well))

    limit, tol = round(LU_B_LIMIT / dbu), round(DIST_TOL / dbu)
    worst, where = 0, None
    for kind, area, tie in groups:
        if area.is_empty():
            continue
        if tie.is_empty():
            c = area.bbox().center()
            return Result("LU.b", math.inf, LU_B_LIMIT, False,
                          f"LU.b N+ active in the {kind} but no tie (pSD Activ with Cont) there "
                          f"(limit {LU_B_LIMIT:g} um)", (c.x * dbu, c.y * dbu))
        dist = farthest(area, tie, tol)
        if dist > limit and where is None:
            where = (area - grown(tie, limit)).bbox().center()
        worst = max(worst, dist)
    ok = worst <= limit
    none = "" if not nplus.is_empty() else "; no N+ active outside NWell"
    return Result("LU.b", worst * dbu, LU_B_LIMIT, ok,
                  f"LU.b worst distance {worst * dbu:.2f} um (limit {LU_B_LIMIT:g} um{none})",
                  None if ok else (where.x * dbu, where.y * dbu))


def check_wide_space(layout, cell, name, layer, width, run, limit):
    """Smallest space beside the parts of a layer wider than width, over a run above run."""
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    # Semantics: the wide parts are those that survive an opening by width/2 (so a part
    # exactly width wide is not wide); their outline edges are measured against every edge
    # of the same layer (other shapes and notches of the same shape) with projection metrics,
    # keeping only facing pairs whose parallel run is more than run; space < limit fails.
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    outline = wide.edges() & metal.edges()   # drop the cuts where a wide part narrows
    pairs = outline.separation_check(metal.edges(), round(SEARCH * limit / dbu), False,
                                     db.Metrics.Projection, None, round(run / dbu) + 1, None,
                                     db.Edges.NeverIncludeZeroDistance)
    tier = f"limit {limit:g} um; width > {width:g} um, run > {run:g} um"
    if pairs.is_empty():
        return Result(name, None, limit, True, f"{name} wide space worst none "
                      f"({tier}; no neighbour within {SEARCH * limit:g} um)")
    pair = min(pairs.each(), key=lambda p: p.distance())
    ok = pair.distance() >= round(limit / dbu)
    c = pair.bbox().center()
    return Result(name, pair.distance() * dbu, limit, ok,
                  f"{name} wide space worst {pair.distance() * dbu:.3f} um ({tier})",
                  None if ok else (c.x * dbu, c.y * dbu))


def check(path, cell_name=None):
    """Run every rule on a layout; return the list of Results (InputError if uncheckable)."""
    layout, cell = load(path, cell_name)
    results = [check_lu_b(layout, cell)]
    for rule in WIDE_RULES:
        results.append(check_wide_space(layout, cell, *rule))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="layout files (GDS or OASIS), each checked on its own")
    parser.add_argument("--cell", help="cell to check (default: the single top cell of each file)")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        if len(args.gds) > 1:
            print(f"== {path}")
        try:
            results = check(path, args.cell)
        except InputError as err:
            print(f"check_rules: error: {err}", file=sys.stderr)
            print("rules: not checked")
            status = 2
            continue
        for result in results:
            print(result.line())
        ok = all(r.ok for r in results)
        print("rules: PASS" if ok else "rules: FAIL")
        if not ok and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
