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


def test_no_nplus_fails(tmp_path, capsys):
    assert check_rules.main([write_gds(tmp_path / "case.gds", TIE + METAL)]) == 2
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
