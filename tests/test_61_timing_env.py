"""Every routed block's timing set-up equals SPEC.md "Timing environment".

The expected values come only from tests/cases/timing_environment.json (transcribed from the
SPEC table). Read back and compared with it: each flow/*/constraint.sdc, the standalone STA
script redit.flowrun writes (no flow run needed), and what ORFS resolves from each config.mk.

Numbers are written to 3 decimals and compared exactly as decimals, so no tolerance exists and
there is no just-inside case: a period of 5.001 ns must already fail (test below). Damaged
copies are built from the committed files in build/test/timing_env/<case>/ and must fail.
"""
from pathlib import Path

import pytest

from redit import flowrun, kit
from timing_env import (TclError, compare_rc, compare_sdc, compare_sta, expected, read_sdc,
                        read_sta_script)

DESIGNS = sorted(p.parent.name for p in flowrun.FLOW_SRC.glob("*/constraint.sdc"))
RC_NAMES = ("RCX_RULES", "SET_RC_TCL", "LAYER_PARASITICS_FILE")


@pytest.fixture(scope="module")
def env():
    return expected()


def case_dir(name: str) -> Path:
    return kit.run_dir("test", "timing_env", name)


def damaged(src: Path, case: str, old: str, new: str) -> Path:
    """A copy of src with the one occurrence of old replaced by new."""
    text = src.read_text()
    assert text.count(old) == 1, f"{src.name}: expected one {old!r} to damage"
    out = case_dir(case) / src.name
    out.write_text(text.replace(old, new))
    return out


def committed_sdc(design="datapath_block") -> Path:
    return flowrun.FLOW_SRC / design / "constraint.sdc"


def planned_run(design: str, case: str) -> flowrun.FlowRun:
    """A block's run as the driver would make it, in a folder of this test; never executed."""
    return flowrun.FlowRun(design, case_dir(case), lib_dir=kit.LIB_DIR)


def sta_mismatches(run: flowrun.FlowRun, script: Path, env: dict) -> list:
    return compare_sta(read_sta_script(script), env, kit.stdcell() / "lib", run.lib_dir / "lib",
                       run.results / "6_final.spef", committed_sdc(run.design))


def rc_mismatches(run: flowrun.FlowRun, config: Path, env: dict) -> list:
    resolved = flowrun.make_variables(run, RC_NAMES, config=config)
    platform = flowrun.flow_home() / "platforms" / flowrun.PLATFORM
    return compare_rc(config.read_text(), resolved, platform, env)


# ----------------------------------------------------------------------------- the table

def test_table_names_its_source(env):
    assert "SPEC.md" in env["source"] and "Timing environment" in env["source"]
    assert list(env["corners"]) == ["typ", "slow", "fast"], "hot is release 2"


def test_every_block_has_a_constraint():
    assert DESIGNS, "no flow/*/constraint.sdc"
    missing = [p.name for p in flowrun.FLOW_SRC.iterdir()
               if (p / "config.mk").is_file() and not (p / "constraint.sdc").is_file()]
    assert not missing, f"blocks without constraint.sdc: {missing}"


# ----------------------------------------------------------------------------- committed files

@pytest.mark.parametrize("design", DESIGNS)
def test_sdc_matches_table(design, env):
    assert compare_sdc(read_sdc(committed_sdc(design)), env) == []


@pytest.mark.parametrize("design", DESIGNS)
def test_sta_corners_read_the_table_files(design, env, kit_root):
    run = planned_run(design, f"sta_script_{design}")
    script = flowrun.write_sta_script(run)
    assert sta_mismatches(run, script, env) == []
    for libs in read_sta_script(script).liberty.values():
        assert all(p.is_file() for p in libs), libs


@pytest.mark.parametrize("design", DESIGNS)
def test_config_leaves_rc_to_platform(design, env, kit_root):
    run = planned_run(design, f"config_{design}")
    assert rc_mismatches(run, flowrun.FLOW_SRC / design / "config.mk", env) == []


# ----------------------------------------------------------------------------- damaged copies

