# ============================================================================
# test_currents.py   ammeters and table of the core's current bench
# ============================================================================
import hashlib
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import currents  # noqa: E402
from core_netlist import StampError, stamp  # noqa: E402
from spectrum import MeasureError  # noqa: E402
from tables import write_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def cells():
    return open(os.path.join(CASES, "currents_cells.spice")).read()


# ----------------------------------------------------------------------------
# Ammeters
# ----------------------------------------------------------------------------
def test_every_path_gets_its_sources():
    netlist, sources = currents.with_ammeters(cells())
    assert sorted(sources) == sorted(currents.PATHS)
    assert len(sources["M1.drain"]) == 2 and len(sources["M1.source"]) == 2
    assert sources["vdda"] == [("vpin_vdda", -1)]
    lines = netlist.lower().splitlines()
    assert ".subckt gilbert_core vdda__pin vss rf_gp rf_gn src_p__pin src_n__pin lo_gp lo_gn if_p__pin if_n__pin" \
        in lines
    assert "vpin_vdda vdda__pin vdda 0" in lines


def test_ends_found_by_net_not_by_order():
    # X1 has its drain on the right, X8 its top on the right
    lines = currents.with_ammeters(cells())[0].lower().splitlines()
    assert "x1 src_p__m1_source_1 rf_gp drain_p__m1_drain_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=24" in lines
    assert "vam_m1_drain_1 drain_p drain_p__m1_drain_1 0" in lines
    assert "x8 if_n__rl2_bottom_0 vdda__rl2_top_0 vss rppd l=2.87u w=8u" in lines


def test_other_cells_and_dummies_untouched():
    netlist = currents.with_ammeters(cells())[0].lower()
    core, other = netlist.split(".subckt other")
    assert "x0 vdda if_p vss rppd" in other
    assert "x10 vss vss vss vss sg13_lv_nmos" in core
    assert "x9 rf_gp src_p cap_cmim" in core


def test_missing_device_fails():
    text = "\n".join(line for line in cells().splitlines() if not line.startswith("X6 "))
    with pytest.raises(MeasureError, match="M6"):
        currents.with_ammeters(text)


def test_missing_port_fails():
    with pytest.raises(MeasureError, match="src_n"):
        currents.with_ammeters(cells().replace(" src_n lo_gp", " lo_gp", 1))


# ----------------------------------------------------------------------------
# Means over the window
# ----------------------------------------------------------------------------
def window_table(tmp_path, columns, start=currents.START):
    time = np.linspace(start, currents.STOP, 8001)
    path = tmp_path / "currents.txt"
    write_table(path, {"time": time, **{name: value(time) for name, value in columns.items()}})
    return str(path)


def test_mean_of_two_sources_with_signs(tmp_path):
    # 1 mA and 2 mA with whole LO periods of ripple on top; the pin counts negative
    lo = lambda time: 0.5e-3 * np.sin(2 * np.pi * 5.1e9 * time)  # noqa: E731
    sources = {"M1.drain": [("a", 1), ("b", 1)], "vdda": [("c", -1)]}
    path = window_table(tmp_path, {currents.vector("a"): lambda time: 1e-3 + lo(time),
                                   currents.vector("b"): lambda time: 2e-3 - lo(time),
                                   currents.vector("c"): lambda time: 3e-3 + lo(time)})
    means = currents.window_means(path, sources)
    assert means["M1.drain"] == pytest.approx(3e-3, rel=1e-4)
    assert means["vdda"] == pytest.approx(-3e-3, rel=1e-4)


def test_short_window_fails(tmp_path):
    path = window_table(tmp_path, {currents.vector("a"): lambda time: 1e-3 + 0 * time}, start=30e-9)
    with pytest.raises(MeasureError, match="not the window"):
        currents.window_means(path, {"M1.drain": [("a", 1)]})


def test_missing_vector_fails(tmp_path):
    path = window_table(tmp_path, {currents.vector("a"): lambda time: 1e-3 + 0 * time})
    with pytest.raises(MeasureError, match="missing"):
        currents.window_means(path, {"M1.drain": [("a", 1)], "M1.source": [("b", 1)]})


# ----------------------------------------------------------------------------
# Stamp of the core's cell
# ----------------------------------------------------------------------------
SMALL = """* two devices and a wiring capacitor
.subckt gilbert_core a b
X1 a b vss rppd w=8u l=3.27u
X2 b a 0 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=48
C1 a b 1.2e-15
.ends
"""

# Other cells, comments, continuation lines, case, spacing, the numbers of
# the names and the order change nothing
SAME = """.subckt other a b
X1 a b vss rppd w=9u l=3.27u
.ends
* extracted
.SUBCKT Gilbert_Core  A   B
Cw0 a b 1.2e-15
XM2 b a 0 vss sg13_lv_nmos w = 4u l=0.13u
+ ng=1   m=48 $ merged fingers
xrl1 A B VSS RPPD W=8U L=3.27U ; load
.ends gilbert_core
"""


