"""Cells and primitives are drawn from source, deterministically, on the template, DRC-clean."""
from redit import kit
from redit.layout import gallery
from redit.layout.draw import write_gds
from redit.layout.library import drawings
from redit.signoff.drc import run_drc
from redit.template import sg13g2_template


def test_same_source_gives_byte_identical_gds(built):
    again = write_gds([d.cell for d in drawings()], kit.run_dir("test", "gds_again") / "lib.gds")
    assert again.read_bytes() == built["__library__"].read_bytes()


def test_cells_sit_on_the_template(built):
    t = sg13g2_template()
    for name, d in built["__drawings__"].items():
        width, height = d.size
        assert height == t.height, name
        assert width % t.site_width == 0, f"{name}: width {width} nm is not whole CoreSites"


def test_each_primitive_alone_is_drc_clean(kit_root):
    top, names = gallery.gallery()
    folder = kit.run_dir("test", "primitives")
    gds = write_gds([top], folder / "primitives.gds")
    result = run_drc(gds, gallery.TOP, kit.run_dir("test", "primitives", "drc"), threads=1)
    assert len(names) >= 10
    assert result.clean, result.summary()
