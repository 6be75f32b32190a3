"""The rule table comes from the kit and fails loudly when damaged; the template doc is true."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from redit import kit
from redit.tech import extract, rules
from redit.template import sg13g2_template

CASES = Path(__file__).parent / "cases"


def test_committed_table_is_what_the_kit_gives(kit_root):
    assert extract.render(extract.build_table()) == extract.TABLE.read_text(), \
        "tech/ihp-sg13g2/rules.json is stale; run: python -m redit.tech.extract"


def test_every_value_names_its_rule_and_source(kit_root):
    table = rules.sg13g2()
    assert len(table.names()) > 80
    for name in ("Gat.c", "Cnt.f", "M1.c1", "V1.c1", "M1.b", "Act.b", "NW.c", "pSD.j", "LU.a"):
        assert table[name] > 0, name


def test_table_values_agree_with_the_kit_json(kit_root):
    import json
    kit_json = json.loads(kit.kit_file(extract.TECH_JSON).read_text())["drc_rules"]
    table = rules.sg13g2()
    assert table["Gat.c"] == round(kit_json["Gat_c"] * 1000)
    assert table["M1.b"] == round(kit_json["M1_b"] * 1000)
    assert table.layer("Metal1", "text") == (8, 25)


def test_missing_kit_reports_nokit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "redit.tech.extract", "--check"], env=env,
                          cwd=kit.REPO, capture_output=True, text=True)
    assert done.returncode != 0
    assert "nokit" in done.stderr


@pytest.mark.parametrize("case, named", [
    ("rules_bad_value.json", "M1.b"),
    ("rules_negative.json", "M1.a"),
    ("rules_no_source.json", "Gat.c"),
    ("rules_bad_layer.json", "Metal1.pin"),
    ("rules_not_json.json", "not JSON"),
])
def test_malformed_table_names_the_rule(case, named):
    with pytest.raises(rules.RuleTableError) as err:
        rules.load(CASES / case)
    assert named in str(err.value)
    assert case in str(err.value)


def test_asking_for_an_unknown_rule_names_it():
    with pytest.raises(rules.RuleTableError, match="no rule Q.z"):
        rules.sg13g2()["Q.z"]


def test_template_document_matches_the_code():
    text = (kit.REPO / "doc" / "TEMPLATE.md").read_text()
    t = sg13g2_template()
    rows = dict(re.findall(r"^\| (\w+) \| ([-0-9.]+) \|", text, re.M))
    fields = [f for f in t.__dataclass_fields__ if f != "metal3_columns"]
    for field in fields:
        assert field in rows, f"doc/TEMPLATE.md lacks {field}"
        assert round(float(rows[field]) * 1000) == getattr(t, field), field
    for signal, x in t.metal3_columns:
        assert round(float(rows[signal]) * 1000) == x, signal
