"""Damaged copies of a built cell, each with one fault a sign-off check must catch."""
from pathlib import Path

import gdstk

from redit.layout.draw import write_gds, um
from redit.tech.rules import sg13g2


def _copy(gds: Path, cell: str) -> gdstk.Cell:
    lib = gdstk.read_gds(str(gds))
    return next(c for c in lib.cells if c.name == cell).copy(cell)


def _same_rect(polygon, layer_pair, rect):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    got = tuple(round(v * 1000) for v in (x0, y0, x1, y1))
    return (polygon.layer, polygon.datatype) == layer_pair and got == tuple(rect)


def without_shape(gds, cell, layer, rect, out: Path) -> Path:
    """The cell with the one drawn `layer` rectangle equal to `rect` (nm) removed."""
    c = _copy(gds, cell)
    pair = sg13g2().layer(layer)
    hits = [p for p in c.polygons if _same_rect(p, pair, rect)]
    assert len(hits) == 1, f"expected one {layer} shape at {rect}, found {len(hits)}"
    c.remove(*hits)
    return write_gds([c], out)


def with_rect(gds, cell, layer, rect, out: Path) -> Path:
    c = _copy(gds, cell)
    gl, dt = sg13g2().layer(layer)
    c.add(gdstk.rectangle((um(rect[0]), um(rect[1])), (um(rect[2]), um(rect[3])), layer=gl, datatype=dt))
    return write_gds([c], out)


def with_labels_swapped(gds, cell, a, b, out: Path) -> Path:
    c = _copy(gds, cell)
    for label in c.labels:
        if label.text in (a, b):
            label.text = b if label.text == a else a
    return write_gds([c], out)
