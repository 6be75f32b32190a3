"""6(b): one arc per cell re-simulated at an off-grid point (50 ps, 10 fF, between the table
indices) agrees with the bilinearly interpolated table within 5% or 2 ps."""
import pytest

from redit.catalog import CELLS
from redit.char import checks
from redit.char.corners import CORNERS, TYPICAL
from redit.char.liberty import liberty_path

SLEW, LOAD = 0.05, 0.010    # ns, pF: inside the first slew and load intervals of the kit's grid


def first_arc(spec):
    return spec.outputs[0], spec.inputs[0]


@pytest.mark.parametrize("corner", CORNERS, ids=[c.name for c in CORNERS])
@pytest.mark.parametrize("name", sorted(CELLS))
def test_off_grid_point_matches_table(name, corner):
    spec = CELLS[name]
    output, related = first_arc(spec)
    differences = checks.resimulation_differences(spec, checks.netlist_under_test(name), corner, output, related,
                                                  SLEW, LOAD, checks.test_folder("resim", name, corner.label))
    assert not differences, "\n".join(differences)


def test_halved_table_fails_resimulation():
    spec = CELLS["redit_mux2_1"]
    damaged = checks.damaged_liberty(liberty_path(TYPICAL), checks.test_folder("damaged") / "halved_table.lib",
                                     whole_table=True)
    differences = checks.resimulation_differences(spec, checks.netlist_under_test(spec.name), TYPICAL, "X", "A0",
                                                  SLEW, LOAD, checks.test_folder("resim", "damaged"), damaged)
    assert any("cell_rise" in d for d in differences), differences
