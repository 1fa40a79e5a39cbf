#!/usr/bin/env python3
# ============================================================================
# check_rules.py   own check of LU.b and wide-metal spacing
# ============================================================================
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
METAL_LAYERS     = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

TIE_REACH        = 20.0
REACH_RESOLUTION = 0.01
CIRCLE_POINTS    = 128


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


# Width and run are exclusive limits (wider than, longer than)
SPACING_RULES = [
    SpacingRule("wide_space_metal1",      "Metal1",     0.30,  1.0, 0.22),
    SpacingRule("wide_space_metal1_10um", "Metal1",    10.00, 10.0, 0.60),
    SpacingRule("wide_space_metal2",      "Metal2",     0.39,  1.0, 0.24),
    SpacingRule("wide_space_metal2_10um", "Metal2",    10.00, 10.0, 0.60),
    SpacingRule("wide_space_metal3",      "Metal3",     0.39,  1.0, 0.24),
    SpacingRule("wide_space_metal3_10um", "Metal3",    10.00, 10.0, 0.60),
    SpacingRule("wide_space_metal4",      "Metal4",     0.39,  1.0, 0.24),
    SpacingRule("wide_space_metal4_10um", "Metal4",    10.00, 10.0, 0.60),
    SpacingRule("wide_space_metal5",      "Metal5",     0.39,  1.0, 0.24),
    SpacingRule("wide_space_metal5_10um", "Metal5",    10.00, 10.0, 0.60),
    SpacingRule("wide_space_topmetal2",   "TopMetal2",  5.00, 50.0, 5.00),
]


@dataclass
class Result:
    name: str
    violations: int | None
    figure: str

    def line(self):
        if self.violations is None:
            return f"{self.name}: cannot run, {self.figure}"
        return f"{self.name}: {self.violations} violations, {self.figure}"


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit layer map and layout
# ----------------------------------------------------------------------------
def read_layer_map(pdk_root):
    path = os.path.join(pdk_root, LAYER_PROPERTIES)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"kit layer map {path} unreadable: {error}")

    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        match = re.fullmatch(r"(\d+)/(\d+)", (entry.findtext("source") or "").strip())
        if name and match:
            layers[name.strip()] = (int(match[1]), int(match[2]))
    return layers


def load_top(path, top_name=None):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable: {error}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"{path}: no cell {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, name one with --top")
    return layout, tops[0]


