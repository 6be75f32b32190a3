"""The committed LEF is the one the layout gives, and its pins sit on their shapes."""
from redit import kit
from redit.layout.library import GENERATORS
from redit.views import lef, lef_check


def test_committed_lef_equals_regenerated(built):
    regenerated = lef.library_lef(built["__library__"], sorted(GENERATORS))
    assert lef.LEF.read_text() == regenerated, "run: make lef"


def test_lef_pins_lie_on_their_layout_shapes(built):
    assert lef_check.check(lef.LEF, built["__library__"], sorted(GENERATORS)) == []


def test_pin_moved_off_its_shape_is_caught(built):
    text = lef.LEF.read_text()
    port = lef_check.parse_lef(lef.LEF)["redit_mux2_1"]["pins"]["A0"][0]
    moved = (port[0] - 400, port[1], port[2] - 400, port[3])
    old = "RECT " + " ".join(lef._um(v) for v in port) + " ;"
    new = "RECT " + " ".join(lef._um(v) for v in moved) + " ;"
    assert text.count(old) == 1
    damaged = kit.run_dir("test", "lef") / "moved_pin.lef"
    damaged.write_text(text.replace(old, new))
    problems = lef_check.check(damaged, built["__library__"], sorted(GENERATORS))
    assert any("A0" in p and "off the drawn Metal1" in p for p in problems), problems
