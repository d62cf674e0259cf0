# Tests of the Makefile's checks before a run

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import run_benches  # noqa: E402

TOOLS = ["signoff", "ngspice", "iverilog", "vvp", "yosys", "openroad", "klayout", "magic", "netgen"]

BLOCKS_LOG = """blocks typ: line_rise_ps=108.02, line_fall_ps=83.995, kick_carry_sum_ps=0.0081863
row range_low, met on the schematic: 3.60823 GHz (at most 3.9) at typ
row supply_jitter, not measured: 1 of 1 runs gave no value: at typ, no line 'supply_jitter_pp_ps = number' was printed
row bandwidth_spread, met on the schematic: 1.3167 % (at most 15) at typ
row prop_step_low, missed on the schematic: 19.5768 ppm (at least 22.5) at typ
row logic_bench, met: 0 (at most 0) at typ
row detector_offset, met on the schematic: 1.302747 ps (at least -5, at most 5) at typ, 3sigma of 30 samples; 2 values
Not a sign-off. Schematic of coil, osc_core, coarse_bank, cml_div2, cml_cmos_buf and 5 more
"""


@pytest.fixture
def project(tmp_path):
    """A copy of the Makefile and the sign-off files, a kit folder, and a folder of stand-in tools.

    Every stand-in tool exits 1 at once, so no simulation can start even if a check lets a
    recipe through, and no run touches the project's own build folder."""
    make = shutil.which("make")
    if make is None:
        pytest.fail("make is not installed or not on PATH; the Makefile tests need it")
    folder = tmp_path / "project"
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    kit = tmp_path / "pdk"
    (kit / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)
    flow_home = tmp_path / "flow"
    (flow_home / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in TOOLS:
        (tools / name).write_text("#!/bin/sh\nexit 1\n")
        (tools / name).chmod(0o755)
    (tools / "python3").symlink_to(sys.executable)

    def run(*arguments, without=None, pdk_root=str(kit), flow=str(flow_home)):
        if without:
            (tools / without).unlink()
        # Drop what a calling make passes down, such as MAKELEVEL, which would add directory lines
        environment = {key: value for key, value in os.environ.items()
                       if key not in ("PDK_ROOT", "FLOW_HOME") and not key.startswith(("MAKE", "MFLAGS"))}
        environment["PATH"] = str(tools)
        if pdk_root is not None:
            environment["PDK_ROOT"] = pdk_root
        if flow is not None:
            environment["FLOW_HOME"] = flow
        command = [make, "--no-print-directory", *arguments]
        print("running:", " ".join(command), f"without {without}" if without else "", f"PDK_ROOT={pdk_root}")
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
        print(result.stdout, result.stderr)
        return result

    run.kit = kit
    return run


def assert_stopped(result, message):
    assert result.returncode != 0
    assert result.stdout == "", "a recipe started before the check stopped make"
    lines = result.stderr.splitlines()
    assert len(lines) == 1, f"expected one line, got:\n{result.stderr}"
    assert message in lines[0]


@pytest.mark.parametrize("goal", [[], ["blocks"], ["loop"], ["test"], ["signoff"], ["flow"], ["sweep"]])
def test_every_goal_passes_its_checks_with_every_tool_there(project, goal):
    result = project("-n", *goal)
    assert result.returncode == 0
    assert result.stderr == ""


def test_the_sweep_extracts_the_bank_then_runs_every_stage(project):
    result = project("-n", "sweep")
    lines = result.stdout.splitlines()
    extract = next(index for index, line in enumerate(lines) if line.startswith("signoff extract signoff/fine_bank.toml"))
    sweep = next(index for index, line in enumerate(lines) if "scripts/sweep.py" in line)
    assert extract < sweep
    assert lines[sweep].startswith("python3 scripts/sweep.py --folder build/sweep --record runs")
    assert "--corners" not in lines[sweep] and "--no-transistors" not in lines[sweep]


def test_the_default_goal_is_the_extract_and_both_benches(project):
    result = project("-n")
    lines = result.stdout.splitlines()
    assert any(line.startswith("signoff extract signoff/fine_bank.toml") for line in lines)
    assert lines[-1] == "python3 scripts/run_benches.py --corner typ --signoff signoff blocks loop"


@pytest.mark.parametrize("goal, tool", [
    ([], "ngspice"), ([], "signoff"), ([], "iverilog"), ([], "klayout"), ([], "magic"), ([], "python3"),
    (["blocks"], "ngspice"), (["loop"], "iverilog"), (["test"], "yosys"), (["test"], "python3"),
    (["signoff"], "netgen"), (["extract"], "magic"), (["flow"], "openroad"), (["signoff"], "openroad"),
    (["sweep"], "iverilog"), (["sweep"], "ngspice"), (["sweep"], "magic"), (["sweep"], "python3"),
])
def test_a_missing_tool_stops_make_with_its_name(project, goal, tool):
    result = project(*goal, without=tool)
    assert_stopped(result, f"{tool} is not on PATH, and make {' '.join(goal) or 'all'} needs it")


def test_a_tool_that_no_goal_needs_does_not_stop_it(project):
    result = project("-n", "test", without="klayout")
    assert result.returncode == 0


@pytest.mark.parametrize("goal", [[], ["blocks"], ["loop"], ["extract"], ["sweep"]])
def test_an_unset_pdk_root_stops_make(project, goal):
    assert_stopped(project(*goal, pdk_root=None), "PDK_ROOT is not set")
    assert_stopped(project(*goal, pdk_root=""), "PDK_ROOT is not set")


def test_a_pdk_root_without_the_kit_stops_make(project):
    other = project.kit.parent / "nokit"
    (other / "nokit").mkdir(parents=True)
    assert_stopped(project(pdk_root=str(other)), f"PDK_ROOT is {other}, which does not hold ihp-sg13g2")


@pytest.mark.parametrize("goal", [["flow"], ["signoff"]])
def test_a_flow_home_without_the_platform_stops_make(project, goal):
    assert_stopped(project(*goal, flow=None), "FLOW_HOME is '', which does not hold")
    other = project.kit.parent / "nokit"
    other.mkdir()
    assert_stopped(project(*goal, flow=str(other)), f"FLOW_HOME is '{other}', which does not hold")


@pytest.mark.parametrize("goal", [[], ["blocks"], ["loop"], ["detector"], ["logic"]])
@pytest.mark.parametrize("corner", ["nocorner", "", "typ slow"])
def test_a_corner_outside_the_limits_stops_make(project, goal, corner):
    result = project(f"CORNER={corner}", *goal)
    assert_stopped(result, f"CORNER={corner} is no corner of signoff/spilc.limits.toml, "
                           "whose corners are typ slow fast")


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_every_corner_of_the_limits_passes(project, corner):
    result = project("-n", f"CORNER={corner}", "blocks")
    assert result.returncode == 0
    assert result.stdout.strip() == f"signoff sim signoff/spilc.toml blocks --corner {corner}"


def test_the_rows_that_signoff_printed_are_listed_with_their_verdicts():
    rows = run_benches.rows(BLOCKS_LOG, "blocks", {"supply_jitter", "bandwidth_spread"})
    print(run_benches.table(rows, "typ"))
    assert rows == [
        ["blocks", "range_low", "3.60823 GHz", "at most 3.9", "met on the schematic"],
        ["blocks", "supply_jitter", "none", "", "not measured (stretch)"],
        ["blocks", "bandwidth_spread", "1.3167 %", "at most 15", "met on the schematic (stretch)"],
        ["blocks", "prop_step_low", "19.5768 ppm", "at least 22.5", "missed on the schematic"],
        ["blocks", "logic_bench", "0", "at most 0", "met"],
        ["blocks", "detector_offset", "1.302747 ps (3sigma of 30 samples)", "at least -5, at most 5",
         "met on the schematic"],
    ]


@pytest.mark.parametrize("log", ["", "Traceback (most recent call last):\n", "SIGNOFF ERROR: there is no corner x\n"])
def test_a_log_without_rows_gives_none(log):
    assert run_benches.rows(log, "loop") == []


def test_the_stretch_rows_come_from_the_limits():
    names = run_benches.stretch_rows()
    print(names)
    assert {"supply_jitter", "bandwidth_spread"} <= names
    assert "range_low" not in names


def test_a_missed_binding_row_fails_the_main_job_and_a_stretch_row_does_not():
    rows = run_benches.rows(BLOCKS_LOG, "blocks", {"supply_jitter", "bandwidth_spread"})
    assert run_benches.exit_status([0], rows) == 1
    met = [row for row in rows if row[1] != "prop_step_low"]
    assert run_benches.exit_status([0], met) == 0
    assert run_benches.exit_status([2], met) == 1
