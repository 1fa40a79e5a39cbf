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

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "measure"))
from core_netlist import STAMP_DIGITS, StampError, stamp  # noqa: E402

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

    # A cell of passives has ties and no N+. Without any active area the layer
    # map or the layout is wrong, so the check cannot run.
    if active.is_empty():
        return Result("lu_b", None, "no active area")
    if nplus.is_empty():
        return Result("lu_b", 0, f"no N+ area outside an NWell, {ties.count()} ties")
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
# Current and resistance of the paths in a current table
# ----------------------------------------------------------------------------
# A path's label (its table name, DEVICE.END) sits on each of its risers. The
# riser joins its bus through the cut layer above it and reaches down through
# every cut layer below it to the device; the units under the labels of one
# path share its current equally. A pin's label (a name without a dot) sits on
# the bus. Each table current leaves the wiring at that end, so those of one
# bus sum to zero.
#
# Left out: the metal inside the kit's generator cells (finger Metal1, Metal2
# strips, resistor heads), whose cuts are counted but whose lines are not, and
# the spreading along a line, whose squares run between the centres of the cut
# groups at its ends. Contacts on an rppd head are part of the resistor's model
# (its head resistance), so they are judged for current only. Paths with no
# mean current (gates, capacitor plates) carry no label and are not judged.
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS  = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1"]

# SG13G2 Process Specification, section 2.15, Maximum Current Densities
# (11 years at 105 C), and section 2.8 for rppd
CUT_LIMIT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
RPPD_MA_PER_UM = 1.2

# Section 2.14, Contact & Via Resistances, and section 2.13, sheet
# resistances, both at their targets; the contact is the one on Activ.
CUT_OHM   = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
             "TopMetal1": 0.018}

# From a path's device ends to the taps on its bus of the drains it feeds, or
# to the pin it feeds
BUDGETS = {"RL1.bottom": (1.0, "drain"), "RL2.bottom": (1.0, "drain"),
           "M1.source": (0.5, "pin"), "M2.source": (0.5, "pin")}

PATH_NAME  = re.compile(r"[A-Za-z]\w*(\.\w+)?")
STAMP_LINE = re.compile(r"#\s*stamp\b(.*)")


def line_limit_ma(layer, width):
    if layer == "Metal1":
        return 0.36 if width <= 0.36 else 1.0 * width
    if layer == "TopMetal1":
        return 15.0 * width
    return 0.6 if width <= 0.3 else 2.0 * width


def netlist_stamp(netlist):
    if not netlist:
        raise CheckError("a current table needs the netlist it is judged against (--netlist)")
    if not os.path.isfile(netlist):
        raise CheckError(f"{netlist}: no such file")
    try:
        return stamp(open(netlist, errors="replace").read())
    except StampError as error:
        raise CheckError(f"{netlist}: {error}")


def read_currents(path, netlist):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    expected = netlist_stamp(netlist)
    currents, stamps = {}, []
    for number, line in enumerate(open(path, errors="replace"), start=1):
        if found := STAMP_LINE.match(line.strip()):
            stamps.append(found[1].strip())
            continue
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 2 or not PATH_NAME.fullmatch(fields[0]):
            raise CheckError(f"{where}: not a path and a current: {line.strip()}")
        try:
            value = float(fields[1])
        except ValueError:
            raise CheckError(f"{where}: not a number: {fields[1]}")
        if not math.isfinite(value) or fields[0] in currents:
            raise CheckError(f"{where}: {fields[0]} is not finite or given twice")
        currents[fields[0]] = value
    if not currents:
        raise CheckError(f"{path}: no currents")

    # Stamp of the netlist the table was written from
    if not stamps:
        raise CheckError(f"{path}: no stamp of the netlist it was written from, run make currents")
    if len(stamps) > 1 or not STAMP_DIGITS.fullmatch(stamps[0]):
        raise CheckError(f"{path}: garbled stamp {' / '.join(stamps)}, run make currents")
    if stamps[0] != expected:
        raise CheckError(f"{path}: written from another netlist than {netlist} "
                         f"(stamp {stamps[0]}, not {expected}), run make currents")
    return currents


@dataclass
class Item:
    what: str
    current: float
    limit: float


@dataclass
class Branch:
    path: str
    current: float
    bus: str
    tap: db.Point
    ohm: float
    tap_volts: float = 0.0
    end_volts: float = 0.0


def holds(region, point):
    return not region.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()


