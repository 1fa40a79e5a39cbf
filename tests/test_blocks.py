# ============================================================================
# test_blocks.py   known-answer tests of the single-block IM3 figures
# ============================================================================
import numpy as np
import pytest

import spectrum
from tables import write_table


def two_tone(path, first, second, low, high, step=25e-12):
    time = np.arange(0, 1000e-9 + step / 2, step) + 20e-9
    spacing = second - first
    signal = (0.03 * np.sin(2 * np.pi * first * time) + 0.02 * np.sin(2 * np.pi * second * time)
              + low * np.sin(2 * np.pi * (first - spacing) * time)
              + high * np.sin(2 * np.pi * (second + spacing) * time))
    write_table(path, {"time": time, "v(if_p)": signal / 2, "v(if_n)": -signal / 2})


# ----------------------------------------------------------------------------
# Known answers, the larger product in either place
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("bench", ["gm_stage", "quad"])
@pytest.mark.parametrize("low, high", [(20e-6, 2e-6), (2e-6, 20e-6)])
def test_known_answer(tmp_path, capsys, bench, low, high):
    filename = spectrum.BENCHES[bench][0][0]
    first, second = {"gm_stage": (5.200e9, 5.201e9), "quad": (100e6, 101e6)}[bench]
    two_tone(tmp_path / filename, first, second, low, high)
    assert spectrum.main([bench, "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["im3_dbc"]) == pytest.approx(-60.0, abs=0.05)
    assert float(printed["tone_mv"]) == pytest.approx(20.0, rel=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_table_fails(tmp_path, capsys):
    assert spectrum.main(["quad", "--dir", str(tmp_path)]) == 1
    assert "im3_dbc" not in capsys.readouterr().out


def test_short_window_fails(tmp_path, capsys):
    time = np.arange(0, 100e-9, 25e-12)
    signal = np.sin(2 * np.pi * 100e6 * time)
    write_table(tmp_path / "quad.txt", {"time": time, "v(if_p)": signal, "v(if_n)": -signal})
    assert spectrum.main(["quad", "--dir", str(tmp_path)]) == 1
    assert "im3_dbc" not in capsys.readouterr().out
