# ============================================================================
# test_spectrum.py   known-answer tests of the receive measurements
# ============================================================================
import math
import os

import numpy as np
import pytest

import spectrum
from tables import write_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 5e-12


def grid(span):
    return np.arange(int(round(span / STEP)) + 1) * STEP + 20e-9


def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def run(tmp_path, bench, columns, capsys):
    write_table(tmp_path / f"{bench}.txt", columns)
    status = spectrum.main([bench, "--dir", str(tmp_path)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------
def conversion_columns(time, supply_current=-2e-3):
    ones = np.ones_like(time)
    return {
        "time": time,
        "v(if_p)": 0.92 + sine(time, 10e-3, 100e6) + sine(time, 2e-3, 5.1e9),
        "v(if_n)": 0.88 - sine(time, 10e-3, 100e6),
        "v(rf_p)": sine(time, 5e-3, 5.2e9),
        "v(rf_n)": -sine(time, 5e-3, 5.2e9),
        "v(emf_ref)": 0.0282843 * ones,
        "v(coil_ohm)": 1.96 * ones,
        "v(vdda)": 1.2 * ones,
        "v(vddd)": 1.2 * ones,
        "i(Vdda)": supply_current * ones,
        "i(Vddd)": -0.1e-3 * ones,
        "v(xdut.xanalog.src_p)": 2.45e-3 + sine(time, 3e-3, 5.2e9),
        "v(xdut.xanalog.src_n)": 1.96e-3 - sine(time, 3e-3, 5.2e9),
    }


def test_conversion_known_answer(tmp_path, capsys):
    status, figures = run(tmp_path, "conversion", conversion_columns(grid(40e-9)), capsys)
    assert status == 0
    assert figures["cg_db"] == pytest.approx(20 * math.log10(20e-3 / 14.14214e-3), abs=0.01)
    assert figures["cg_pin_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert figures["if_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["supply_mw"] == pytest.approx(2.52, rel=1e-3)
    assert figures["im1_ma"] == pytest.approx(1.25, rel=1e-3)
    assert figures["if_cm_v"] == pytest.approx(0.90, abs=1e-3)
    assert figures["im2_ma"] == pytest.approx(1.00, rel=1e-3)


def test_conversion_supply_sign(tmp_path, capsys):
    status, figures = run(tmp_path, "conversion",
                          conversion_columns(grid(40e-9), supply_current=+2e-3), capsys)
    assert status == 0
    assert figures["supply_mw"] == pytest.approx(-2.28, rel=1e-3)


def test_conversion_partial_period_fails(tmp_path, capsys):
    status, _ = run(tmp_path, "conversion", conversion_columns(grid(35e-9)), capsys)
    assert status == 1


def test_conversion_missing_vector_fails(tmp_path, capsys):
    columns = conversion_columns(grid(40e-9))
    del columns["v(emf_ref)"]
    status, _ = run(tmp_path, "conversion", columns, capsys)
    assert status == 1


def test_conversion_uneven_grid_fails(tmp_path, capsys):
    time = grid(40e-9)
    time[5] += 2e-12
    status, _ = run(tmp_path, "conversion", conversion_columns(time), capsys)
    assert status == 1


# ----------------------------------------------------------------------------
# Feedthrough and its floor
# ----------------------------------------------------------------------------
def feedthrough_columns(time, below=1e-6, above=1e-6):
    return {"time": time,
            "v(if_p)": 0.9 + sine(time, 10e-3, 100e6) + sine(time, 1e-3, 5.1e9)
            + sine(time, below, 5.05e9) + sine(time, above, 5.15e9),
            "v(if_n)": 0.9 - sine(time, 10e-3, 100e6)}


def test_feedthrough_known_answer(tmp_path, capsys):
    status, figures = run(tmp_path, "feedthrough", feedthrough_columns(grid(20e-9)), capsys)
    assert status == 0
    assert figures["lo_ft_dbc"] == pytest.approx(20 * math.log10(1 / 20), abs=0.01)
    assert figures["lo_ft_floor_dbc"] == pytest.approx(20 * math.log10(1e-6 / 20e-3), abs=0.1)


@pytest.mark.parametrize("below, above", [(40e-6, 10e-6), (10e-6, 40e-6)])
def test_feedthrough_floor_takes_larger_neighbour(tmp_path, capsys, below, above):
    status, figures = run(tmp_path, "feedthrough", feedthrough_columns(grid(20e-9), below, above), capsys)
    assert status == 0
    assert figures["lo_ft_floor_dbc"] == pytest.approx(20 * math.log10(40e-6 / 20e-3), abs=0.05)


def test_feedthrough_high_floor_fails(tmp_path, capsys):
    # -29 dBc beside the LO, 1 dB short of 10 dB under the -20 dBc limit
    status, figures = run(tmp_path, "feedthrough",
                          feedthrough_columns(grid(20e-9), 20e-3 * 10 ** (-29 / 20)), capsys)
    assert status == 1
    assert not figures


# ----------------------------------------------------------------------------
# Ripple and its floor
# ----------------------------------------------------------------------------
def ripple_columns(time, wanted, lower, upper, floor=None):
    """IF tone at 100 MHz, sidebands at 80 and 120 MHz, and content in floor bins (MHz: volts)."""
    signal = sine(time, wanted, 100e6) + sine(time, lower, 80e6, 0.3) + sine(time, upper, 120e6, -1.1)
    for megahertz, amplitude in (floor or {}).items():
        signal = signal + sine(time, amplitude, megahertz * 1e6, 0.7)
    return {"time": time, "v(if_p)": 0.9 + signal / 2, "v(if_n)": 0.9 - signal / 2}


@pytest.mark.parametrize("lower, upper", [(1e-3, 0.5e-3), (0.5e-3, 1e-3)])
def test_ripple_known_answer_in_both_orders(tmp_path, capsys, lower, upper):
    status, figures = run(tmp_path, "ripple", ripple_columns(grid(100e-9), 20e-3, lower, upper), capsys)
    assert status == 0
    assert figures["sideband_dbc"] == pytest.approx(20 * math.log10(1 / 20), abs=0.01)
    assert figures["sideband_low_dbc"] == pytest.approx(20 * math.log10(lower / 20e-3), abs=0.01)
    assert figures["sideband_high_dbc"] == pytest.approx(20 * math.log10(upper / 20e-3), abs=0.01)
    assert figures["sideband_floor_dbc"] < -150


@pytest.mark.parametrize("megahertz", [70, 90, 110, 130])
def test_ripple_floor_bin_reported(tmp_path, capsys, megahertz):
    floor = {70: 2e-6, 90: 2e-6, 110: 2e-6, 130: 2e-6}
    floor[megahertz] = 40e-6
    status, figures = run(tmp_path, "ripple",
                          ripple_columns(grid(100e-9), 20e-3, 1e-3, 1e-3, floor), capsys)
    assert status == 0
    assert figures["sideband_floor_dbc"] == pytest.approx(20 * math.log10(40e-6 / 20e-3), abs=0.01)
    assert figures["sideband_dbc"] == pytest.approx(20 * math.log10(1 / 20), abs=0.01)


def test_ripple_high_floor_fails(tmp_path, capsys):
    # -39 dBc at 110 MHz, 1 dB short of 10 dB under the -30 dBc limit
    floor = {110: 20e-3 * 10 ** (-39 / 20)}
    status, figures = run(tmp_path, "ripple",
                          ripple_columns(grid(100e-9), 20e-3, 1e-3, 1e-3, floor), capsys)
    assert status == 1
    assert not figures


def test_ripple_floor_just_held_passes(tmp_path, capsys):
    floor = {90: 20e-3 * 10 ** (-41 / 20)}
    status, figures = run(tmp_path, "ripple",
                          ripple_columns(grid(100e-9), 20e-3, 1e-3, 1e-3, floor), capsys)
    assert status == 0
    assert figures["sideband_floor_dbc"] == pytest.approx(-41, abs=0.01)


def test_ripple_fifty_nanosecond_window_fails(tmp_path, capsys):
    status, figures = run(tmp_path, "ripple", ripple_columns(grid(50e-9), 20e-3, 1e-3, 1e-3), capsys)
    assert status == 1
    assert not figures


def test_ripple_missing_table_fails(tmp_path, capsys):
    assert spectrum.main(["ripple", "--dir", str(tmp_path)]) == 1
    assert "sideband_dbc" not in capsys.readouterr().out


def test_ripple_garbled_table_fails(tmp_path, capsys):
    (tmp_path / "ripple.txt").write_text(open(os.path.join(CASES, "spectrum_garbled.txt")).read())
    assert spectrum.main(["ripple", "--dir", str(tmp_path)]) == 1
    assert "sideband_dbc" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Floor rule
# ----------------------------------------------------------------------------
def test_im3_at_limit():
    assert spectrum.im3_at_limit(-30) == pytest.approx(-54.0)
    assert spectrum.im3_at_limit(-20) == pytest.approx(-34.0)


@pytest.mark.parametrize("floor, held", [(-64.5, True), (-63.5, False)])
def test_floor_held_ten_db_under(floor, held):
    if held:
        assert spectrum.held_floor("im3", floor, -54.0) == floor
    else:
        with pytest.raises(spectrum.MeasureError):
            spectrum.held_floor("im3", floor, -54.0)


# ----------------------------------------------------------------------------
# Two-tone intermodulation
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(10e-3, 8e-3), (8e-3, 10e-3)])
@pytest.mark.parametrize("low, high", [(40e-6, 10e-6), (10e-6, 40e-6)])
def test_intermodulation_worst_against_weaker(first, second, low, high):
    time = grid(100e-9)[:-1]
    signal = (sine(time, first, 100e6) + sine(time, second, 110e6)
              + sine(time, low, 90e6) + sine(time, high, 120e6))
    assert spectrum.intermodulation(time, signal, 100e6, 110e6) == pytest.approx(
        20 * math.log10(40e-6 / 8e-3), abs=0.01)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    assert spectrum.main(["feedthrough", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    target = tmp_path / "feedthrough.txt"
    target.write_text(open(os.path.join(CASES, "spectrum_garbled.txt")).read())
    assert spectrum.main(["feedthrough", "--dir", str(tmp_path)]) == 1