class FlatLayers:
    def __init__(self, layout, cell, layer_map):
        self.layout = layout
        self.cell = cell
        self.layer_map = layer_map

    def __getitem__(self, name):
        if name not in self.layer_map:
            raise CheckError(f"layer {name} is not in the kit layer map")
        index = self.layout.find_layer(*self.layer_map[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def circle_offsets(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return [(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
            for k in range(CIRCLE_POINTS)]


def grown(piece, offsets):
    # Minkowski sum of a convex piece and the circle, built arc by arc at each
    # corner because Region.minkowski_sum is too slow on a full layout. The
    # circle's vertices lie on the circle, so the reach is short by at most
    # radius * (1 - cos(pi / CIRCLE_POINTS)) (1.2 nm at 20 um) and never long.
    step = 2 * math.pi / CIRCLE_POINTS
    corners = [(point.x, point.y) for point in piece.each_point_hull()][::-1]
    outline = []
    for index, (x, y) in enumerate(corners):
        before_x, before_y = corners[index - 1]
        after_x, after_y = corners[(index + 1) % len(corners)]
        start = math.atan2(before_x - x, y - before_y)
        end = math.atan2(x - after_x, after_y - y)
        if end < start:
            end += 2 * math.pi
        for k in range(round(start / step), round(end / step) + 1):
            dx, dy = offsets[k % CIRCLE_POINTS]
            outline.append(db.Point(x + dx, y + dy))
    return db.Polygon(outline)


def outside_reach(nplus, ties, radius):
    offsets = circle_offsets(radius)
    pieces = ties.decompose_convex_to_region().each()
    return nplus - db.Region([grown(piece, offsets) for piece in pieces])


def farthest_from_ties(nplus, ties, start, resolution):
    low, high = 0, start
    while not outside_reach(nplus, ties, high).is_empty():
        low, high = high, 2 * high

    while high - low > resolution:
        middle = (low + high) // 2
        uncovered = outside_reach(nplus, ties, middle)
        if uncovered.is_empty():
            high = middle
        else:
            # Areas covered at the lower bound stay covered, so only the
            # rest can hold the farthest point.
            low = middle
            nplus = nplus.interacting(uncovered)
            ties = ties.interacting(nplus.sized(high))
    return high


def latch_up(flat, dbu):
    # Substrate as the kit derives it: neither NWell nor PWell block
    wells = flat["NWell.drawing"] + flat["PWell.block"]
    active = flat["Activ.drawing"]
    psd = flat["pSD.drawing"]
    nplus = (active - psd - flat["nSD.block"] - wells).merged()
    ties = ((active & psd) - wells).merged()

    if nplus.is_empty():
        return Result("lu_b", None, "no N+ area outside an NWell")
    areas = f"{nplus.count()} N+ areas, {ties.count()} ties"
    if ties.is_empty():
        return Result("lu_b", nplus.count(), f"no substrate tie, {areas}")

    reach = round(TIE_REACH / dbu)
    farthest = farthest_from_ties(nplus, ties, reach, round(REACH_RESOLUTION / dbu))
    violations = 0
    if farthest > reach:
        violations = nplus.interacting(outside_reach(nplus, ties, reach)).count()
    farthest *= dbu
    return Result("lu_b", violations,
                  f"farthest N+ {farthest:.2f} um from a tie (limit {TIE_REACH:g} um), {areas}")


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def wide_spacing(metal, rule, dbu):
    limits = f"limit {rule.space:g} um beside width > {rule.width:g} um, run > {rule.run:g} um"
    if metal.is_empty():
        return Result(rule.name, 0, f"no {rule.layer}")

    half_width = round(rule.width / 2 / dbu)
    wide = metal.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return Result(rule.name, 0, f"no {rule.layer} line wider than {rule.width:g} um")

    # Check edges, not regions, because a region check lets the metal copy of
    # a wide line shield it and misses the space between two wide lines.
    space = round(rule.space / dbu)
    near = wide.edges().separation_check(metal.edges(), 2 * space, False, db.Metrics.Projection,
                                         None, round(rule.run / dbu) + 1, None)
    # Pass inverse explicitly, since with_distance(0, space) alone binds to
    # the (distance, inverse) overload and keeps every pair but distance 0.
    markers = near.with_distance(0, space, False).polygons(1).merged()
    if near.is_empty():
        closest = f"none within {2 * rule.space:g} um"
    else:
        closest = f"{min(pair.distance() for pair in near.each()) * dbu:.3f} um"
    return Result(rule.name, markers.count(), f"closest {closest} ({limits})")


# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------
def check(path, top_name=None, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    layer_map = read_layer_map(pdk_root)
    layout, cell = load_top(path, top_name)
    flat = FlatLayers(layout, cell, layer_map)

    results = [latch_up(flat, layout.dbu)]
    metals = {name: flat[f"{name}.drawing"] for name in METAL_LAYERS}
    if all(metal.is_empty() for metal in metals.values()):
        results.append(Result("wide_space", None, "no metal on " + ", ".join(METAL_LAYERS)))
    else:
        results += [wide_spacing(metals[rule.layer], rule, layout.dbu) for rule in SPACING_RULES]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on an IHP SG13G2 GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--pdk-root", help="default: $PDK_ROOT")
    args = parser.parse_args(argv)

    try:
        results = check(args.gds, args.top, args.pdk_root)
    except CheckError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(result.line())
    if any(result.violations is None for result in results):
        return 2
    return 1 if any(result.violations for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
