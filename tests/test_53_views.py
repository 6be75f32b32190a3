"""6(d): the Verilog specify delays equal the typical Liberty values they came from;
the committed Verilog and SPICE views equal freshly written ones and parse in their tools."""
import subprocess

from redit.char import checks
from redit.views import spice, verilog


def test_specify_delays_come_from_liberty():
    differences = checks.specify_differences()
    assert not differences, "\n".join(differences)


def test_changed_specify_delay_is_caught():
    text = verilog.VERILOG.read_text()
    line = next(l for l in text.splitlines() if "=>" in l)
    rise = line.split("= (")[1].split(",")[0]
    damaged = checks.test_folder("damaged") / "changed_delay.v"
    damaged.write_text(text.replace(line, line.replace(f"({rise},", f"({float(rise) * 2:.3f},"), 1))
    differences = checks.specify_differences(damaged)
    assert len(differences) == 1 and "rise" in differences[0], differences


def test_committed_verilog_is_current():
    assert verilog.VERILOG.read_text() == verilog.library_text(), "run python -m redit.views.verilog"


def test_verilog_parses_in_icarus():
    folder = checks.test_folder("iverilog")
    done = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(folder / "lib.vvp"), str(verilog.VERILOG)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_committed_spice_view_is_current():
    assert spice.SPICE.read_text() == spice.library_text(spice.parse_cdl()), "run python -m redit.views.spice"


def test_spice_view_diffusion_matches_kit_formula():
    """ad/as/pd/ps for 2 fingers of 1.48 um as the kit's sg13g2_stdcell.spice states them."""
    got = spice.diffusion(1.48e-6, 2)
    want = {"ad": 2.812e-13, "as": 5.032e-13, "pd": 2.24e-06, "ps": 4.32e-06}
    assert all(abs(got[k] - want[k]) < 1e-3 * want[k] for k in want), got
