"""6(c): ngspice on the extracted netlist and the Verilog model in Icarus agree on every input
combination and transition, at every corner (typ, slow, fast, hot); swapped inputs are caught."""
import pytest

from redit.catalog import CELLS
from redit.char import checks, netlist
from redit.char.corners import CORNERS

ASYMMETRIC = {"redit_mux2_1": ("A0", "A1")}    # two inputs whose exchange changes the function


@pytest.mark.parametrize("name", sorted(CELLS))
def test_netlist_and_verilog_agree(name):
    spec = CELLS[name]
    differences = checks.functional_differences(spec, checks.netlist_under_test(name),
                                                checks.test_folder("functional", name))
    assert not differences, "\n".join(differences[:20])


@pytest.mark.parametrize("name", sorted(ASYMMETRIC))
def test_swapped_inputs_are_caught(name):
    spec = CELLS[name]
    folder = checks.test_folder("functional", name, "swapped")
    damaged = netlist.swapped_copy(checks.netlist_under_test(name), name, *ASYMMETRIC[name],
                                   folder / f"{name}_swapped.spice")
    differences = checks.functional_differences(spec, damaged, folder)
    corners = {d.split()[1] for d in differences}
    assert corners == {c.name for c in CORNERS}, differences
