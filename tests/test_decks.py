# ============================================================================
# test_decks.py   deck writing and failure check of the command benches
# ============================================================================
import os

import pytest

import decks
from spectrum import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
COSIM = '.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/Sequencer.vvp"] delay=10p\n'


def clone(tmp_path, cosim=COSIM):
    """A project tree under a path with capitals, with a receive file that includes the co-simulation."""
    root = tmp_path / "Clone" / "Downmixer"
    (root / "spice").mkdir(parents=True)
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "Sequencer.vvp").write_text("#! vvp\n")
    (root / "spice" / "io.spice").write_text("asequencer [a b] [c d] seq_cosim\n" + cosim)
    (root / "receive.spice").write_text("* receive\n.include spice/io.spice\nRif if_p if_n 1k\n")
    folder = tmp_path / "Run"
    folder.mkdir()
    return str(root), str(folder)


# ----------------------------------------------------------------------------
# Include expansion
# ----------------------------------------------------------------------------
def test_includes_inlined_and_root_set(tmp_path):
    root, folder = clone(tmp_path, '* from $ROOT\n')
    text = decks.expand("receive.spice", root, folder)
    assert ".include" not in text
    assert f"* from {root}\n" in text
    assert text.index("asequencer") < text.index("Rif if_p")


def test_missing_include_fails(tmp_path):
    root, folder = clone(tmp_path)
    (tmp_path / "Clone" / "Downmixer" / "top.spice").write_text(".include spice/absent.spice\n")
    with pytest.raises(MeasureError):
        decks.expand("top.spice", root, folder)


def test_absolute_include_kept(tmp_path):
    root, folder = clone(tmp_path)
    (tmp_path / "Clone" / "Downmixer" / "top.spice").write_text(".include /opt/pdk/cells.spice\n")
    assert decks.expand("top.spice", root, folder) == ".include /opt/pdk/cells.spice\n"


# ----------------------------------------------------------------------------
# Co-simulation files
# ----------------------------------------------------------------------------
def test_cosim_file_linked_under_lowercase_name(tmp_path):
    root, folder = clone(tmp_path)
    text = decks.expand("receive.spice", root, folder)
    assert 'sim_args=["cosim_sequencer.vvp"]' in text
    assert root not in text
    link = os.path.join(folder, "cosim_sequencer.vvp")
    assert os.path.islink(link)
    assert os.readlink(link) == os.path.join(root, "build", "rtl", "Sequencer.vvp")
    assert open(link).read() == "#! vvp\n"


def test_deck_written_twice_keeps_one_link(tmp_path):
    root, folder = clone(tmp_path)
    first = decks.expand("receive.spice", root, folder)
    assert decks.expand("receive.spice", root, folder) == first
    assert os.listdir(folder) == ["cosim_sequencer.vvp"]


def test_two_files_of_one_name_get_two_links(tmp_path):
    other = tmp_path / "Other"
    other.mkdir()
    (other / "sequencer.vvp").write_text("#! other\n")
    cosim = COSIM + f'.model second d_cosim simulation="ivlng" sim_args=["{other}/sequencer.vvp"]\n'
    root, folder = clone(tmp_path, cosim)
    text = decks.expand("receive.spice", root, folder)
    assert 'sim_args=["cosim_sequencer.vvp"]' in text
    assert 'sim_args=["cosim_sequencer_2.vvp"]' in text
    assert open(os.path.join(folder, "cosim_sequencer_2.vvp")).read() == "#! other\n"


def test_missing_cosim_file_fails(tmp_path):
    root, folder = clone(tmp_path)
    os.remove(os.path.join(root, "build", "rtl", "Sequencer.vvp"))
    with pytest.raises(MeasureError):
        decks.expand("receive.spice", root, folder)


def test_project_sequencer_named_by_its_link(tmp_path):
    project = os.path.join(os.path.dirname(__file__), "..", "spice", "sequencer_io.spice")
    root, folder = clone(tmp_path)
    (tmp_path / "Clone" / "Downmixer" / "build" / "rtl" / "sequencer.vvp").write_text("#! vvp\n")
    (tmp_path / "Clone" / "Downmixer" / "spice" / "sequencer_io.spice").write_text(open(project).read())
    text = decks.expand("spice/sequencer_io.spice", root, folder)
    model = next(line for line in text.splitlines() if "d_cosim" in line and not line.startswith("*"))
    assert 'sim_args=["cosim_sequencer.vvp"]' in model
    assert os.path.islink(os.path.join(folder, "cosim_sequencer.vvp"))


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------
def test_clean_log_passes():
    assert not decks.ngspice_failed(0, os.path.join(CASES, "ngspice_clean.log"))


@pytest.mark.parametrize("case", ["ngspice_cosim_unopened.log", "ngspice_cosim_counts.log",
                                  "ngspice_error.log"])
def test_log_with_failure_fails(case):
    assert decks.ngspice_failed(0, os.path.join(CASES, case))


def test_non_zero_status_fails():
    assert decks.ngspice_failed(1, os.path.join(CASES, "ngspice_clean.log"))


def test_empty_or_missing_log_fails(tmp_path):
    empty = tmp_path / "empty.log"
    empty.write_text("\n")
    assert decks.ngspice_failed(0, str(empty))
    assert decks.ngspice_failed(0, str(tmp_path / "absent.log"))


# ----------------------------------------------------------------------------
# Run folder setup
# ----------------------------------------------------------------------------
def test_spiceinit_loads_models_and_root(tmp_path):
    osdi = tmp_path / "Kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    (osdi / "psp103.osdi").write_text("")
    text = decks.spiceinit(str(tmp_path / "Kit"), "/work/Clone")
    assert "set num_threads=1" in text
    assert f"osdi {osdi}/psp103.osdi" in text
    assert "setcs sourcepath = ( $sourcepath '/work/Clone' )" in text


def test_spiceinit_without_models_fails(tmp_path):
    with pytest.raises(MeasureError):
        decks.spiceinit(str(tmp_path), "/work/Clone")
