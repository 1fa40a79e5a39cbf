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
    text = cells().replace("XCP2 rf_gn src_n", "XCP2 rf_gn drain_n")
    with pytest.raises(MeasureError):
        im3.without_cp(text)


@pytest.mark.parametrize("first, second", [("rf_gp src_p", "src_n rf_gn"), ("src_p rf_gp", "rf_gn src_n")])
def test_extracted_cp_found_by_nets(first, second):
    text = (".subckt gilbert_core vdda vss rf_gp rf_gn src_p src_n lo_gp lo_gn if_p if_n\n"
            f"X17 {first} cap_cmim w=10u l=10u\n"
            f"X18 {second} cap_cmim w=10u l=10u\n"
            "C5 rf_gp src_p 1.2f\n"
            "X19 if_p if_n cap_cmim w=14u l=14u\n"
            ".ends\n")
    copy = im3.without_cp(text)
    assert "X17" not in copy and "X18" not in copy
    assert "C5 rf_gp src_p" in copy and "X19" in copy


def test_one_sided_cp_fails():
    text = cells().replace("XCP2 rf_gn src_n cap_cmim w=10u l=10u m=1\n", "")
    with pytest.raises(MeasureError):
        im3.without_cp(text)


# ----------------------------------------------------------------------------
# Cp resizing
# ----------------------------------------------------------------------------
def test_resized_cp_known_answer():
    copy = im3.resized_cp(cells(), 1.0)
    core = copy.split(".subckt other")[0]
    assert core.count("w=25.767u l=25.767u") == 2
    assert "XCP1 a b cap_cmim w=10u l=10u" in copy


def test_side_gives_capacitance():
    for farads in (0.15e-12, 1.5e-12):
        side = im3.side_um(farads)
        assert 1.5e-15 * side ** 2 + 0.16e-15 * side == pytest.approx(farads, rel=1e-9)


def test_resized_to_zero_removes_cp():
    core = im3.resized_cp(cells(), 0).split(".subckt other")[0]
    assert "xcp" not in core.lower()


def test_netlist_without_core_fails():
    with pytest.raises(MeasureError):
        im3.without_cp("* empty\n")


# ----------------------------------------------------------------------------
# Tones and deck
# ----------------------------------------------------------------------------
def test_settled_tones_by_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TONES", raising=False)
    assert im3.tone_setting() == (5.220e9, 100e-9, 50e-9)
    monkeypatch.setenv("SIGNOFF_TONES", "")
    assert im3.tone_setting() == (5.220e9, 100e-9, 50e-9)


