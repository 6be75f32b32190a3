"""Verilog models of the cells: logic from the catalog, path delays from the typical Liberty.

Each specify delay is the Liberty table value at the kit's reference point, 50 ps input
slew and 10 fF load (SIGNOFF.md's kit figures use the same point). Our tables use the
kit's indices, which do not contain that point, so the value is bilinearly interpolated
between the four surrounding entries, as STA would do; it is rounded to 1 ps.

    python -m redit.views.verilog    -> libs.ref/redit_sg13g2/verilog/redit_sg13g2.v
"""
import sys
from pathlib import Path

from redit.catalog import CELLS
from redit.char import libparse, logic, tables
from redit.char.corners import TYPICAL
from redit.char.liberty import liberty_path
from redit.kit import LIB_DIR, LIB_NAME

VERILOG = LIB_DIR / "verilog" / f"{LIB_NAME}.v"
SLEW, LOAD = 0.05, 0.010     # ns, pF


def path_delays(cell_group, output: str):
    """[(related, when or None, rise ns, fall ns)] for every timing group of `output`."""
    found = []
    for timing in cell_group.one("pin", output).sub("timing"):
        rise = round(tables.table_at(timing, "cell_rise", SLEW, LOAD), 3)
        fall = round(tables.table_at(timing, "cell_fall", SLEW, LOAD), 3)
        found.append((timing.simple["related_pin"], timing.simple.get("when"), rise, fall))
    return found


def condition(when: str) -> str:
    """A Liberty `when` as the parenthesised condition of a Verilog `if` path."""
    text = logic.parse(when).verilog()
    # verilog() wraps every binary operation in parentheses; a pin or ~pin is not wrapped
    return text if text.startswith("(") else f"({text})"


def specify_lines(cell_group, spec) -> list:
    lines = []
    for output in spec.outputs:
        delays = path_delays(cell_group, output)
        conditional = {related for related, when, _, _ in delays if when}
        for related, when, rise, fall in delays:
            path = f"({related} => {output}) = ({rise:.3f}, {fall:.3f});"
            if when:
                lines.append(f"    if {condition(when)} {path}")
            elif related in conditional:
                # Verilog allows an unconditional path beside state-dependent ones only as ifnone
                lines.append(f"    ifnone {path}")
            else:
                lines.append(f"    {path}")
    return lines


def module_text(spec, cell_group) -> str:
    signals = [p for p in spec.port_order if p not in spec.power]
    lines = [f"module {spec.name} ({', '.join(signals)});",
             f"  input {', '.join(spec.inputs)};",
             f"  output {', '.join(spec.outputs)};"]
    for output in spec.outputs:
        lines.append(f"  assign {output} = {logic.parse(spec.functions[output]).verilog()};")
    lines += ["  specify",
              f"    // (rise, fall) ns from {liberty_path(TYPICAL).name} at {SLEW * 1e3:g} ps slew, {LOAD * 1e3:g} fF load"]
    lines += specify_lines(cell_group, spec)
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def library_text(liberty: Path = None, cells=None) -> str:
    library = libparse.parse(liberty or liberty_path(TYPICAL))
    names = [c.args[0] for c in library.sub("cell")]
    parts = [f"// {LIB_NAME}: written by redit.views.verilog from the catalog and {Path(liberty or liberty_path(TYPICAL)).name}",
             "`timescale 1ns/1ps", "`celldefine"]
    for name in cells or names:
        parts.append(module_text(CELLS[name], library.one("cell", name)))
    parts.append("`endcelldefine")
    return "\n".join(parts) + "\n"


def write(path: Path = VERILOG, liberty: Path = None) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(liberty))
    return path


def main(argv=None) -> int:
    print(f"redit.views.verilog: wrote {write()}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
