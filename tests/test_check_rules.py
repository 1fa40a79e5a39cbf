# ============================================================================
# test_check_rules.py   known-answer tests of the own layout rule check
# ============================================================================
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

LAYOUT_DIR = os.path.join(os.path.dirname(__file__), "..", "layout")
sys.path.insert(0, LAYOUT_DIR)

import check_rules  # noqa: E402
from core_netlist import stamp  # noqa: E402

LAYERS = check_rules.read_layer_map(os.environ["PDK_ROOT"])
RULES = {rule.name: rule for rule in check_rules.SPACING_RULES}

TIE    = [("Activ.drawing", (0, 0, 1, 1)), ("pSD.drawing", (-0.5, -0.5, 1.5, 1.5))]
NPLUS  = [("Activ.drawing", (3, 0, 4, 1))]
METAL  = [("Metal1.drawing", (0, 0, 0.2, 2))]
CLEAN  = TIE + NPLUS + METAL


# ----------------------------------------------------------------------------
# Layout helpers
# ----------------------------------------------------------------------------
def write_gds(path, shapes, child_boxes=(), child_offset=(0, 0), top="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell(top)
    for name, shape in shapes:
        layer = layout.layer(*LAYERS[name])
        if isinstance(shape, db.Polygon):
            top_cell.shapes(layer).insert(shape)
        elif isinstance(shape[0], str):
            text, x, y = shape
            top_cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        else:
            top_cell.shapes(layer).insert(db.DBox(*shape))
    if child_boxes:
        child = layout.create_cell("child")
        for name, box in child_boxes:
            child.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
        top_cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_offset))))
    layout.write(str(path))
    return str(path)


def results(tmp_path, shapes, **options):
    path = write_gds(tmp_path / "case.gds", shapes, **options)
    return {result.name: result for result in check_rules.check(path)}


def figure(result, pattern):
    return float(re.search(pattern, result.figure)[1])


def farthest(result):
    return figure(result, r"farthest N\+ ([\d.]+) um")


def closest(result):
    return figure(result, r"closest ([\d.]+) um")


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("reach, violations", [(19.99, 0), (20.01, 1)])
def test_nplus_straight_from_tie(tmp_path, reach, violations):
    nplus = [("Activ.drawing", (3, 0, 1 + reach, 1))]
    lu_b = results(tmp_path, TIE + nplus + METAL)["lu_b"]
    assert lu_b.violations == violations
    assert farthest(lu_b) == pytest.approx(reach, abs=0.015)


@pytest.mark.parametrize("offset, violations", [(14.07, 0), (14.21, 1)])
def test_nplus_diagonal_from_tie(tmp_path, offset, violations):
    corner = 1 + offset
    nplus = [("Activ.drawing", (corner - 0.5, corner - 0.5, corner, corner))]
    lu_b = results(tmp_path, TIE + nplus + METAL)["lu_b"]
    assert lu_b.violations == violations
    assert farthest(lu_b) == pytest.approx(offset * 2**0.5, abs=0.015)


def test_nplus_in_nwell_not_counted(tmp_path):
    far = [("Activ.drawing", (30, 0, 31, 1)), ("NWell.drawing", (28, -2, 33, 3))]
    lu_b = results(tmp_path, CLEAN + far)["lu_b"]
    assert lu_b.violations == 0
    assert farthest(lu_b) == pytest.approx(3.0, abs=0.015)
    assert "1 N+ areas" in lu_b.figure


def test_pplus_in_nwell_is_no_tie(tmp_path):
    pmos = [("Activ.drawing", (-2, 0, -1, 1)), ("pSD.drawing", (-2.5, -0.5, -0.5, 1.5)),
            ("NWell.drawing", (-4, -2, -0.3, 3))]
    boxes = [("Activ.drawing", (30, 0, 31, 1)), ("pSD.drawing", (29.5, -0.5, 31.5, 1.5))]
    lu_b = results(tmp_path, boxes + pmos + NPLUS + METAL)["lu_b"]
    assert lu_b.violations == 1
    assert farthest(lu_b) == pytest.approx(27.0, abs=0.015)


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_nplus_is_reported(tmp_path, order):
    near = ("Activ.drawing", (3, 0, 6, 1))
    far = ("Activ.drawing", (3, 10, 4, 11))
    lu_b = results(tmp_path, TIE + [near, far][::order] + METAL)["lu_b"]
    assert lu_b.violations == 0
    assert farthest(lu_b) == pytest.approx((3**2 + 10**2) ** 0.5, abs=0.015)