def test_specification_tones_on_request(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TONES", "spec")
    assert im3.tone_setting() == (5.201e9, 100e-9, 1000e-9)


def test_unknown_tones_fail(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TONES", "Spec")
    with pytest.raises(MeasureError):
        im3.tone_setting()


@pytest.mark.parametrize("tones, tran, frf2", [("settled", "tran 5p 1.5e-07 1e-07 5p", "5.22e+09"),
                                               ("spec", "tran 5p 1.1e-06 1e-07 5p", "5.201e+09")])
def test_deck_runs_its_tones(tones, tran, frf2):
    text = im3.deck_text("im3_cp", "/run/header.spice", "/run/im3_cp_cells.spice", "* receive\n",
                         -30, -30, im3.TONES[tones])
    assert text.splitlines()[0].startswith("im3 im3_cp: tones at -30 and -30 dBm")
    assert f"\n{tran}\n" in text
    assert f".param frf2   = {frf2}\n" in text
    assert "wrdata im3_cp.txt v(if_p) v(if_n)" in text


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert im3.main([]) == 1
    assert "im3_cp_dbc" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Two-tone figure
# ----------------------------------------------------------------------------
SETTLED = im3.TONES["settled"][0]
SPEC = im3.TONES["spec"][0]


def assert_known_answer(values):
    """Tones of 30 and 20 mV with the larger product at 30 uV, at -30 dBm per tone."""
    im3_dbc = 20 * np.log10(30e-6 / 0.02)
    assert values["im3_dbc"] == pytest.approx(im3_dbc, abs=0.05)
    assert values["if_mv"] == pytest.approx(20, rel=1e-3)
    assert values["iip3_dbm"] == pytest.approx(-30 - im3_dbc / 2, abs=0.05)
    assert values["oip3_dbm"] == pytest.approx(-37 - im3_dbc / 2, abs=0.05)
    assert values["cg_db"] == pytest.approx(3.01, abs=0.02)


def two_tone(path, span, spacing, first, second, low, high):
    time = np.arange(0, span + 2.5e-12, 50e-12) + 100e-9
    signal = (first * np.sin(2 * np.pi * 100e6 * time) + second * np.sin(2 * np.pi * (100e6 + spacing) * time)
              + low * np.sin(2 * np.pi * (100e6 - spacing) * time)
              + high * np.sin(2 * np.pi * (100e6 + 2 * spacing) * time))
    write_table(path, {"time": time, "v(if_p)": signal / 2, "v(if_n)": -signal / 2})


@pytest.mark.parametrize("low, high", [(30e-6, 3e-6), (3e-6, 30e-6)])
@pytest.mark.parametrize("first, second", [(0.03, 0.02), (0.02, 0.03)])
def test_settled_measure_known_answer(tmp_path, low, high, first, second):
    path = tmp_path / "im3.txt"
    two_tone(path, 50e-9, 20e6, first, second, low, high)
    assert_known_answer(im3.measure(str(path), -30, SETTLED))


def test_settled_window_read_for_spec_tones_fails(tmp_path):
    path = tmp_path / "im3.txt"
    two_tone(path, 50e-9, 20e6, 0.03, 0.02, 30e-6, 3e-6)
    with pytest.raises(MeasureError):
        im3.measure(str(path), -30, SPEC)


@pytest.mark.parametrize("low, high", [(30e-6, 3e-6), (3e-6, 30e-6)])
def test_measure_known_answer(tmp_path, low, high):
    path = tmp_path / "im3.txt"
    two_tone(path, 1000e-9, 1e6, 0.03, 0.02, low, high)
    assert_known_answer(im3.measure(str(path), -30, SPEC))


# ----------------------------------------------------------------------------
# Floor of the IM3 bins
# ----------------------------------------------------------------------------
def single_tone(path, low, high):
    time = np.arange(0, 1000e-9 + 2.5e-12, 50e-12) + 100e-9
    signal = (0.02 * np.sin(2 * np.pi * 100e6 * time)
              + low * np.sin(2 * np.pi * 99e6 * time) + high * np.sin(2 * np.pi * 102e6 * time))
    write_table(path, {"time": time, "v(if_p)": signal / 2, "v(if_n)": -signal / 2})


@pytest.mark.parametrize("low, high", [(4e-6, 1e-6), (1e-6, 4e-6)])
def test_floor_known_answer(tmp_path, low, high):
    path = tmp_path / "floor.txt"
    single_tone(path, low, high)
    assert im3.floor(str(path), -30, SPEC)["im3_dbc"] == pytest.approx(20 * np.log10(4e-6 / 0.02), abs=0.05)


@pytest.mark.parametrize("low, high", [(4e-6, 1e-6), (1e-6, 4e-6)])
def test_settled_floor_known_answer(tmp_path, low, high):
    # one tone at 100 MHz, content in the IM3 bins at 80 and 140 MHz
    path = tmp_path / "floor.txt"
    time = np.arange(0, 50e-9 + 2.5e-12, 50e-12) + 100e-9
    signal = (0.02 * np.sin(2 * np.pi * 100e6 * time)
              + low * np.sin(2 * np.pi * 80e6 * time) + high * np.sin(2 * np.pi * 140e6 * time))
    write_table(path, {"time": time, "v(if_p)": signal / 2, "v(if_n)": -signal / 2})
    assert im3.floor(str(path), -30, SETTLED)["im3_dbc"] == pytest.approx(20 * np.log10(4e-6 / 0.02), abs=0.05)


def test_floor_above_limit_fails(tmp_path):
    # -63 dBc, 1 dB short of 10 dB under the -54 dBc that IIP3 of -3 dBm gives at -30 dBm
    path = tmp_path / "floor.txt"
    single_tone(path, 0.02 * 10 ** (-63 / 20), 1e-6)
    with pytest.raises(MeasureError):
        im3.floor(str(path), -30, SPEC)


def test_floor_limit_follows_level(tmp_path):
    # At -20 dBm per tone the product at the limit is -34 dBc, so -50 dBc passes.
    path = tmp_path / "floor.txt"
    single_tone(path, 0.02 * 10 ** (-50 / 20), 1e-6)
    assert im3.floor(str(path), -20, SPEC)["im3_dbc"] == pytest.approx(-50, abs=0.05)
    with pytest.raises(MeasureError):
        im3.floor(str(path), -30, SPEC)


def test_measure_ten_megahertz_spacing_fails(tmp_path):
    time = np.arange(0, 100e-9 + 2.5e-12, 50e-12) + 20e-9
    signal = 0.03 * np.sin(2 * np.pi * 100e6 * time) + 0.02 * np.sin(2 * np.pi * 110e6 * time)
    path = tmp_path / "im3.txt"
    write_table(path, {"time": time, "v(if_p)": signal / 2, "v(if_n)": -signal / 2})
    with pytest.raises(MeasureError):
        im3.measure(str(path), -30, SPEC)


def test_bad_level_setting_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "im3_cells.spice"))
    monkeypatch.setenv("SIGNOFF_PRF", "minus thirty")
    assert im3.main([]) == 1
    assert "im3_cp_dbc" not in capsys.readouterr().out
