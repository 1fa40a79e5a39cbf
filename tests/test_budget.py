# ============================================================================
# test_budget.py   known answers of the gain budget benches
# ============================================================================
import math
import os
import re
import shutil
import subprocess

import pytest

import decks

ROOT  = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
PDK   = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBS  = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "models")


def run(tmp_path, bench, macro):
    """Figures and failure of one bench with a stand-in for the analog part."""
    root, folder = tmp_path / "root", tmp_path / "run"
    for name in [f"benches/{bench}.sp", "benches/budget.spice", "spice/coil.spice"]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(ROOT, name), root / name)
    (root / "spice" / "downmixer_analog.spice").write_text(macro)
    folder.mkdir()

    title, body = decks.expand(f"benches/{bench}.sp", str(root), str(folder)).split("\n", 1)
    header = (f".lib {LIBS}/cornerMOSlv.lib mos_tt\n.lib {LIBS}/cornerCAP.lib cap_typ\n"
              ".param vdd=1.2\n.temp 27\n")
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")
    (folder / ".spiceinit").write_text(decks.spiceinit(PDK, str(root)))
    status = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder,
                            capture_output=True, timeout=120).returncode
    log = str(folder / "run.log")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", open(log).read() if os.path.isfile(log) else "", re.M))
    return decks.ngspice_failed(status, log), {name: float(value) for name, value in figures.items()}


def case(name):
    return open(os.path.join(CASES, name)).read()


# ----------------------------------------------------------------------------
# Input network and IF terms
# ----------------------------------------------------------------------------
def test_ac_known_answer(tmp_path):
    # Port 300 - j200 ohm against the 100 ohm source, gates at half the pins,
    # 200 ohm || 1 kohm across the IF with 2 pF in all
    failed, figures = run(tmp_path, "budget_ac", case("budget_passive.spice"))
    assert not failed
    conductance = 1 / 200 + 1 / 1000
    pole = conductance / abs(conductance + 2j * math.pi * 100e6 * 2e-12)
    expected = {"source_pin_db": 20 * math.log10(2 * abs((300 - 200j) / (400 - 200j))),
                "pin_gate_db": 20 * math.log10(0.5), "zin_re_ohm": 300, "zin_im_ohm": -200,
                "zif_dc_ohm": 1 / conductance, "zif_pole_db": 20 * math.log10(pole)}
    assert expected["source_pin_db"] == pytest.approx(4.149, abs=1e-3)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("old, new", [
    ("Egp  rf_gp", "Egp  gate_p"),
    (".ends downmixer_analog\n", ""),
])
def test_ac_bad_macro_fails(tmp_path, old, new):
    failed, figures = run(tmp_path, "budget_ac", case("budget_passive.spice").replace(old, new))
    assert failed
    assert "pin_gate_db" not in figures


# ----------------------------------------------------------------------------
# Operating point and degeneration
# ----------------------------------------------------------------------------
def test_op_known_answer(tmp_path):
    failed, figures = run(tmp_path, "budget_op", case("budget_devices.spice"))
    assert not failed
    assert figures["rl_ohm"] == pytest.approx(200, rel=1e-4)
    assert figures["cp_ff"] == pytest.approx(151.6, rel=1e-3)
    assert figures["cif_ff"] == pytest.approx(1354.8, rel=1e-3)
    assert figures["vb_gm_v"] == pytest.approx(0.8) and figures["vb_lo_v"] == pytest.approx(1.1)
    assert figures["m3_id_ma"] == pytest.approx(figures["m1_id_ma"] / 2, rel=1e-3)
    assert 0.05 < figures["m1_id_ma"] < 5 and 1 < figures["m1_gm_ms"] < 50

    # Sources at 0.2 of the gates: 1 - 0.2 (1 + gmb/gm) of gm times the gate
    ratio = 1 - 0.2 * (1 + figures["m1_gmb_ms"] / figures["m1_gm_ms"])
    assert figures["degen_db"] == pytest.approx(20 * math.log10(ratio), abs=0.01)
    assert figures["degen_db"] < -2


def test_op_without_cp_fails(tmp_path):
    failed, figures = run(tmp_path, "budget_op", case("budget_devices.spice").replace("XCP1", "XCQ1"))
    assert failed
    assert "cp_ff" not in figures