@pytest.mark.parametrize("order", [1, -1])
def test_failing_nplus_counted_once(tmp_path, order):
    near = ("Activ.drawing", (3, 0, 6, 1))
    far = ("Activ.drawing", (3, 30, 4, 31))
    lu_b = results(tmp_path, TIE + [near, far][::order] + METAL)["lu_b"]
    assert lu_b.violations == 1
    assert farthest(lu_b) == pytest.approx((3**2 + 30**2) ** 0.5, abs=0.015)


def guard_ring(outer, inner):
    ring = db.Region(db.Box(*[round(1000 * value) for value in outer]))
    ring -= db.Region(db.Box(*[round(1000 * value) for value in inner]))
    return [(layer, polygon) for polygon in ring.each() for layer in ("Activ.drawing", "pSD.drawing")]


def test_nplus_inside_guard_ring(tmp_path):
    ring = guard_ring((0, 0, 6, 3), (0.3, 0.3, 5.7, 2.7))
    nplus = [("Activ.drawing", (1, 1, 5, 2))]
    lu_b = results(tmp_path, ring + nplus + METAL)["lu_b"]
    assert lu_b.violations == 0
    assert farthest(lu_b) == pytest.approx(1.2, abs=0.015)


def test_guard_ring_reaches_not_across_its_hole(tmp_path):
    ring = guard_ring((0, 0, 60, 60), (1, 1, 59, 59))
    nplus = [("Activ.drawing", (29, 29, 31, 31))]
    lu_b = results(tmp_path, ring + nplus + METAL)["lu_b"]
    assert lu_b.violations == 1
    assert farthest(lu_b) == pytest.approx(29.0, abs=0.015)


def test_tie_in_subcell_is_flattened(tmp_path):
    nplus = [("Activ.drawing", (42, 0, 60, 1))]
    lu_b = results(tmp_path, nplus + METAL, child_boxes=TIE, child_offset=(40, 0))["lu_b"]
    assert lu_b.violations == 0
    assert farthest(lu_b) == pytest.approx(19.0, abs=0.015)


def test_no_tie_fails(tmp_path):
    lu_b = results(tmp_path, NPLUS + METAL)["lu_b"]
    assert lu_b.violations == 1
    assert "no substrate tie" in lu_b.figure


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def line_pair(rule, width, space, run, narrow=None):
    if narrow is None:
        narrow = 2.0 if rule.layer == "TopMetal2" else 0.2
    layer = f"{rule.layer}.drawing"
    length = 2 * rule.run + 10
    wide = (layer, (0, 0, length, width))
    beside = (layer, (5, width + space, 5 + run, width + space + narrow))
    return [wide, beside]


CASES = {
    "too close":        (0.01, -0.01, 0.01, 1),
    "space at limit":   (0.01,  0.0,  0.01, 0),
    "run at limit":     (0.01, -0.01, 0.0,  0),
    "width at limit":   (0.0,  -0.01, 0.01, 0),
}


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("name", RULES)
def test_wide_space_limits(tmp_path, name, case):
    rule = RULES[name]
    extra_width, extra_space, extra_run, violations = CASES[case]
    space = rule.space + extra_space
    boxes = line_pair(rule, rule.width + extra_width, space, rule.run + extra_run)
    result = results(tmp_path, CLEAN + boxes)[name]
    assert result.violations == violations
    if extra_width and extra_run:
        assert closest(result) == pytest.approx(space, abs=1e-6)


def test_two_wide_lines_counted_once(tmp_path):
    rule = RULES["wide_space_metal2"]
    boxes = line_pair(rule, 0.40, 0.23, 10, narrow=0.40)
    result = results(tmp_path, CLEAN + boxes)[rule.name]
    assert result.violations == 1
    assert closest(result) == pytest.approx(0.23, abs=1e-6)


