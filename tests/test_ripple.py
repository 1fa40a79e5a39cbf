# ============================================================================
# test_ripple.py   deck copies of the ripple bench
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ripple  # noqa: E402
from spectrum import MeasureError  # noqa: E402

BODY = """.param prf    = -30
.param ripple = 20m
.control
tran 5p 110n 60n 5p
wrdata ripple.txt v(if_p) v(if_n)
.endc
"""


def test_quiet_copy_has_no_ripple():
    text = ripple.deck_text(BODY, "0", "ripple_floor.txt")
    assert ".param ripple = 0\n" in text
    assert "20m" not in text
    assert "wrdata ripple_floor.txt v(if_p)" in text


def test_ripple_run_keeps_its_ripple():
    text = ripple.deck_text(BODY, None, "ripple.txt")
    assert ".param ripple = 20m" in text
    assert "wrdata ripple.txt" in text


def test_deck_without_table_fails():
    with pytest.raises(MeasureError):
        ripple.deck_text(BODY.replace("wrdata ripple.txt", "wrdata other.txt"), "0", "floor.txt")


def test_deck_without_ripple_parameter_fails():
    with pytest.raises(MeasureError):
        ripple.deck_text(BODY.replace(".param ripple = 20m\n", ""), "0", "floor.txt")


def test_committed_deck_has_one_of_each():
    body = ripple.im3.expand(ripple.DECK, ripple.ROOT)
    assert ".param ripple = 0\n" in ripple.deck_text(body, "0", "ripple_floor.txt")


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert ripple.main([]) == 1
    assert "sideband_dbc" not in capsys.readouterr().out
