"""Kit DRC and LVS of every cell, of abutted arrays, of cells between kit cells, and of
damaged copies that each must fail. All KLayout runs start together (one pool)."""
import pytest

from damage import with_labels_swapped, with_rect, without_shape
from redit import kit
from redit.layout.library import GENERATORS
from redit.signoff import arrays
from redit.signoff.drc import run_drc
from redit.signoff.kit_xor import find_kit_copies
from redit.signoff.lvs import run_lvs
from redit.signoff.tool_run import run_parallel
from redit.tech.rules import sg13g2

CELLS = sorted(GENERATORS)
CDL = kit.LIB_DIR / "cdl" / f"{kit.LIB_NAME}.cdl"
MUX = "redit_mux2_1"


def _folder(*parts):
    return kit.run_dir("test", "signoff", *parts)


def _damaged_mux(built):
    """{fault: gds} for the mux: each copy carries exactly one fault."""
    gds, d = built[MUX], built["__drawings__"][MUX]
    r = sg13g2()
    sb_wire = d.marks["sb_wire"][1]
    a0_pad = d.pins["A0"][0][1]
    # the A0 pad stretched towards the sb wire, leaving 10 nm less than M1.b
    gap_x = sb_wire[2] + r["M1.b"] - 10
    return {
        "spacing_cut": with_rect(gds, MUX, "Metal1", (gap_x, a0_pad[1], a0_pad[0], a0_pad[3]),
                                 _folder("damaged", "spacing_cut") / f"{MUX}.gds"),
        "a0_contact_removed": without_shape(gds, MUX, "Cont", d.marks["A0_cont"][1],
                                            _folder("damaged", "a0_contact_removed") / f"{MUX}.gds"),
        "a0_a1_swapped": with_labels_swapped(gds, MUX, "A0", "A1",
                                             _folder("damaged", "a0_a1_swapped") / f"{MUX}.gds"),
        "inner_node_cut": without_shape(gds, MUX, "Metal1", d.marks["y_jog"][1],
                                        _folder("damaged", "inner_node_cut") / f"{MUX}.gds"),
    }


@pytest.fixture(scope="module")
def results(built):
    lib = built["__library__"]
    damaged = _damaged_mux(built)
    jobs = {}
    for cell in CELLS:
        jobs[("drc", cell)] = lambda c=cell: run_drc(built[c], c, _folder("drc", c), threads=1)
        jobs[("lvs", cell)] = lambda c=cell: run_lvs(built[c], CDL, c, _folder("lvs", c))

        def array(c=cell):
            gds, top = arrays.abutment_array(lib, c, _folder("array", c))
            return run_drc(gds, top, _folder("array", c, "drc"), threads=1)

        def sandwich(c=cell):
            gds, top = arrays.kit_sandwich(lib, c, _folder("kitrow", c))
            return run_drc(gds, top, _folder("kitrow", c, "drc"), threads=1)
        jobs[("drc_array", cell)] = array
        jobs[("drc_kitrow", cell)] = sandwich
    jobs[("drc", "spacing_cut")] = lambda: run_drc(damaged["spacing_cut"], MUX, _folder("damaged", "spacing_cut", "drc"), threads=1)
    for fault in ("a0_contact_removed", "a0_a1_swapped", "inner_node_cut"):
        jobs[("lvs", fault)] = lambda f=fault: run_lvs(damaged[f], CDL, MUX, _folder("damaged", f, "lvs"))
    keys = list(jobs)
    print(f"\nsign-off: {len(keys)} KLayout runs in parallel")
    return dict(zip(keys, run_parallel(jobs[k] for k in keys)))


@pytest.mark.parametrize("cell", CELLS)
def test_cell_drc_clean(results, cell):
    assert results[("drc", cell)].clean, results[("drc", cell)].summary()


@pytest.mark.parametrize("cell", CELLS)
def test_abutment_array_drc_clean(results, cell):
    assert results[("drc_array", cell)].clean, results[("drc_array", cell)].summary()


@pytest.mark.parametrize("cell", CELLS)
def test_between_kit_cells_drc_clean(results, cell):
    assert results[("drc_kitrow", cell)].clean, results[("drc_kitrow", cell)].summary()


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_matches_hand_written_schematic(results, cell):
    assert results[("lvs", cell)].match, results[("lvs", cell)].summary()


def test_spacing_cut_below_rule_fails_drc(results):
    result = results[("drc", "spacing_cut")]
    assert result.by_category.get("M1.b", 0) >= 1, result.summary()


@pytest.mark.parametrize("fault", ["a0_contact_removed", "a0_a1_swapped", "inner_node_cut"])
def test_damaged_copy_fails_lvs(results, fault):
    assert not results[("lvs", fault)].match, results[("lvs", fault)].summary()


@pytest.mark.parametrize("cell", CELLS)
def test_no_cell_equals_a_kit_cell(built, cell):
    assert find_kit_copies(built["__library__"], cell) == []