def test_vertical_lines(tmp_path):
    rule = RULES["wide_space_metal3"]
    boxes = [(layer, (y1, x1, y2, x2)) for layer, (x1, y1, x2, y2) in line_pair(rule, 0.40, 0.23, 1.01)]
    assert results(tmp_path, CLEAN + boxes)[rule.name].violations == 1


def test_narrow_lines_not_judged(tmp_path):
    boxes = [("Metal4.drawing", (0, 0, 20, 0.39)), ("Metal4.drawing", (0, 0.59, 20, 0.98))]
    result = results(tmp_path, CLEAN + boxes)["wide_space_metal4"]
    assert result.violations == 0
    assert "no Metal4 line wider than" in result.figure


def test_stubs_off_wide_line_not_judged(tmp_path):
    boxes = [("Metal1.drawing", (0, 0, 20, 1)), ("Metal1.drawing", (5, 1, 5.2, 5)),
             ("Metal1.drawing", (5.3, 1, 5.5, 5))]
    assert results(tmp_path, CLEAN + boxes)["wide_space_metal1"].violations == 0


@pytest.mark.parametrize("spaces", [(0.25, 0.30), (0.30, 0.25)])
def test_closest_neighbour_is_reported(tmp_path, spaces):
    above, below = spaces
    boxes = [("Metal5.drawing", (0, 0, 20, 1)),
             ("Metal5.drawing", (5, 1 + above, 10, 1.2 + above)),
             ("Metal5.drawing", (5, -0.2 - below, 10, -below))]
    result = results(tmp_path, CLEAN + boxes)["wide_space_metal5"]
    assert result.violations == 0
    assert closest(result) == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("spaces", [(0.20, 0.23), (0.23, 0.20)])
def test_every_close_neighbour_is_counted(tmp_path, spaces):
    above, below = spaces
    boxes = [("Metal2.drawing", (0, 0, 20, 1)),
             ("Metal2.drawing", (5, 1 + above, 10, 1.2 + above)),
             ("Metal2.drawing", (5, -0.2 - below, 10, -below))]
    result = results(tmp_path, CLEAN + boxes)["wide_space_metal2"]
    assert result.violations == 2
    assert closest(result) == pytest.approx(0.20, abs=1e-6)


# ----------------------------------------------------------------------------
# Exit status
# ----------------------------------------------------------------------------
def test_clean_layout_passes(tmp_path, capsys):
    path = write_gds(tmp_path / "clean.gds", CLEAN)
    assert check_rules.main([path]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + len(check_rules.SPACING_RULES)
    assert all(" 0 violations, " in line for line in lines)


def test_violation_fails(tmp_path):
    boxes = line_pair(RULES["wide_space_topmetal2"], 5.01, 4.99, 50.01)
    assert check_rules.main([write_gds(tmp_path / "close.gds", CLEAN + boxes)]) == 1


def test_missing_file_fails(tmp_path):
    assert check_rules.main([str(tmp_path / "missing.gds")]) == 2


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    assert check_rules.main([str(path)]) == 2


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", CLEAN + [("Metal2.drawing", (0, 2 * k, 1, 2 * k + 1))
                                                      for k in range(50)])
    data = open(path, "rb").read()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    assert check_rules.main([str(cut)]) == 2


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "clean.gds", CLEAN)
    assert check_rules.main([path, "--top", "gilbert_core"]) == 2
    assert check_rules.main([path, "--top", "core"]) == 0


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["Metal1.drawing"])).insert(db.Box(0, 0, 200, 2000))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert check_rules.main([path]) == 2


def test_no_nplus_passes_with_ties(tmp_path, capsys):
    assert check_rules.main([write_gds(tmp_path / "case.gds", TIE + METAL)]) == 0
    assert "lu_b: 0 violations, no N+ area outside an NWell, 1 ties" in capsys.readouterr().out


def test_no_active_fails(tmp_path, capsys):
    assert check_rules.main([write_gds(tmp_path / "case.gds", METAL)]) == 2
    assert "lu_b: cannot run" in capsys.readouterr().out


def test_no_metal_fails(tmp_path, capsys):
    assert check_rules.main([write_gds(tmp_path / "case.gds", TIE + NPLUS)]) == 2
    assert "wide_space: cannot run" in capsys.readouterr().out