def test_stamp_known_answer():
    # Ports, then each line with its type letter for a name, sorted
    text = "a b\nc a b 1.2e-15\nx a b vss rppd w=8u l=3.27u\nx b a 0 vss sg13_lv_nmos w=4u l=0.13u ng=1 m=48"
    assert stamp(SMALL) == "46fb3bfc71733188" == hashlib.sha256(text.encode()).hexdigest()[:16]


def test_stamp_folds_form():
    assert stamp(SAME) == stamp(SMALL)


@pytest.mark.parametrize("old, new", [
    ("w=8u", "w=7u"), ("m=48", "m=24"), ("X2 b a", "X2 a b"), ("gilbert_core a b", "gilbert_core b a"),
    ("rppd", "rhigh"), ("1.2e-15", "1.3e-15"), ("C1 a b", "C1 a vss"), ("C1", "R1"),
    (".ends", "C2 a vss 1e-15\n.ends"),
])
def test_stamp_follows_every_change(old, new):
    assert stamp(SMALL.replace(old, new, 1)) != stamp(SMALL)


def test_stamp_of_core_alone():
    # The run's cell netlist holds the core between other cells
    core = cells().split(".subckt other")[0]
    assert stamp(cells()) == stamp(core)
    assert stamp(cells()) != stamp(cells().replace("C0 src_p vss 3f", "C0 src_p vss 4f"))


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (".subckt other a b\nX1 a b vss rppd w=8u l=3u\n.ends\n", "no subcircuit"),
    (SMALL.replace(".ends", ""), "no .ends"),
    (SMALL + SMALL, "defined twice"),
    (".subckt gilbert_core a b\nC0 a b 1f\n.ends\n", "no devices"),
    (SMALL.replace("X1", ".subckt inner c d\nX1"), "inside"),
    (SMALL.replace("C1 a b 1.2e-15", "C1 a"), "no element"),
    ("+ ng=1\n" + SMALL, "continues no statement"),
])
def test_stamp_of_bad_netlist_fails(text, message):
    with pytest.raises(StampError, match=message):
        stamp(text)


def test_bench_without_core_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other" + cells().split(".subckt other")[1])
    for name, value in [("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", netlist)]:
        monkeypatch.setenv(name, str(value))
    assert currents.main([]) == 1
    assert not (tmp_path / "currents.sp").exists()


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
STAMP = "netlist_stamp 0123456789abcdef\n"


def printout(tmp_path, skip=None, extra=STAMP):
    path = tmp_path / "command.log"
    lines = [f"{currents.figure_name(name)} = {index + 0.5:.6g}"
             for index, name in enumerate(currents.PATHS) if name != skip]
    path.write_text("\n".join(lines) + "\n" + extra)
    return str(path)


def test_table_written_in_path_order(tmp_path):
    out = tmp_path / "table.txt"
    assert currents.main(["--table", printout(tmp_path), str(out)]) == 0
    text = out.read_text().splitlines()
    assert text[0].startswith("# table.txt   generated by make currents")
    assert "# stamp 0123456789abcdef" in text
    rows = [line.split() for line in text if not line.startswith("#")]
    assert [row[0] for row in rows] == currents.PATHS
    assert float(rows[2][1]) == pytest.approx(2.5)


def test_stamp_read_from_printout(tmp_path):
    figures, netlist = currents.read_figures(printout(tmp_path))
    assert netlist == "0123456789abcdef"
    assert figures["M1.source"] == pytest.approx(5.5)


@pytest.mark.parametrize("extra", [
    "", "netlist_stamp\n", "netlist_stamp 0123456789abcde\n", "netlist_stamp 0123456789abcdeg\n",
    "netlist_stamp 0123456789ABCDEF\n", "netlist_stamp 0123456789abcdef 1\n", STAMP + STAMP,
])
def test_missing_or_garbled_stamp_fails(tmp_path, extra):
    log = printout(tmp_path, extra=extra)
    with pytest.raises(MeasureError, match="netlist stamp"):
        currents.read_figures(log)
    out = tmp_path / "t.txt"
    assert currents.main(["--table", log, str(out)]) == 1
    assert not out.exists()


def test_missing_figure_fails(tmp_path):
    assert currents.main(["--table", printout(tmp_path, skip="M4.source"), str(tmp_path / "t.txt")]) == 1


def test_garbled_figure_fails(tmp_path):
    log = printout(tmp_path, extra=STAMP + "m5_drain_ma = 1.2.3\n")
    assert currents.main(["--table", log, str(tmp_path / "t.txt")]) == 1


def test_missing_printout_fails(tmp_path):
    assert currents.main(["--table", str(tmp_path / "none.log"), str(tmp_path / "t.txt")]) == 1
