"""UNMET.md stays true: every measurable row is still unmet and shows today's figure."""
import re

import pytest

from redit import unmet


def _rows():
    text = unmet.UNMET.read_text()
    return {m.group(1): m.group(2) for m in re.finditer(r"^\| `([^`]+)` \|[^|]*\| ([^|]*) \|", text, re.M)}


def test_unmet_lists_rows_with_commands():
    text = unmet.UNMET.read_text()
    for line in text.splitlines():
        if line.startswith("| `"):
            assert line.count("|") == 6 and "`" in line.split("|")[5], f"row needs a command: {line}"


@pytest.mark.parametrize("key", sorted(unmet.FIGURES))
def test_figure_is_listed_exactly_when_unmet(kit_root, key):
    figure = unmet.FIGURES[key]()
    listed = key in unmet.listed_keys()
    if figure["met"]:
        assert not listed, f"{key} is met now ({figure['measured']} vs {figure['goal']}): remove its row"
        return
    assert listed, f"{key} misses its goal ({figure['measured']} vs {figure['goal']}): add a row to UNMET.md"
    shown = [float(v) for v in re.findall(r"[\d.]+", _rows()[key])]
    assert shown == list(figure["measured"]), f"UNMET.md shows {shown}, measured {figure['measured']}"
