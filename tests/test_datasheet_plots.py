# ============================================================================
# test_datasheet_plots.py   inputs of the datasheet's plots
# ============================================================================
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))

import datasheet_plots  # noqa: E402
from datasheet_plots import PlotError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def test_values_by_corner_in_the_order_asked():
    values = datasheet_plots.read_values(os.path.join(CASES, "values.csv"))
    assert datasheet_plots.by_corner(values, "conversion_gain") == [3.5, 2.5, 3.8]
    assert datasheet_plots.by_corner(values, "conversion_gain", ("ff_hot", "tt")) == [3.8, 3.5]


def test_a_corner_missing_from_a_row_fails():
    values = datasheet_plots.read_values(os.path.join(CASES, "values.csv"))
    with pytest.raises(PlotError, match="ss_cold"):
        datasheet_plots.by_corner(values, "iip3")


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_header.csv", "absent.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(PlotError):
        datasheet_plots.read_values(os.path.join(CASES, name))


def test_spectrum_gives_each_tone_its_peak_amplitude():
    time = np.arange(0, 1e-6 + 1e-12, 50e-12)
    wanted = 0.010 * np.sin(2 * np.pi * 100e6 * time)
    other = 0.004 * np.cos(2 * np.pi * 101e6 * time)
    table = {"time": time, "v(if_p)": (wanted + other) / 2 + 0.9, "v(if_n)": -(wanted + other) / 2 + 0.9}
    frequency, amplitude = datasheet_plots.if_spectrum(table)
    assert frequency[1] == pytest.approx(1e6, rel=1e-6)
    assert amplitude[np.argmin(abs(frequency - 100e6))] == pytest.approx(0.010, rel=1e-3)
    assert amplitude[np.argmin(abs(frequency - 101e6))] == pytest.approx(0.004, rel=1e-3)
    assert amplitude[np.argmin(abs(frequency - 99e6))] < 1e-9


def test_transistor_iip3_from_the_corner_record():
    record = open(os.path.join(ROOT, "tests", "cases", "im3_corners.log")).read()
    with_cp, without_cp = datasheet_plots.transistor_iip3(record)
    assert with_cp == [-2.9, -4.6, -1.8]
    assert without_cp == [-4.7, -5.9, -4.05]
