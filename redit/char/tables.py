"""Reading NLDM tables back: find a timing group, interpolate a table bilinearly."""
import numpy as np


def bilinear(index_1, index_2, values, x: float, y: float) -> float:
    """Value at (x, y) by bilinear interpolation inside the grid (as STA does)."""
    xs, ys, table = np.asarray(index_1), np.asarray(index_2), np.asarray(values)
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise ValueError(f"({x}, {y}) lies outside the table ({xs[0]}..{xs[-1]}, {ys[0]}..{ys[-1]})")
    i = min(max(np.searchsorted(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(np.searchsorted(ys, y) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def table_at(group, name: str, slew: float, load: float) -> float:
    """A parsed Liberty table (e.g. timing group's cell_rise) at one slew/load point."""
    table = group.one(name)
    return bilinear(table.numbers("index_1")[0], table.numbers("index_2")[0], table.numbers("values"), slew, load)


def unconditional_timing(cell_group, output: str, related: str):
    """The timing group of output<-related without `when` (the worst case over states)."""
    for timing in cell_group.one("pin", output).sub("timing"):
        if timing.simple.get("related_pin") == related and "when" not in timing.simple:
            return timing
    raise KeyError(f"{cell_group.args[0]}: no unconditional timing {related}->{output}")