def test_missing_layer_map_fails(tmp_path):
    path = write_gds(tmp_path / "clean.gds", CLEAN)
    assert check_rules.main([path, "--pdk-root", str(tmp_path / "nokit")]) == 2


def test_command_line_exit_status(tmp_path):
    script = os.path.join(LAYOUT_DIR, "check_rules.py")
    path = write_gds(tmp_path / "far.gds", TIE + [("Activ.drawing", (3, 0, 22, 1))] + METAL)
    run = subprocess.run([sys.executable, script, path], capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.startswith("lu_b: 1 violations, farthest N+ ")


# ----------------------------------------------------------------------------
# Current and resistance of labelled paths
# ----------------------------------------------------------------------------
CUT       = 0.19
CUT_PITCH = 0.41
COLUMNS   = 30
PAD_W     = 12.6
BUS_Y     = 10.0
BUS_W     = 5.0
CUTS      = (150, 150, 150, 150)


def cut_array(layer, x, y, count, columns=COLUMNS):
    """count cuts in rows of up to columns, the first row's left cut at x, y."""
    return [(f"{layer}.drawing", (x + (k % columns) * CUT_PITCH, y + (k // columns) * CUT_PITCH,
                                  x + (k % columns) * CUT_PITCH + CUT, y + (k // columns) * CUT_PITCH + CUT))
            for k in range(count)]


def path_stack(name, x, cuts=CUTS, riser_w=PAD_W):
    """One labelled path: contacts and Via1 under pads, a Metal3 riser from
    y = 0 up onto a Metal4 bus, Via2 at its foot and Via3 on the bus."""
    contacts, via1, via2, via3 = cuts
    left = x - PAD_W / 2
    columns = min(COLUMNS, int((riser_w - 0.1 + 0.22) / CUT_PITCH))
    shapes = [("Metal1.drawing", (left, -6, left + PAD_W, -2)), ("Metal2.drawing", (left, -6, left + PAD_W, 2)),
              ("Metal3.drawing", (x - riser_w / 2, 0, x + riser_w / 2, BUS_Y + 1.0)),
              ("Metal3.text", (name, x, 5.0))]
    start = lambda count: x - ((count - 1) * CUT_PITCH + CUT) / 2  # noqa: E731
    shapes += cut_array("Cont", start(COLUMNS), -5.9, contacts)
    shapes += cut_array("Via1", start(COLUMNS), -3.9, via1)
    shapes += cut_array("Via2", start(columns), 0.05, via2, columns)
    shapes += cut_array("Via3", start(columns), BUS_Y - 1.9, via3, columns)
    return shapes


def bus(x1, x2, pins=()):
    shapes = [("Metal4.drawing", (x1, BUS_Y - 2.0, x2, BUS_Y - 2.0 + BUS_W))]
    return shapes + [("Metal4.text", (pin, x, BUS_Y)) for pin, x in pins]


NETLIST = os.path.join(os.path.dirname(__file__), "cases", "currents_cells.spice")
STAMP   = f"# stamp {stamp(open(NETLIST).read())}\n"


def table(tmp_path, currents, name="currents.txt"):
    path = tmp_path / name
    path.write_text(STAMP + "# path current_ma\n" + "".join(f"{key} {value}\n" for key, value in currents.items()))
    return str(path)


def current_results(tmp_path, shapes, currents):
    gds = write_gds(tmp_path / "paths.gds", CLEAN + shapes)
    return {result.name: result
            for result in check_rules.check(gds, currents=table(tmp_path, currents), netlist=NETLIST)}


def stack_ohm(cuts):
    """Hand count of path_stack with full rows: each cut group in parallel,
    each line's squares between the centres of the cut groups at its ends."""
    contacts, via1, via2, via3 = cuts
    centre = lambda y, count: y + ((count - 1) // COLUMNS * CUT_PITCH + CUT) / 2  # noqa: E731
    lines = (0.110 * (centre(-3.9, via1) - centre(-5.9, contacts))
             + 0.088 * (centre(0.05, via2) - centre(-3.9, via1))
             + 0.088 * (centre(BUS_Y - 1.9, via3) - centre(0.05, via2))) / PAD_W
    return 17.0 / contacts + 9.0 / via1 + 9.0 / via2 + 9.0 / via3 + lines


@pytest.mark.parametrize("current, violations", [(4.7, 0), (4.9, 1)])
def test_resistor_body_and_head(tmp_path, current, violations):
    # A 4 um rppd body carries 4.8 mA; its head contacts count for current only
    resistor = [("GatPoly.drawing", (-7, -6.2, 7, -3.8)), ("PolyRes.drawing", (-2, -9, 2, -6.2))]
    shapes = path_stack("RL1.bottom", 0) + path_stack("M3.drain", 20) + bus(-7, 27) + resistor
    results = current_results(tmp_path, shapes, {"RL1.bottom": -current, "M3.drain": current})
    assert results["current_lines"].violations == violations
    assert f"worst RL1.bottom rppd 4.00 um at {current:.3f} mA" in results["current_lines"].figure
    expected = stack_ohm(CUTS) - 17.0 / CUTS[0] + 0.088 * 20 / BUS_W
    assert ohm(results["resistance_rl1_bottom"]) == pytest.approx(expected, rel=2e-3)


def ohm(result):
    return figure(result, r"([\d.]+) ohm")


@pytest.mark.parametrize("via2, violations", [(1, 1), (2, 0)])
def test_single_cut_over_its_current(tmp_path, via2, violations):
    shapes = path_stack("M1.source", 0, cuts=(150, 150, via2, 150)) + bus(-7, 7, [("src_p", 0)])
    cuts = current_results(tmp_path, shapes, {"M1.source": -0.5, "src_p": 0.5})["current_cuts"]
    assert cuts.violations == violations
    assert f"worst M1.source {via2} Via2 at {0.5 / via2:.3f} mA" in cuts.figure


@pytest.mark.parametrize("width, violations", [(1.01, 0), (0.99, 1)])
def test_riser_width_against_its_current(tmp_path, width, violations):
    shapes = path_stack("M1.source", 0, cuts=(150, 150, 6, 6), riser_w=width) + bus(-7, 7, [("src_p", 0)])
    lines = current_results(tmp_path, shapes, {"M1.source": -2.0, "src_p": 2.0})["current_lines"]
    assert lines.violations == violations
    assert f"worst M1.source Metal3 {width:.2f} um at 2.000 mA" in lines.figure


@pytest.mark.parametrize("width, violations", [(0.36, 0), (0.30, 1)])
def test_narrow_bus_against_its_current(tmp_path, width, violations):
    # 0.65 mA: 0.72 mA is allowed on 0.36 um of Metal4, 0.6 mA on 0.3 um
    shapes = [shape for shape in path_stack("M1.source", 0) if not shape[0].startswith("Via3")]
    shapes += cut_array("Via3", -6.04, BUS_Y - 2.0 + (width - CUT) / 2, COLUMNS)
    shapes += [("Metal4.drawing", (-7, BUS_Y - 2.0, 17, BUS_Y - 2.0 + width)),
               ("Metal4.text", ("src_p", 16.9, BUS_Y - 2.0 + width / 2))]
    lines = current_results(tmp_path, shapes, {"M1.source": -0.65, "src_p": 0.65})["current_lines"]
    assert lines.violations == violations
    assert f"worst Metal4 bus of M1.source {width:.2f} um at 0.650 mA" in lines.figure


@pytest.mark.parametrize("path, target, limit", [("M1.source", "src_p", 0.5), ("RL1.bottom", "M3.drain", 1.0)])
@pytest.mark.parametrize("margin, violations", [(0.96, 0), (1.04, 1)])
def test_resistance_budget(tmp_path, path, target, limit, margin, violations):
    # Contacts that put the hand count, with the bus up to the drain's tap or
    # the pin's label, at margin times the limit
    distance = 20 if "." in target else 5
    bus_ohm = 0.088 * distance / BUS_W
    spare = limit * margin - stack_ohm(CUTS) - bus_ohm
    contacts = round(17.0 / (17.0 / CUTS[0] + spare))
    expected = stack_ohm((contacts, *CUTS[1:])) + bus_ohm
    shapes = path_stack(path, 0, cuts=(contacts, *CUTS[1:])) + bus(-7, 27)
    if "." in target:
        shapes += path_stack(target, distance)
    else:
        shapes += [("Metal4.text", (target, distance, BUS_Y))]
    name = "resistance_" + path.replace(".", "_").lower()
    result = current_results(tmp_path, shapes, {path: -1.0, target: 1.0})[name]
    assert ohm(result) == pytest.approx(expected, rel=2e-3)
    assert result.violations == violations
    assert (expected > limit) == bool(violations)


def test_drain_budget_ignores_pin(tmp_path):
    # The IF pin takes a trace of current; the drain node is the quad's tap
    shapes = path_stack("RL1.bottom", 0) + path_stack("M3.drain", 20) + bus(-7, 47, [("if_p", 46)])
    currents = {"RL1.bottom": -1.0, "M3.drain": 0.999, "if_p": 0.001}
    result = current_results(tmp_path, shapes, currents)["resistance_rl1_bottom"]
    assert "to M3.drain" in result.figure


def test_bus_resistance_counted(tmp_path):
    # 20 um of a 5 um bus: 4 squares, 0.352 ohm on top of the stack
    shapes = path_stack("M1.source", 0) + bus(-7, 21, [("src_p", 20)])
    result = current_results(tmp_path, shapes, {"M1.source": -2.0, "src_p": 2.0})["resistance_m1_source"]
    assert ohm(result) == pytest.approx(stack_ohm(CUTS) + 0.088 * 20 / 5, rel=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_farther_unit_sets_the_resistance(tmp_path, order):
    # Two units share 2 mA; the far one sees 20 um of bus at 1 mA more
    positions = [0, 20][::order]
    shapes = sum((path_stack("M1.source", x) for x in positions), []) + bus(-7, 27, [("src_p", 0)])
    result = current_results(tmp_path, shapes, {"M1.source": -2.0, "src_p": 2.0})["resistance_m1_source"]
    expected = (1.0 * stack_ohm(CUTS) + 1.0 * 0.088 * 20 / 5) / 2.0
    assert ohm(result) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cut_is_reported(tmp_path, order):
    names = ["M3.source", "M4.source"][::order]
    cuts = (150, 150, 1, 150)
    shapes = path_stack(names[0], 0, cuts=cuts) + path_stack(names[1], 20, cuts=cuts) + bus(-7, 27, [("drain_p", 10)])
    currents = {"M3.source": -0.30, "M4.source": -0.35, "drain_p": 0.65}
    cuts = current_results(tmp_path, shapes, currents)["current_cuts"]
    assert cuts.violations == 0
    assert "worst M4.source 1 Via2 at 0.350 mA, 88 %" in cuts.figure


BUDGETED = {"M1.source": "src_p", "M2.source": "src_n", "RL1.bottom": "M3.drain", "RL2.bottom": "M4.drain"}
GOOD_TABLE = "".join(f"{path} -1.0\n{target} 1.0\n" for path, target in BUDGETED.items())


def paths_main(tmp_path, currents_text, netlist=NETLIST):
    shapes = []
    for index, (path, target) in enumerate(BUDGETED.items()):
        x = 40 * index
        shapes += path_stack(path, x) + bus(x - 7, x + 27)
        if "." in target:
            shapes += path_stack(target, x + 20)
        else:
            shapes += [("Metal4.text", (target, x + 5, BUS_Y))]
    gds = write_gds(tmp_path / "paths.gds", CLEAN + shapes)
    path = tmp_path / "currents.txt"
    if currents_text is not None:
        path.write_text(currents_text)
    return check_rules.main([gds, "--currents", str(path)] + (["--netlist", netlist] if netlist else []))


def test_table_passes(tmp_path, capsys):
    assert paths_main(tmp_path, "# generated\n" + STAMP + GOOD_TABLE) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + len(check_rules.SPACING_RULES) + 2 + len(BUDGETED)
    assert all(" 0 violations, " in line for line in lines)
    assert any(line.startswith("resistance_rl2_bottom: ") for line in lines)


@pytest.mark.parametrize("text", [
    None, "", "# no currents\n", STAMP,
    GOOD_TABLE + "M1.source -1.0\n",
    GOOD_TABLE.replace("M1.source -1.0", "M1.source -1.0 mA"),
    GOOD_TABLE.replace("M1.source -1.0", "M1.source minus"),
    GOOD_TABLE.replace("M1.source -1.0", "M1.source nan"),
    GOOD_TABLE.replace("M1.source -1.0", "M1 source -1.0"),
    GOOD_TABLE.replace("M1.source -1.0", "M1.source -2.0"),
    GOOD_TABLE.replace("RL2.bottom -1.0\n", ""),
    GOOD_TABLE + "M3.drain 1.0\n",
    GOOD_TABLE + "vdda 1.0\n",
])
def test_bad_table_fails(tmp_path, text):
    assert paths_main(tmp_path, text if text is None else STAMP + text) == 2


def test_riser_holding_two_paths_fails(tmp_path):
    shapes = path_stack("M1.source", 0) + [("Metal3.text", ("M2.source", 0, 3.0))] + bus(-7, 7, [("src_p", 0)])
    gds = write_gds(tmp_path / "paths.gds", CLEAN + shapes)
    currents = table(tmp_path, {"M1.source": -1.0, "M2.source": -1.0, "src_p": 2.0})
    with pytest.raises(check_rules.CheckError, match="holds the labels"):
        check_rules.check(gds, currents=currents, netlist=NETLIST)


# ----------------------------------------------------------------------------
# Stamp of the netlist behind the current table
# ----------------------------------------------------------------------------
def refused(tmp_path, capsys, text, netlist=NETLIST):
    assert paths_main(tmp_path, text, netlist) == 2
    return capsys.readouterr().err


@pytest.mark.parametrize("old, new", [
    ("X8 if_n vdda vss rppd l=2.87u w=8u", "X8 if_n vdda vss rppd l=2.87u w=7u"),
    ("C0 src_p vss 3f", "C0 src_p vss 4f"),
])
def test_table_from_another_netlist_fails(tmp_path, capsys, old, new):
    other = tmp_path / "other.spice"
    other.write_text(open(NETLIST).read().replace(old, new))
    stale = f"# stamp {stamp(other.read_text())}\n"
    assert stale != STAMP
    assert "written from another netlist" in refused(tmp_path, capsys, stale + GOOD_TABLE)
    assert paths_main(tmp_path, stale + GOOD_TABLE, str(other)) == 0


def test_stale_table_fails(tmp_path, capsys):
    # Written from the same cells with RL2 7 um wide
    stale = open(os.path.join(os.path.dirname(NETLIST), "currents_stale.txt")).read()
    assert "(stamp 1e30196964e55f4a, not 7085e009afa51e4d)" in refused(tmp_path, capsys, stale)
    narrow = tmp_path / "narrow.spice"
    narrow.write_text(open(NETLIST).read().replace(
        "X8 if_n vdda vss rppd l=2.87u w=8u", "X8 if_n vdda vss rppd l=2.87u w=7u"))
    assert paths_main(tmp_path, stale, str(narrow)) == 0


def test_table_without_stamp_fails(tmp_path, capsys):
    assert "no stamp" in refused(tmp_path, capsys, "# generated\n" + GOOD_TABLE)


@pytest.mark.parametrize("line", [
    "# stamp\n", "# stamp cb75f89a1649c77\n", "# stamp cb75f89a1649c77e0\n", "# stamp cb75f89a1649c77g\n",
    "# stamp CB75F89A1649C77E\n", "# stamp cb75f89a 1649c77e\n", STAMP + STAMP,
])
def test_garbled_stamp_fails(tmp_path, capsys, line):
    assert "garbled stamp" in refused(tmp_path, capsys, line + GOOD_TABLE)


def test_table_without_netlist_fails(tmp_path, capsys):
    assert "--netlist" in refused(tmp_path, capsys, STAMP + GOOD_TABLE, netlist=None)


def test_netlist_without_table_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "paths.gds", CLEAN)
    assert check_rules.main([gds, "--netlist", NETLIST]) == 2
    assert "--currents" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert "no such file" in refused(tmp_path, capsys, STAMP + GOOD_TABLE, netlist=str(tmp_path / "none.spice"))


def test_netlist_without_core_fails(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b\nX0 a b vss rppd l=2.87u w=8u\n.ends\n")
    assert "no subcircuit gilbert_core" in refused(tmp_path, capsys, STAMP + GOOD_TABLE, netlist=str(other))
