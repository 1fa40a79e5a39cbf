# ============================================================================
# test_sweeps.py   records of the two-tone sweeps and the Cp plot
# ============================================================================
import math
import os
import re

import pytest

import plot_sweep
import sweeps
from sweeps import SweepError

CASES = os.path.join(os.path.dirname(__file__), "cases")
LEVELS = [-35, -30, -25, -20, -15]
COMMAND = ("$ signoff sim signoff/downmixer.toml im3 --corner tt "
           "--at prf=-35,-30,-25,-20,-15 -j 2 --out build/signoff/im3_levels")


def case(name):
    return open(os.path.join(CASES, name)).read()


def level_line(level, slopes, intercepts):
    """One printout line whose tone grows 1:1 and whose IM3 product grows at the given slope."""
    words = []
    for label in ("cp", "nocp"):
        tone_dbv = level - 20
        product_dbv = slopes[label] * level - 20 + (1 - slopes[label]) * intercepts[label]
        im3 = product_dbv - tone_dbv
        millivolts = 1e3 * 10 ** (tone_dbv / 20)
        words += [f"im3_{label}_dbc={im3:.5g}", f"iip3_{label}_dbm={level - im3 / 2:.5g}",
                  f"oip3_{label}_dbm=-10", f"cg_{label}_db=2", f"if_{label}_mv={millivolts:.5g}"]
    return f"im3 tt prf={float(level)}: " + ", ".join(words)


def level_log(slopes=None, intercepts=None, status=0, replace=None):
    slopes = slopes or {"cp": 3, "nocp": 3}
    intercepts = intercepts or {"cp": -2, "nocp": -5}
    lines = [COMMAND, "commit 1234abc"]
    lines += [level_line(level, slopes, intercepts) for level in LEVELS]
    lines += ["row im3_with_cp, measured on the schematic: -60 dBc (no limit) at tt prf=-35.0",
              "Not a sign-off. Schematic of bias_gen, gilbert_core; runs in build/signoff/im3_levels/spec",
              f"exit status {status}"]
    text = "\n".join(lines) + "\n"
    for old, new in (replace or {}).items():
        text = text.replace(old, new)
    return text


def fits_of(text):
    log = sweeps.read_log(text)
    corners, swept, values = sweeps.requested(log["command"])
    return sweeps.levels_table(sweeps.parse(log["printout"]), corners, swept, values)


# ----------------------------------------------------------------------------
# Level sweep slopes
# ----------------------------------------------------------------------------
def test_third_order_slopes_read_three_and_one():
    lines, fits = fits_of(level_log())
    for label in ("cp", "nocp"):
        assert fits[label]["tone"] == pytest.approx(1, abs=0.005)
        assert fits[label]["im3"] == pytest.approx(3, abs=0.005)
    text = "\n".join(lines)
    assert "| Wanted tone slope |    1.00 |       1.00 |" in text
    assert "| IM3 product slope |    3.00 |       3.00 |" in text
    assert "| IM3 slope less 3  |   +0.00 |      +0.00 |" in text


@pytest.mark.parametrize("cp, nocp", [(2, 3), (3, 2)])
def test_second_order_slope_reads_two(cp, nocp):
    _, fits = fits_of(level_log(slopes={"cp": cp, "nocp": nocp}))
    assert fits["cp"]["im3"] == pytest.approx(cp, abs=0.005)
    assert fits["nocp"]["im3"] == pytest.approx(nocp, abs=0.005)
    assert fits["cp"]["tone"] == pytest.approx(1, abs=0.005)


def test_fitted_intercept_known_answer():
    _, fits = fits_of(level_log(slopes={"cp": 3, "nocp": 2.6}, intercepts={"cp": -2, "nocp": 4}))
    assert fits["cp"]["iip3"] == pytest.approx(-2, abs=0.02)
    assert fits["nocp"]["iip3"] == pytest.approx(4, abs=0.02)


