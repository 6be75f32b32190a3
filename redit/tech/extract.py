"""Write the committed SG13G2 rule table from the kit's own files.

Sources, nothing typed by hand:
  * sg13g2_tech_mod.json `drc_rules`: the values the kit's DRC deck reads;
  * sg13g2_maximal.drc: values hard-coded in its `output("Rule", "... = value")` lines;
  * layers_def.drc: `name_purpose = get_polygons(layer, datatype)` / `labels(...)`.

    python -m redit.tech.extract            # rewrites tech/ihp-sg13g2/rules.json
    python -m redit.tech.extract --check    # exit 1 if the committed table differs
"""
import argparse
import json
import re
import sys
from pathlib import Path

from redit import kit
from redit.views.regen import write_or_check

TABLE = kit.REPO / "tech" / "ihp-sg13g2" / "rules.json"
TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
MAXIMAL = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
LAYERS_DEF = "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"

# The kit's layer names (as in its docs) and the variable stem layers_def.drc uses.
LAYER_STEMS = {
    "Activ": "activ", "GatPoly": "gatpoly", "Cont": "cont", "nSD": "nsd",
    "Metal1": "metal1", "pSD": "psd", "Via1": "via1", "Metal2": "metal2",
    "Via2": "via2", "Metal3": "metal3", "NWell": "nwell", "Via3": "via3",
    "Metal4": "metal4", "ThickGateOx": "thickgateox", "PWell": "pwell",
    "Text": "text", "prBoundary": "prboundary",
}
# Rule groups the generator and its checks draw on (json keys start with these).
RULE_GROUPS = ("NW", "Act", "Gat", "pSD", "Cnt", "M1", "M2", "M3", "V1", "V2", "Mn", "Vn", "LU")

JSON_KEY = re.compile(r"^([A-Za-z]+\d?)_([a-z]\d?)$")
OUTPUT = re.compile(r'output\("([A-Za-z0-9]+\.[A-Za-z0-9.]+)",\s*"([^"]*?)\s*=\s*([0-9.]+)\s*"\)')
TABLE_TEXT = re.compile(r"""output\(['"]([A-Za-z0-9#{}_]+\.[A-Za-z0-9]+)['"],\s*"[0-9.]+\s+[^\s:]+\s*:?\s*(.*?):?\s*#\{""")
RULE_DECK_DIR = "libs.tech/klayout/tech/drc/rule_decks"
LAYER_LINE = re.compile(r"^(\w+?)_(\w+) = (?:get_polygons|labels)\((\d+),\s*(\d+)\)")


def _rel(path: Path) -> str:
    return str(path.relative_to(kit.pdk_root().parent))


def read_json_rules():
    path = kit.kit_file(TECH_JSON)
    rules = {}
    for key, value in json.loads(path.read_text())["drc_rules"].items():
        match = JSON_KEY.match(key)
        if not match or not match.group(1).startswith(RULE_GROUPS):
            continue
        if not isinstance(value, (int, float)):
            continue
        name = f"{match.group(1)}.{match.group(2)}"
        rules[name] = {"value": float(value), "source": f"{_rel(path)}:drc_rules.{key}"}
    return rules


def read_maximal_rules():
    path = kit.kit_file(MAXIMAL)
    rules = {}
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        for name, text, value in OUTPUT.findall(line):
            if not name.startswith(RULE_GROUPS) or name.count(".") != 1:
                continue
            rules.setdefault(name, {"value": float(value), "text": text.strip(),
                                    "source": f"{_rel(path)}:{lineno}"})
    return rules


def read_table_texts():
    """Rule descriptions from the per-table decks (their values come from the json)."""
    texts = {}
    for deck in sorted(kit.kit_file(RULE_DECK_DIR).glob("*/*.drc")):
        for name, text in TABLE_TEXT.findall(deck.read_text()):
            name = re.sub(r"^(M|V)#\{\w+\}", r"\1n", name)
            texts.setdefault(name, text.strip().rstrip(":").strip())
    return texts


def read_layers():
    path = kit.kit_file(LAYERS_DEF)
    found = {}
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        match = LAYER_LINE.match(line)
        if match:
            found[(match.group(1), match.group(2))] = (int(match.group(3)), int(match.group(4)), lineno)
    layers = {}
    for name, stem in LAYER_STEMS.items():
        purposes = {p: v for (s, p), v in found.items() if s == stem}
        if not purposes:
            raise SystemExit(f"{path}: no layer '{stem}_*' for {name}; update LAYER_STEMS in {__file__}")
        layers[name] = {p: {"gds": [v[0], v[1]], "source": f"{_rel(path)}:{v[2]}"}
                        for p, v in sorted(purposes.items()) if p in ("drw", "pin", "text")}
    return layers


def build_table():
    json_rules = read_json_rules()
    deck_rules = read_maximal_rules()
    texts = read_table_texts()
    rules = {}
    for name in sorted(set(json_rules) | set(deck_rules)):
        entry = dict(json_rules.get(name) or deck_rules[name])
        if name in json_rules and name in deck_rules:
            deck = deck_rules[name]
            if abs(deck["value"] - entry["value"]) > 1e-9:
                # The deck checks its hard-coded number: keep the one that is enforced.
                entry = dict(deck)
            entry["also"] = deck["source"]
        if "text" not in entry and name in deck_rules:
            entry["text"] = deck_rules[name]["text"]
        # Mn/Vn stand for every metal/via level; the decks describe them as M2/V2.
        if "text" not in entry and name in texts:
            entry["text"] = texts[name]
        entry["unit"] = "um2" if "area" in entry.get("text", "").lower() else "um"
        rules[name] = entry
    grid = json.loads(kit.kit_file(TECH_JSON).read_text())["drc_rules"]["grid"]
    return {
        "process": "ihp-sg13g2",
        "unit": "um",
        "generated_by": "python -m redit.tech.extract",
        "grid": {"value": grid, "source": f"{_rel(kit.kit_file(TECH_JSON))}:drc_rules.grid"},
        "layers": read_layers(),
        "rules": rules,
    }


def render(table) -> str:
    return json.dumps(table, indent=1, sort_keys=True) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="compare with the committed table")
    parser.add_argument("--out", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    try:
        text = render(build_table())
    except kit.NoKit as err:
        print(err, file=sys.stderr)
        return 1
    return write_or_check(args.out, text, args.check, "python -m redit.tech.extract")

if __name__ == "__main__":
    sys.exit(main())
