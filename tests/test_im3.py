# ============================================================================
# test_im3.py   netlist copy and deck assembly of the IM3 bench
# ============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import im3  # noqa: E402
from spectrum import MeasureError  # noqa: E402
from tables import write_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def cells():
    return open(os.path.join(CASES, "im3_cells.spice")).read()


# ----------------------------------------------------------------------------
# Cp removal
# ----------------------------------------------------------------------------
def test_cp_removed_from_core_only():
    copy = im3.without_cp(cells()).lower()
    core, other = copy.split(".subckt other")
    assert "xcp1" not in core and "xcp2" not in core
    assert "xm1" in core
    assert "xcp1" in other


def test_core_without_cp_fails():
    text = cells().replace("XCP2", "XCQ2")
    with pytest.raises(MeasureError):
        im3.without_cp(text)


def test_netlist_without_core_fails():
    with pytest.raises(MeasureError):
        im3.without_cp("* empty\n")


# ----------------------------------------------------------------------------
# Include expansion
# ----------------------------------------------------------------------------
def test_includes_inlined_and_root_set(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "inner.spice").write_text('a [x] [y] m\n.model m d_cosim sim_args=["$ROOT/b.vvp"]\n')
    (tmp_path / "top.spice").write_text("* top\n.include spice/inner.spice\nR1 a b 1k\n")
    text = im3.expand("top.spice", str(tmp_path))
    assert ".include" not in text
    assert f'"{tmp_path}/b.vvp"' in text
    assert text.index("d_cosim") < text.index("R1 a b")


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include spice/absent.spice\n")
    with pytest.raises(MeasureError):
        im3.expand("top.spice", str(tmp_path))


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert im3.main([]) == 1
    assert "im3_cp_dbc" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Two-tone figure
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("low, high", [(30e-6, 3e-6), (3e-6, 30e-6)])
def test_measure_known_answer(tmp_path, low, high):
    time = np.arange(0, 100e-9 + 2.5e-12, 5e-12) + 20e-9
    signal = (0.03 * np.sin(2 * np.pi * 100e6 * time) + 0.02 * np.sin(2 * np.pi * 110e6 * time)
              + low * np.sin(2 * np.pi * 90e6 * time) + high * np.sin(2 * np.pi * 120e6 * time))
    path = tmp_path / "im3.txt"
    write_table(path, {"time": time, "v(if_p)": signal / 2, "v(if_n)": -signal / 2})
    dbc, wanted = im3.measure(str(path))
    assert dbc == pytest.approx(20 * np.log10(30e-6 / 0.02), abs=0.05)
    assert wanted == pytest.approx(0.02, rel=1e-3)
