# Tests of the flow's figures and its refusals

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "flow" / "figures.py"

LINES = [f"coarse[{bit}]" for bit in range(6)] + [f"{kind}[{unit}]" for kind in ("on_units", "off_units")
                                                  for unit in range(43)]
PORTS = ["en", "div_rst_n"] + LINES


def arrivals(section, arrival):
    rows = "".join(f"{line} (output)                    3.900    {arrival}    0.300 (MET)\n" for line in LINES)
    return f"spilc: line arrivals, {section}\n{rows}"


def edges(rise=1.2, fall=1.1, slew=0.5, late=None):
    """Each port's rise and fall at its pin; late moves one line's rise later, ns."""
    rows = []
    for port in PORTS:
        moved = late[1] if late and late[0] == port else 0.0
        rows.append(f"spilc: line {port} rise arrival {rise + moved:.4f} slew {slew:.4f}")
        rows.append(f"spilc: line {port} fall arrival {fall:.4f} slew {slew:.4f}")
    return "\n".join(rows) + "\n"


STA = """Startpoint: filter.fine[2]
worst slack max {setup}
worst slack min {hold}
tns max 0.0000
""" + arrivals("latest", "3.600") + arrivals("earliest", "0.500")


def spef(wires):
    names = "".join(f"*{index + 1} {port.replace('[', chr(92) + '[').replace(']', chr(92) + ']')}\n"
                    for index, port in enumerate(PORTS))
    nets = "".join(f"*D_NET *{index + 1} {wires.get(port, 0.004):.4f}\n*END\n" for index, port in enumerate(PORTS))
    return f"*SPEF \"IEEE 1481-1998\"\n*C_UNIT 1 PF\n\n*NAME_MAP\n{names}\n{nets}"

CHECKS = """spilc: cells 3175
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
spilc: unrouted_nets 0
spilc: lines 94
spilc: unbuffered_lines {unbuffered}
"""

ROUTE = """[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def make_run(folder, setup=("0.3735", "2.3200"), hold=("0.2571", "0.0488"), unbuffered=0, line_edges=None,
             wires=None):
    line_edges = line_edges or edges()
    (folder / "sta_slow.log").write_text(STA.format(setup=setup[0], hold=hold[0]) + line_edges)
    (folder / "sta_fast.log").write_text(STA.format(setup=setup[1], hold=hold[1]) + line_edges)
    (folder / "checks.log").write_text(CHECKS.format(unbuffered=unbuffered))
    (folder / "5_2_route.log").write_text(ROUTE)
    (folder / "5_route_drc.rpt").write_text("")
    (folder / "6_final.spef").write_text(spef(wires or {}))
    return folder


def figures(folder, write_loads=True, loads=None):
    loads = loads or folder / "line_loads.txt"
    print(f"running: {FIGURES} --work {folder}")
    command = [sys.executable, str(FIGURES), "--work", str(folder), "--route-log", str(folder / "5_2_route.log"),
               "--drc-report", str(folder / "5_route_drc.rpt"), "--spef", str(folder / "6_final.spef"),
               "--loads", str(loads)]
    result = subprocess.run(command + (["--write-loads"] if write_loads else []), capture_output=True, text=True)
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
    path.write_text(path.read_text().replace("off_units[42] (output)", "spare (output)"))
    result = figures(tmp_path)
    assert result.returncode != 0
    assert "91 line arrivals" in result.stderr


def test_an_unparsed_slack_fails(tmp_path):
    result = figures(make_run(tmp_path, setup=("INF", "2.3")))
    assert result.returncode != 0


def test_a_line_without_its_cell_fails(tmp_path):
    result = figures(make_run(tmp_path, unbuffered=1))
    assert result.returncode != 0
    assert "line cell alone" in result.stderr


def test_a_route_report_that_disagrees_with_its_log_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "5_route_drc.rpt").write_text("violation type: Short\n  srcs: net1 net2\n")
    result = figures(tmp_path)
    assert result.returncode != 0
    assert "lists 1" in result.stderr


# Line figures

def test_spread_and_gap_at_the_switch_threshold(tmp_path):
    # Rises 0.1 ns after falls, with edges of 0.5 ns from 20 to 80 %: a rise
    # crosses the switch threshold ahead of its 50 % arrival and a fall after it
    result = figures(make_run(tmp_path))
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["line_spread_slow_ps"] == "100.0"
    for corner, threshold, vdd in (("slow", 0.434, 1.08), ("fast", 0.426, 1.32)):
        expected = abs(100 - 2 * (0.5 - threshold / vdd) * 500 / 0.6)
        print(f"{corner}: gap {lines[f'line_gap_{corner}_ps']} ps, expected {expected:.2f} ps")
        assert float(lines[f"line_gap_{corner}_ps"]) == pytest.approx(expected, abs=0.06)


def test_one_late_line_sets_the_spread_and_the_gap(tmp_path):
    result = figures(make_run(tmp_path, line_edges=edges(rise=1.0, fall=1.0, slew=0.001,
                                                         late=("on_units[17]", 0.045))))
    assert result.returncode == 0
    assert "line_spread_slow_ps = 45.0" in result.stdout
    assert "line_gap_fast_ps = 44.4" in result.stdout
    assert "unit 17's" in result.stderr


@pytest.mark.parametrize("broken", ["spilc: line off_units[42] fall unread\n", ""])
def test_a_missing_or_unread_line_edge_fails(tmp_path, broken):
    text = edges().replace("spilc: line off_units[42] fall arrival 1.1000 slew 0.5000\n", broken)
    result = figures(make_run(tmp_path, line_edges=text))
    assert result.returncode != 0
    assert "off_units[42]" in result.stderr


def test_the_loads_table_says_who_wrote_it(tmp_path):
    result = figures(make_run(tmp_path, wires={"on_units[5]": 0.0123}))
    assert result.returncode == 0
    text = (tmp_path / "line_loads.txt").read_text()
    assert text.startswith("# Generated by bash flow/run.sh --write-loads")
    assert "on_units[5] 12.30 102.0 1.2000 1.1000 1.2000 1.1000" in text.splitlines()
    assert "line_wire_max_ff = 12.30" in result.stdout


def test_moved_loads_fail_against_the_committed_table(tmp_path):
    figures(make_run(tmp_path))
    result = figures(make_run(tmp_path, wires={"off_units[3]": 0.0052}), write_loads=False)
    assert result.returncode != 0
    assert "off_units[3] 4.00 to 5.20 fF" in result.stderr
    result = figures(make_run(tmp_path, wires={"off_units[3]": 0.0043}), write_loads=False)
    assert result.returncode == 0


def test_moved_arrivals_fail_against_the_committed_table(tmp_path):
    figures(make_run(tmp_path))
    result = figures(make_run(tmp_path, line_edges=edges(late=("coarse[2]", 0.005))), write_loads=False)
    assert result.returncode != 0
    assert "coarse[2] slow rise" in result.stderr


def test_a_missing_table_fails(tmp_path):
    result = figures(make_run(tmp_path), write_loads=False)
    assert result.returncode != 0
    assert "line_loads.txt is missing" in result.stderr


def test_the_committed_table_covers_every_line():
    text = (ROOT / "flow" / "line_loads.txt").read_text()
    assert text.startswith("# Generated by bash flow/run.sh --write-loads")
    names = [line.split()[0] for line in text.splitlines() if not line.startswith("#")]
    assert sorted(names) == sorted(PORTS)