class Paths:
    def __init__(self, flat, dbu):
        self.flat = flat
        self.dbu = dbu
        self.own = {}
        self.texts = {}
        for name in STACK:
            for purpose in ("text", "label", "pin"):
                key = f"{name}.{purpose}"
                index = flat.layout.find_layer(*flat.layer_map[key]) if key in flat.layer_map else None
                if index is None:
                    continue
                iterator = flat.cell.begin_shapes_rec(index)
                while not iterator.at_end():
                    shape = iterator.shape()
                    if shape.is_text():
                        point = iterator.trans() * shape.text.trans.disp
                        self.texts.setdefault(shape.text_string, []).append((name, db.Point(point)))
                    iterator.next()
        self.items = []

    def layer(self, name):
        if name not in self.own:
            self.own[name] = (self.flat[f"{name}.drawing"], self.own_shapes(name))
        return self.own[name]

    def own_shapes(self, name):
        index = self.flat.layout.find_layer(*self.flat.layer_map[f"{name}.drawing"])
        return db.Region() if index is None else db.Region(self.flat.cell.shapes(index)).merged()

    def piece_at(self, name, point):
        pieces = self.layer(name)[0].interacting(db.Region(db.Box(point, point).enlarged(1)))
        if pieces.count() != 1:
            raise CheckError(f"{pieces.count()} pieces of {name} under a label at "
                             f"{point.x * self.dbu:.3f}, {point.y * self.dbu:.3f} um")
        return pieces

    def cut_group(self, what, cut, pieces, current):
        cuts = self.flat[f"{cut}.drawing"].interacting(pieces)
        count = cuts.count()
        if count:
            self.items.append(Item(f"{what} {count} {cut}", abs(current) / count, CUT_LIMIT_MA[cut]))
        return cuts

    def lines(self, what, name, cuts_a, cuts_b, current):
        """Resistance of the drawn lines of one level, between its two cut groups.

        The current runs along the axis on which the groups' centres lie
        apart by at least a quarter of the line; where they lie on top of
        each other, the line is judged on its narrower side with no squares.
        """
        own = self.layer(name)[1].interacting(cuts_a)
        a, b = cuts_a.bbox().center(), cuts_b.bbox().center()
        ohm = 0.0
        for piece in own.each():
            box = piece.bbox()
            if abs(a.y - b.y) >= max(abs(a.x - b.x), box.height() / 4):
                width, run = box.width(), abs(a.y - b.y)
            elif abs(a.x - b.x) >= box.width() / 4:
                width, run = box.height(), abs(a.x - b.x)
            else:
                width, run = min(box.width(), box.height()), 0
            width *= self.dbu
            self.items.append(Item(f"{what} {name} {width:.2f} um", abs(current) / own.count(),
                                   line_limit_ma(name, width)))
            ohm = max(ohm, SHEET_OHM[name] * run * self.dbu / width)
        return ohm / max(own.count(), 1)

    def resistor_body(self, what, contacts, current):
        heads = self.flat["GatPoly.drawing"].interacting(contacts)
        bodies = self.flat["PolyRes.drawing"].interacting(heads.sized(1))
        for body in bodies.each():
            row = contacts.bbox()
            box = body.bbox()
            width = (box.width() if row.width() >= row.height() else box.height()) * self.dbu
            self.items.append(Item(f"{what} rppd {width:.2f} um", abs(current), RPPD_MA_PER_UM * width))
        return not bodies.is_empty()

    def branch(self, path, current, level, point):
        """Walk one labelled riser up to its bus and down to its device."""
        riser = self.piece_at(level, point)
        held = [name for name, spots in self.texts.items() if "." in name
                for spot_level, spot in spots if spot_level == level and holds(riser, spot)]
        if len(held) > 1:
            raise CheckError(f"{path}: one riser on {level} holds the labels {', '.join(sorted(held))}")
        up = CUTS[STACK.index(level) + 1]
        up_cuts = self.cut_group(path, up, riser, current)
        buses = self.layer(STACK[STACK.index(level) + 1])[0].interacting(up_cuts)
        if up_cuts.is_empty() or buses.count() != 1:
            raise CheckError(f"{path}: riser on {level} reaches {buses.count()} buses")

        ohm = CUT_OHM[up] / up_cuts.count()
        pieces, cuts_above = riser, up_cuts
        for name in reversed(STACK[:STACK.index(level) + 1]):
            cut = CUTS[STACK.index(name)]
            cuts = self.cut_group(path, cut, pieces, current)
            if cuts.is_empty():
                raise CheckError(f"{path}: no {cut} under its {name}")
            ohm += self.lines(path, name, cuts_above, cuts, current)
            on_resistor = cut == "Cont" and self.resistor_body(path, cuts, current)
            if not on_resistor:
                ohm += CUT_OHM[cut] / cuts.count()
            if cut == "Cont":
                break
            pieces = self.layer(STACK[STACK.index(name) - 1])[0].interacting(cuts)
            cuts_above = cuts
        key = f"{STACK[STACK.index(level) + 1]} {buses.bbox()}"
        return Branch(path, current, key, up_cuts.bbox().center(), ohm), buses


