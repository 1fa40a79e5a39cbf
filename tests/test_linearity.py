# ============================================================================
# test_linearity.py   record of the model's IIP3 beside the transistors'
# ============================================================================
import os

import pytest

import linearity
from sweeps import SweepError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return open(os.path.join(CASES, name)).read()


def test_known_answer():
    text, within = linearity.record(case("im3_corners.log"), case("model_record.txt"), "linearity.txt")
    assert not within
    assert "| tt      |           -2.90 |         -95.1 |     -2.50 |                      +0.40 |" in text
    assert "| ss_cold |           -4.60 |         -92.3 |     -6.10 |                      -1.50 |" in text
    assert "differs by more than 1 dB at ss_cold, ff_hot." in text


@pytest.mark.parametrize("model, difference", [(-3.4, "-0.50"), (-2.4, "+0.50")])
def test_difference_sign_both_ways(model, difference):
    rows, misses = linearity.compare({"tt": {"iip3_cp_dbm": -2.9, "im3_floor_dbc": -95.0}}, {"tt": model})
    assert rows[0][4] == difference
    assert not misses


def test_model_without_corner_fails():
    text = case("model_record.txt").replace("## Every figure at ff_hot", "## Every figure at sf")
    with pytest.raises(SweepError):
        linearity.record(case("im3_corners.log"), text, "linearity.txt")


def test_garbled_model_record_fails():
    with pytest.raises(SweepError):
        linearity.model_iip3("## Every figure at tt\niip3_dbm = minus two\n")


def test_failed_im3_runs_fail():
    text = case("im3_corners.log").replace("exit status 0", "exit status 1")
    with pytest.raises(SweepError):
        linearity.record(text, case("model_record.txt"), "linearity.txt")


def test_written_cause_goes_into_the_record(tmp_path):
    cause = tmp_path / "cause.txt"
    cause.write_text("The quad runs lack\nthe common-mode current.\n")
    text, within = linearity.record(case("im3_corners.log"), case("model_record.txt"), "linearity.txt",
                                    linearity.read_cause(str(cause)))
    assert within
    assert text.rstrip().endswith("The quad runs lack the common-mode current.")
    assert "differs by more than 1 dB at ss_cold, ff_hot." in text


def test_empty_or_missing_cause_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text(" \n\n")
    with pytest.raises(SweepError):
        linearity.read_cause(str(empty))
    with pytest.raises(OSError):
        linearity.read_cause(str(tmp_path / "none.txt"))
