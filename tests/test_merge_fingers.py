# ============================================================================
# test_merge_fingers.py   finger merging of the extracted core
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* core, extracted
.subckt core d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=2p pd=6u as=5p ps=9u w=4u l=0.13u pre_layout=0
X2 d g2 s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X4 vdda d vss rppd l=1.3u w=4u
Cw0 d vss 1.5e-15
.ends core
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_fingers_merged_with_junctions_summed():
    text, before, after = merge_fingers.merge(NETLIST)
    assert (before, after) == (4, 3)
    merged = devices(text)["X0"]
    assert merged[1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    values = dict(word.split("=") for word in merged[6:])
    assert values["w"] == "4u" and values["ng"] == "1" and values["m"] == "2"
    assert values["l"] == "0.13u"
    # X1 is drawn the other way round, so its source area joins the drain
    assert float(values["ad"]) == pytest.approx(3e-12)
    assert float(values["as"]) == pytest.approx(2.5e-12)
    assert float(values["pd"]) == pytest.approx(6.5e-6)
    assert float(values["ps"]) == pytest.approx(7e-6)
    assert values["pre_layout"] == "0"


def test_other_nets_and_sizes_kept_apart():
    found = devices(merge_fingers.merge(NETLIST)[0])
    assert "X1" not in found
    assert found["X2"][2] == "g2" and "m=1" in found["X2"]
    assert "w=2u" in found["X3"]


def test_other_lines_kept():
    text = merge_fingers.merge(NETLIST)[0]
    assert "X4 vdda d vss rppd l=1.3u w=4u" in text
    assert "Cw0 d vss 1.5e-15" in text
    assert text.index(".subckt") < text.index("X0") < text.index(".ends")


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_parameter_without_value_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("ad=1p pd=4u as=3p", "ad pd=4u as=3p"))


def test_garbled_number_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("ad=2p", "ad=2q"))


def test_netlist_without_mos_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("* nothing\nR1 a b 1k\n")


def test_missing_file_fails(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_device_with_copies_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("w=2u l=0.13u", "w=2u l=0.13u m=2"))
