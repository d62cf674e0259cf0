# Tests of the flow's figures and its refusals

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "flow" / "figures.py"

LINES = [f"coarse[{bit}]" for bit in range(6)] + [f"{kind}[{unit}]" for kind in ("on_units", "off_units")
                                                  for unit in range(27)]


def arrivals(section, arrival):
    rows = "".join(f"{line} (output)                    3.900    {arrival}    0.300 (MET)\n" for line in LINES)
    return f"spilc: line arrivals, {section}\n{rows}"


STA = """Startpoint: filter.fine[2]
worst slack max {setup}
worst slack min {hold}
tns max 0.0000
""" + arrivals("latest", "3.600") + arrivals("earliest", "0.500")

CHECKS = """spilc: cells 3175
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
spilc: unrouted_nets 0
spilc: lines 62
spilc: unbuffered_lines {unbuffered}
"""

ROUTE = """[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def make_run(folder, setup=("0.3735", "2.3200"), hold=("0.2571", "0.0488"), unbuffered=0):
    (folder / "sta_slow.log").write_text(STA.format(setup=setup[0], hold=hold[0]))
    (folder / "sta_fast.log").write_text(STA.format(setup=setup[1], hold=hold[1]))
    (folder / "checks.log").write_text(CHECKS.format(unbuffered=unbuffered))
    (folder / "5_2_route.log").write_text(ROUTE)
    (folder / "5_route_drc.rpt").write_text("")
    return folder


def figures(folder):
    print(f"running: {FIGURES} --work {folder}")
    result = subprocess.run([sys.executable, str(FIGURES), "--work", str(folder),
                             "--route-log", str(folder / "5_2_route.log"),
                             "--drc-report", str(folder / "5_route_drc.rpt")],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_a_whole_run_gives_the_four_figures(tmp_path):
    result = figures(make_run(tmp_path))
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["setup_slack_ns"] == "0.3735"
    assert lines["hold_slack_ns"] == "0.0488"
    assert lines["route_violations"] == "0"
    assert lines["antenna_violations"] == "0"
    assert lines["line_delay_latest_ns"] == "3.600"
    assert lines["line_delay_earliest_ns"] == "0.500"


def test_the_worst_corner_gives_each_slack(tmp_path):
    result = figures(make_run(tmp_path, setup=("1.2", "-0.4"), hold=("-0.02", "0.3")))
    assert "setup_slack_ns = -0.4000" in result.stdout
    assert "hold_slack_ns = -0.0200" in result.stdout


@pytest.mark.parametrize("name", ["sta_fast.log", "checks.log", "5_2_route.log", "5_route_drc.rpt"])
def test_a_missing_report_fails(tmp_path, name):
    (make_run(tmp_path) / name).unlink()
    result = figures(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr


@pytest.mark.parametrize("name, line", [
    ("sta_slow.log", "worst slack min"),
    ("checks.log", "ANT-0001"),
    ("checks.log", "unrouted_nets"),
    ("checks.log", "unbuffered_lines"),
    ("5_2_route.log", "DRT-0199"),
])
def test_a_missing_section_fails(tmp_path, name, line):
    path = make_run(tmp_path) / name
    path.write_text("".join(kept for kept in path.read_text().splitlines(keepends=True) if line not in kept))
    result = figures(tmp_path)
    assert result.returncode != 0
    assert "no line matching" in result.stderr


def test_a_missing_line_arrival_fails(tmp_path):
    path = make_run(tmp_path) / "sta_fast.log"
    path.write_text(path.read_text().replace("off_units[26] (output)", "spare (output)"))
    result = figures(tmp_path)
    assert result.returncode != 0
    assert "59 line arrivals" in result.stderr


def test_an_unparsed_slack_fails(tmp_path):
    result = figures(make_run(tmp_path, setup=("INF", "2.3")))
    assert result.returncode != 0


def test_a_line_without_its_cell_fails(tmp_path):
    result = figures(make_run(tmp_path, unbuffered=1))
    assert result.returncode != 0
    assert "sg13g2_buf_2" in result.stderr


def test_a_route_report_that_disagrees_with_its_log_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "5_route_drc.rpt").write_text("violation type: Short\n  srcs: net1 net2\n")
    result = figures(tmp_path)
    assert result.returncode != 0
    assert "lists 1" in result.stderr
