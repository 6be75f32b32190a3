"""6(a): each committed Liberty figure lies within 1% (or 0.5 ps) of a regenerated one;
a Liberty with one delay halved is caught."""
import pytest

from redit.catalog import CELLS
from redit.char import checks
from redit.char.corners import CORNERS, TYPICAL
from redit.char.liberty import liberty_path


@pytest.fixture(scope="module")
def regenerated():
    """Every catalogued cell characterised again from its extracted netlist, into build/char/tests."""
    folder = checks.test_folder("regenerated")
    for old in folder.glob("*.lib"):
        old.unlink()    # the writer merges into an existing file; start clean
    paths = {}
    for name, spec in CELLS.items():
        paths = checks.regenerate(spec, checks.netlist_under_test(name), folder)
    return paths


@pytest.mark.parametrize("corner", CORNERS, ids=[c.name for c in CORNERS])
def test_committed_liberty_matches_regenerated(regenerated, corner):
    differences = checks.liberty_differences(liberty_path(corner), regenerated[corner.name])
    assert not differences, f"{len(differences)} figures differ:\n" + "\n".join(differences[:40])


def test_comparator_names_a_halved_delay():
    committed = liberty_path(TYPICAL)
    damaged = checks.damaged_liberty(committed, checks.test_folder("damaged") / "halved_delay.lib")
    differences = checks.liberty_differences(damaged, committed)
    assert len(differences) == 1, differences
    assert "cell(redit_mux2_1)" in differences[0] and "cell_rise" in differences[0] and "values[0][0]" in differences[0]


def test_comparator_accepts_identical_files():
    assert checks.liberty_differences(liberty_path(TYPICAL), liberty_path(TYPICAL)) == []