def current_paths(flat, dbu, currents):
    paths = Paths(flat, dbu)
    branches, buses = [], {}
    for path, current in currents.items():
        labels = paths.texts.get(path, [])
        if "." in path:
            if not labels:
                raise CheckError(f"path {path} of the table has no label in the layout")
            for level, point in labels:
                branch, bus = paths.branch(path, current / len(labels), level, point)
                branches.append(branch)
                buses[branch.bus] = (STACK[STACK.index(level) + 1], bus)
    for path, current in currents.items():
        if "." in path:
            continue
        found = [(level, point) for level, point in paths.texts.get(path, [])
                 if any(level == layer and holds(bus, point) for layer, bus in buses.values())]
        if len(found) != 1:
            raise CheckError(f"pin {path} of the table has {len(found)} labels on a bus")
        level, point = found[0]
        key = next(key for key, (layer, bus) in buses.items() if layer == level and holds(bus, point))
        branches.append(Branch(path, current, key, point, 0.0))

    # Potentials along each bus from its first end, in mV
    for key, (layer, bus) in buses.items():
        box = bus.bbox()
        along = (lambda point: point.x) if box.width() >= box.height() else (lambda point: point.y)
        ends = sorted((branch for branch in branches if branch.bus == key), key=lambda branch: along(branch.tap))
        width = bus.area() / max(box.width(), box.height()) * dbu
        total = sum(branch.current for branch in ends)
        largest = max(abs(branch.current) for branch in ends)
        if abs(total) > 0.02 * largest:
            raise CheckError(f"currents on the {layer} bus of {ends[0].path} sum to {total:.3f} mA, not zero")
        flow, potential = 0.0, 0.0
        for index, branch in enumerate(ends):
            branch.tap_volts = potential
            branch.end_volts = potential - branch.current * branch.ohm
            flow -= branch.current
            if index + 1 < len(ends):
                run = abs(along(ends[index + 1].tap) - along(branch.tap)) * dbu
                paths.items.append(Item(f"{layer} bus of {branch.path} {width:.2f} um", abs(flow),
                                        line_limit_ma(layer, width)))
                potential -= flow * SHEET_OHM[layer] * run / width
    return paths.items, branches


def budgets(branches):
    results = []
    for path, (limit, target) in BUDGETS.items():
        name = "resistance_" + path.replace(".", "_").lower()
        own = [branch for branch in branches if branch.path == path]
        if not own:
            results.append(Result(name, None, f"no path {path} in the table"))
            continue
        current = sum(branch.current for branch in own)
        kind = (lambda name: name.endswith(".drain")) if target == "drain" else (lambda name: "." not in name)
        targets = [branch for branch in branches if branch.bus == own[0].bus and kind(branch.path)
                   and branch.current * current < 0]
        if not targets or any(branch.bus != own[0].bus for branch in own):
            results.append(Result(name, None, f"{path} has no single bus with a {target} that takes its current"))
            continue
        drop, worst = max((a.end_volts - b.tap_volts, b.path) for a in own for b in targets)
        ohm = abs(drop / current)
        results.append(Result(name, int(ohm > limit),
                              f"{ohm:.3f} ohm to {worst} at {abs(current):.3f} mA (limit {limit:g} ohm)"))
    return results


def current_checks(flat, dbu, currents):
    items, branches = current_paths(flat, dbu, currents)
    results = []
    for name, kind in (("current_cuts", lambda item: item.what.split()[-1] in CUT_LIMIT_MA),
                       ("current_lines", lambda item: item.what.split()[-1] == "um")):
        chosen = [item for item in items if kind(item)]
        if not chosen:
            results.append(Result(name, None, "nothing to judge"))
            continue
        worst = max(chosen, key=lambda item: item.current / item.limit)
        over = sum(item.current > item.limit for item in chosen)
        results.append(Result(name, over, f"worst {worst.what} at {worst.current:.3f} mA, "
                                          f"{100 * worst.current / worst.limit:.0f} % of "
                                          f"{worst.limit:.3f} mA, {len(chosen)} judged"))
    return results + budgets(branches)


# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------
def check(path, top_name=None, pdk_root=None, currents=None, netlist=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    if netlist and not currents:
        raise CheckError("a netlist is only judged with a current table (--currents)")
    table = read_currents(currents, netlist) if currents else None
    layer_map = read_layer_map(pdk_root)
    layout, cell = load_top(path, top_name)
    flat = FlatLayers(layout, cell, layer_map)

    results = [latch_up(flat, layout.dbu)]
    metals = {name: flat[f"{name}.drawing"] for name in METAL_LAYERS}
    if all(metal.is_empty() for metal in metals.values()):
        results.append(Result("wide_space", None, "no metal on " + ", ".join(METAL_LAYERS)))
    else:
        results += [wide_spacing(metals[rule.layer], rule, layout.dbu) for rule in SPACING_RULES]
    if table:
        results += current_checks(flat, layout.dbu, table)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on an IHP SG13G2 GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--pdk-root", help="default: $PDK_ROOT")
    parser.add_argument("--currents", help="current table of the paths, for the current and resistance check")
    parser.add_argument("--netlist", help="netlist of the core that the current table must have been written from")
    args = parser.parse_args(argv)

    try:
        results = check(args.gds, args.top, args.pdk_root, args.currents, args.netlist)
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
