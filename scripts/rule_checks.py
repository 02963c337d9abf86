#!/usr/bin/env python3
"""Substrate-tie distance and wide-metal spacing measured on a drawn layout."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np

# GDS layers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
GATPOLY = (5, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

LU_B_MAX_UM = 20.0
GRID_UM = 0.05

# Space beside a wide line: layer, width above which a line is wide, parallel run above which the rule
# applies, and the least space, all in um
WIDE_RULES = [
    ("metal1", 0.3, 1.0, 0.22),
    ("metal1", 10.0, 10.0, 0.6),
    ("metal2", 0.39, 1.0, 0.24),
    ("metal2", 10.0, 10.0, 0.6),
    ("metal3", 0.39, 1.0, 0.24),
    ("metal3", 10.0, 10.0, 0.6),
    ("metal4", 0.39, 1.0, 0.24),
    ("metal4", 10.0, 10.0, 0.6),
    ("metal5", 0.39, 1.0, 0.24),
    ("metal5", 10.0, 10.0, 0.6),
    ("topmetal2", 5.0, 50.0, 5.0),
]
SEARCH_UM = 2.0


class RuleError(Exception):
    """The layout cannot be measured."""


def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(top)
    if cell is None:
        raise RuleError(f"{path}: no cell {top}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    found = kdb.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def boxes(found, name):
    """Rectangles that cover a Manhattan region, as an array of left, bottom, right, top in um."""
    rows = []
    for polygon in found.decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise RuleError(f"{name} has a shape that is not Manhattan, which this check does not measure")
        box = polygon.bbox()
        rows.append((box.left, box.bottom, box.right, box.top))
    return np.array(rows, dtype=float).reshape(-1, 4)


def grid_points(rectangles, dbu):
    """Points on a grid of GRID_UM over every rectangle, its edges and corners included."""
    points = []
    for left, bottom, right, top in rectangles * dbu:
        xs = np.linspace(left, right, max(2, math.ceil((right - left) / GRID_UM) + 1))
        ys = np.linspace(bottom, top, max(2, math.ceil((top - bottom) / GRID_UM) + 1))
        grid_x, grid_y = np.meshgrid(xs, ys)
        points.append(np.column_stack([grid_x.ravel(), grid_y.ravel()]))
    return np.vstack(points)


def farthest_from_ties(layout, cell):
    """Greatest distance in um from any part of an N+ area outside NWell to a contacted substrate tie."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    if nplus.is_empty():
        raise RuleError("the layout has no N+ area outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        return math.inf, nplus.count()
    points = grid_points(boxes(nplus, "N+ Activ"), dbu)
    tie_boxes = boxes(ties, "the substrate ties") * dbu
    farthest = 0.0
    for start in range(0, len(points), 4096):
        chunk = points[start:start + 4096, None, :]
        dx = np.maximum(np.maximum(tie_boxes[None, :, 0] - chunk[..., 0], chunk[..., 0] - tie_boxes[None, :, 2]), 0)
        dy = np.maximum(np.maximum(tie_boxes[None, :, 1] - chunk[..., 1], chunk[..., 1] - tie_boxes[None, :, 3]), 0)
        farthest = max(farthest, float(np.hypot(dx, dy).min(axis=1).max()))
    return farthest, nplus.count()


def transistors_in_netlist(path):
    """MOS devices of the kit in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no netlist {path}")
    count = 0
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0][0] in "XxMm" and any(word in ("sg13_lv_nmos", "sg13_lv_pmos") for word in words[1:]):
            count += 1
    return count


def transistors_in_layout(layout, cell):
    """Gates drawn in the layout: GatPoly over Activ, one piece for each single-finger device."""
    return (region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)).count()


def wide_spaces(layout, cell):
    """For each rule that has wide lines: layer, width, run, rule, least space or None, and pairs too close."""
    dbu = layout.dbu
    results = []
    for name, width, run, rule in WIDE_RULES:
        metal = region(layout, cell, METALS[name])
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            print(f"rule_checks: no {name} line is wider than {width:g} um")
            continue
        search = max(SEARCH_UM, rule + 1.0)
        pairs = metal.separation_check(wide, round(search / dbu), False, kdb.Metrics.Projection, None,
                                       round(run / dbu) + 1, None)
        distances = [pair.distance() * dbu for pair in pairs.each()]
        short = sum(distance < rule - 1e-6 for distance in distances)
        results.append((name, width, run, rule, min(distances) if distances else None, short))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="extracted netlist of the same layout, whose devices must match its gates")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
        print(f"rule_checks: {args.gds}, cell {args.top}")

        # Make sure the layout is the one whose netlist is signed off
        if args.netlist:
            drawn, listed = transistors_in_layout(layout, cell), transistors_in_netlist(args.netlist)
            if drawn != listed:
                raise RuleError(f"the layout has {drawn} gates and the netlist {args.netlist} {listed} transistors")
            print(f"rule_checks: {drawn} gates in the layout, as many transistors in {args.netlist}")

        # Measure LU.b
        farthest, areas = farthest_from_ties(layout, cell)
        if math.isinf(farthest):
            raise RuleError(f"{areas} N+ areas and no contacted substrate tie")
        print(f"rule_checks: {areas} N+ areas outside NWell, farthest point {farthest:.3f} um from a tie "
              f"(LU.b allows {LU_B_MAX_UM:.0f} um)")
        print(f"lu_b_max_um = {farthest:.3f}")

        # Measure the space beside wide lines
        violations = 0
        for name, width, run, rule, least, short in wide_spaces(layout, cell):
            label = f"{name} wider than {width:g} um over a run above {run:g} um"
            if least is None:
                print(f"rule_checks: {label}: no neighbour within {max(SEARCH_UM, rule + 1.0):g} um")
                continue
            violations += short
            print(f"rule_checks: {label}: least space {least:.3f} um, rule {rule:g} um, {short} too close")
        print(f"wide_space_violations = {violations}")
    except RuleError as error:
        print(f"rule_checks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