def sdc_mismatches(case, old, new, env) -> list:
    return compare_sdc(read_sdc(damaged(committed_sdc(), case, old, new)), env)


def test_period_10pct_long_fails(env):
    bad = sdc_mismatches("period_5p5", "-period 5.000", "-period 5.500", env)
    assert any("clock period 5.500" in b for b in bad), bad


def test_period_1ps_long_fails(env):
    """No tolerance: one picosecond off already differs."""
    bad = sdc_mismatches("period_5p001", "-period 5.000", "-period 5.001", env)
    assert any("clock period 5.001" in b for b in bad), bad


def test_late_net_derate_missing_fails(env):
    bad = sdc_mismatches("no_late_net_derate", "set_timing_derate -late 1.050 -net_delay\n", "", env)
    assert any("timing derate ('late', 'net_delay'" in b and "missing" in b for b in bad), bad


def test_hold_uncertainty_changed_fails(env):
    bad = sdc_mismatches("hold_uncertainty", "-hold 0.050", "-hold 0.060", env)
    assert any("clock uncertainty" in b and "'hold'" in b for b in bad), bad


def test_io_delay_25pct_fails(env):
    text = committed_sdc().read_text()
    assert text.count(" 1.000 -clock core_clock") == 2
    out = case_dir("io_delay_25pct") / "constraint.sdc"
    out.write_text(text.replace(" 1.000 -clock core_clock", " 1.250 -clock core_clock"))
    bad = compare_sdc(read_sdc(out), env)
    assert any("I/O delay ('input'" in b for b in bad), bad
    assert any("I/O delay ('output'" in b for b in bad), bad


def test_sdc_with_a_variable_is_refused():
    """A computed value is not read as some number: the reader refuses it."""
    out = damaged(committed_sdc(), "period_variable", "-period 5.000", "-period $clk_period")
    with pytest.raises(TclError, match="variable"):
        read_sdc(out)


def test_sdc_with_an_unknown_command_is_refused():
    out = damaged(committed_sdc(), "unknown_command", "set_max_transition 1.000",
                  "set_clock_latency 0.200 [get_clocks core_clock]\nset_max_transition 1.000")
    with pytest.raises(TclError, match="set_clock_latency"):
        read_sdc(out)


def test_slow_corner_reading_typ_liberty_fails(env, kit_root):
    run = planned_run("datapath_block", "sta_slow_reads_typ")
    script = flowrun.write_sta_script(run)
    kit_lib = kit.stdcell() / "lib"
    bad_script = damaged(script, "sta_slow_reads_typ",
                         f"-corner slow {kit_lib / env['corners']['slow']['kit_liberty']}",
                         f"-corner slow {kit_lib / env['corners']['typ']['kit_liberty']}")
    bad = sta_mismatches(run, bad_script, env)
    assert any(b.startswith("corner slow reads Liberty") for b in bad), bad


def damaged_config(case: str, line: str) -> Path:
    config = case_dir(case) / "config.mk"
    config.write_text((flowrun.FLOW_SRC / "datapath_block" / "config.mk").read_text() + line + "\n")
    return config


def test_config_overriding_rcx_rules_fails(env, kit_root):
    # This platform assigns RCX_RULES after the design config, so the override would not even
    # take effect; the config still must not pretend to choose the rules.
    config = damaged_config("config_rcx_override",
                            "export RCX_RULES = $(PLATFORM_DIR)/IHP_rcx_patterns.rules")
    bad = rc_mismatches(planned_run("datapath_block", "config_rcx_override"), config, env)
    assert "config.mk sets RCX_RULES" in bad, bad


def test_config_naming_a_layer_rc_file_fails(env, kit_root):
    config = damaged_config("config_layer_rc", "export LAYER_PARASITICS_FILE = $(REDIT_FLOW_DIR)myRC.tcl")
    bad = rc_mismatches(planned_run("datapath_block", "config_layer_rc"), config, env)
    assert "config.mk sets LAYER_PARASITICS_FILE" in bad, bad
    assert any(b.startswith("LAYER_PARASITICS_FILE resolves to") for b in bad), bad