def test_level_table_known_answer():
    lines, _ = fits_of(level_log())
    row = next(line for line in lines if line.startswith("| -30    |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1:6] == ["3.162", "-50.00", "-106.00", "3.00", "-2.00"]
    assert cells[6:11] == ["3.162", "-50.00", "-100.00", "3.00", "-5.00"]


@pytest.mark.parametrize("cp, nocp", [(2, 3), (3, 2)])
def test_step_slopes_known_answer(cp, nocp):
    lines, _ = fits_of(level_log(slopes={"cp": cp, "nocp": nocp}))
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines
            if re.match(r"\| -\d", line)]
    assert [row[4] for row in rows] == ["-"] + [f"{cp:.2f}"] * 4
    assert [row[9] for row in rows] == ["-"] + [f"{nocp:.2f}"] * 4


def test_fit_known_answer():
    slope, offset = sweeps.fit([0, 1, 2, 3], [1, 3.1, 4.9, 7])
    assert slope == pytest.approx(1.98)
    assert offset == pytest.approx(1.03)


def test_fit_of_one_level_fails():
    with pytest.raises(SweepError):
        sweeps.fit([-30, -30], [1, 2])


# ----------------------------------------------------------------------------
# Missing and garbled printout
# ----------------------------------------------------------------------------
def test_level_that_failed_fails():
    failed = "im3 tt prf=-20.0: the command of bench im3 exited with 1: im3: ngspice failed"
    text = level_log()
    text = text.replace(next(line for line in text.splitlines() if line.startswith("im3 tt prf=-20.0")), failed)
    record, whole = sweeps.record("levels", text, "im3_levels.txt")
    assert not whole
    assert "No table: tt prf=-20: the command of bench im3 exited with 1" in record
    assert failed in record
    assert "Wanted tone slope" not in record


def test_missing_level_fails():
    text = "\n".join(line for line in level_log().splitlines() if not line.startswith("im3 tt prf=-25.0"))
    record, whole = sweeps.record("levels", text, "im3_levels.txt")
    assert not whole
    assert "tt prf=-25: no line in the printout" in record


def test_missing_figure_fails():
    record, whole = sweeps.record("levels", level_log(replace={", if_nocp_mv=": ", ifnocp="}), "im3_levels.txt")
    assert not whole
    assert "no value of if_nocp_mv" in record


def test_garbled_number_fails():
    text = level_log()
    line = next(line for line in text.splitlines() if line.startswith("im3 tt prf=-30.0"))
    record, whole = sweeps.record("levels", text.replace(line, line.replace("=-10", "=-1O", 1)), "x.txt")
    assert not whole
    assert "No table: tt prf=-30" in record


def test_signoff_failure_fails_with_table():
    record, whole = sweeps.record("levels", level_log(status=1), "im3_levels.txt")
    assert not whole
    assert "IM3 product slope" in record
    assert "signoff exited with status 1." in record


@pytest.mark.parametrize("text", ["", "im3 tt prf=-30.0: im3_cp_dbc=-50\n",
                                  level_log().replace("exit status 0", "exit status"),
                                  level_log().replace("commit 1234abc\n", "")])
def test_garbled_log_fails(text):
    with pytest.raises(SweepError):
        sweeps.record("levels", text, "im3_levels.txt")


def test_printout_without_netlists_fails():
    text = "\n".join(line for line in level_log().splitlines() if not line.startswith("Not a sign-off"))
    record, whole = sweeps.record("levels", text, "im3_levels.txt")
    assert not whole
    assert "no line naming the netlists" in record


def test_twice_printed_level_fails():
    text = level_log()
    line = next(line for line in text.splitlines() if line.startswith("im3 tt prf=-30.0"))
    with pytest.raises(SweepError):
        sweeps.parse([line, line])


@pytest.mark.parametrize("expected", ["-35,-30,-25,-20", "-35,-30,-25,-20,-10", "tt"])
def test_other_points_than_expected_fail(expected):
    record, whole = sweeps.record("levels", level_log(), "im3_levels.txt", expected)
    assert not whole
    assert "No table" in record


def test_main_writes_record(tmp_path):
    log = tmp_path / "im3_levels.log"
    log.write_text(level_log())
    path = tmp_path / "im3_levels.txt"
    assert sweeps.main(["levels", str(log), str(path), "--expect", "-35,-30,-25,-20,-15"]) == 0
    text = path.read_text()
    assert text.startswith("# im3_levels.txt   generated by make im3-levels")
    assert COMMAND in text and "exit status 0" in text
    assert sweeps.read_record(text)["commit"] == "1234abc"


def test_main_fails_on_missing_log(tmp_path):
    assert sweeps.main(["levels", str(tmp_path / "absent.log"), str(tmp_path / "x.txt")]) == 1
    assert not (tmp_path / "x.txt").exists()


# ----------------------------------------------------------------------------
# Cp sweep and its plot
# ----------------------------------------------------------------------------
def test_cp_sweep_sample():
    record, whole = sweeps.record("cp", case("cp_sweep.log"), "cp_sweep.txt", "0,0.15,0.5,1.0,1.5")
    assert whole
    assert "| 1     |  -57.60 |    -1.20 |    -8.90 |  1.60 |      12.10 |" in record
    assert "| 0.15  |  -53.30 |    -3.35 |   -10.10 |  2.50 |      13.40 |" in record


def test_cp_sweep_without_a_value_fails():
    text = case("cp_sweep.log").replace("cg_cp_db=1.6, ", "")
    record, whole = sweeps.record("cp", text, "cp_sweep.txt")
    assert not whole
    assert "tt cp_pf=1: no value of cg_cp_db" in record


def test_plot_series_from_record():
    record, _ = sweeps.record("cp", case("cp_sweep.log"), "cp_sweep.txt")
    data = plot_sweep.series(record)
    assert data["cp_pf"] == [0, 0.15, 0.5, 1.0, 1.5]
    assert data["iip3_cp_dbm"] == [-3.95, -3.35, -2.5, -1.2, -0.1]
    assert data["oip3_cp_dbm"][0] == -10.8
    assert data["cg_cp_db"][-1] == 0.7
    assert data["source"] == "schematic"


def test_plot_of_record_without_printout_fails():
    with pytest.raises(SweepError):
        plot_sweep.series("# cp_sweep.txt\n\n## 1. Table\n")


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
def test_corners_sample():
    record, whole = sweeps.record("corners", case("im3_corners.log"), "im3_corners.txt", "tt,ss_cold,ff_hot")
    assert whole
    assert "| ss_cold |          -50.80 |    -4.60 |   -12.30 |             -48.20 |    -5.90 |   -13.00 |" \
        "                  -92.30 |" in record
    assert "The lowest IIP3 with Cp is -4.60 dBm, at ss_cold." in record
    assert "The lowest IIP3 without Cp is -5.90 dBm, at ss_cold." in record


def test_corner_missing_fails():
    text = "\n".join(line for line in case("im3_corners.log").splitlines() if not line.startswith("im3 ff_hot"))
    record, whole = sweeps.record("corners", text, "im3_corners.txt")
    assert not whole
    assert "ff_hot: no line in the printout" in record


@pytest.mark.parametrize("values, corner", [({"tt": -2.0, "ss_cold": -4.5}, "ss_cold"),
                                            ({"tt": -4.5, "ss_cold": -2.0}, "tt")])
def test_lowest_in_both_orders(values, corner):
    assert sweeps.lowest(values) == (corner, -4.5)
    assert sweeps.lowest(dict(reversed(list(values.items())))) == (corner, -4.5)


def test_dbv_known_answer():
    assert sweeps.dbv(1000) == pytest.approx(0)
    assert sweeps.dbv(10) == pytest.approx(-40)
    assert math.isclose(sweeps.dbv(2000), 6.0206, abs_tol=1e-4)


def test_corner_without_floor_fails():
    text = case("im3_corners.log").replace(", im3_floor_dbc=-97.0", "")
    record, whole = sweeps.record("corners", text, "im3_corners.txt")
    assert not whole
    assert "ff_hot: no value of im3_floor_dbc" in record


def test_source_names_every_extracted_cell():
    text = case("im3_corners.log").replace(
        "Schematic of bias_gen, input_network, gilbert_core, power_detector, strongarm and 2 more",
        "Schematic of bias_gen, power_detector, strongarm")
    record, _ = sweeps.record("corners", text, "im3_corners.txt")
    assert ("Source: ngspice on transistors, schematic of bias_gen, power_detector, strongarm, "
            "and gilbert_core and input_network from their extracted layouts.") in record


# ----------------------------------------------------------------------------
# Tones held at the specification's
# ----------------------------------------------------------------------------
def with_spec_tones(text):
    """The log as signoff prints it when the command adds --at tones=spec."""
    text = re.sub(r"(\$ signoff sim \S+ im3 --corner \S+)", r"\1 --at tones=spec", text)
    return re.sub(r"^(im3 \S+(?: \w+=\S+?)?):", r"\1 tones=spec:", text, flags=re.MULTILINE)


def test_levels_with_spec_tones_match_without():
    text = with_spec_tones(level_log())
    assert "--at tones=spec --at prf=" in text and "im3 tt prf=-30.0 tones=spec: " in text
    assert fits_of(text)[1] == fits_of(level_log())[1]


def test_corners_with_spec_tones():
    text = with_spec_tones(case("im3_corners.log"))
    assert "im3 ss_cold tones=spec: " in text
    record, whole = sweeps.record("corners", text, "im3_corners.txt", "tt,ss_cold,ff_hot")
    assert whole
    assert "The lowest IIP3 with Cp is -4.60 dBm, at ss_cold." in record


def test_cp_sweep_with_spec_tones():
    record, whole = sweeps.record("cp", with_spec_tones(case("cp_sweep.log")), "cp_sweep.txt",
                                  "0,0.15,0.5,1.0,1.5")
    assert whole
    assert "| 1     |  -57.60 |    -1.20 |    -8.90 |  1.60 |      12.10 |" in record


def test_two_swept_parameters_fail():
    with pytest.raises(SweepError):
        sweeps.requested("signoff sim c.toml im3 --corner tt --at prf=-30,-20 --at cp_pf=0,1")


def test_tones_swept_fails():
    with pytest.raises(SweepError):
        sweeps.requested("signoff sim c.toml im3 --corner tt --at tones=spec,settled")
