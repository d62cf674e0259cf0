# Tests of the reference deck's checks and CI's cost report

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ci_cost  # noqa: E402
import measure  # noqa: E402
import reference  # noqa: E402

REFERENCE_LOG = """bench: reference at typ in build/reference
bench: ran 50.0 ns at 4.0948 GHz, 1.706 V pp, in 26.6 CPU-s
reference_ns = 50
reference_cpu_s = 26.6046
reference_cpu_s_per_ns = 0.532091
bench: reference took 26.6 CPU-s in ngspice
"""


READING = {"reference_ns": 50.0, "reference_f_ghz": 4.0948, "reference_amp_pp_v": 1.7055}


def test_a_whole_reference_run_passes():
    assert reference.check_run(dict(READING)) == READING


@pytest.mark.parametrize("change, message", [
    ({"reference_ns": 31.2}, "stopped at 31.2000 ns"),
    ({"reference_f_ghz": 3.9}, "reference_f_ghz = 3.9"),
    ({"reference_amp_pp_v": 0.02}, "reference_amp_pp_v = 0.02"),
])
def test_a_short_or_moved_reference_run_fails(change, message):
    print(f"expecting: {message}")
    with pytest.raises(measure.MeasureError, match=message):
        reference.check_run(READING | change)


def test_a_reference_run_without_its_length_fails():
    printed = dict(READING)
    del printed["reference_ns"]
    with pytest.raises(measure.MeasureError, match="printed no reference_ns"):
        reference.check_run(printed)


def write_run(folder, text):
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "command.log").write_text(text)


def test_reference_figures_are_read_from_the_log():
    figures = ci_cost.reference_figures(REFERENCE_LOG)
    print(figures)
    assert figures == {"reference_cpu_s": 26.6046, "reference_cpu_s_per_ns": 0.532091}
    assert ci_cost.reference_line(figures) == "ci: reference deck 26.6 CPU-s (0.532 CPU-s a ns)"


@pytest.mark.parametrize("log, message", [
    ("", "reference_cpu_s 0 times"),
    (REFERENCE_LOG.replace("reference_cpu_s_per_ns = 0.532091\n", ""), "reference_cpu_s_per_ns 0 times"),
    (REFERENCE_LOG + "reference_cpu_s = 30\n", "reference_cpu_s 2 times"),
    (REFERENCE_LOG.replace("26.6046", "fast"), "not a number"),
    (REFERENCE_LOG.replace("26.6046", "0"), "not a positive time"),
    (REFERENCE_LOG.replace("26.6046", "nan"), "not a positive time"),
])
def test_a_missing_or_garbled_reference_fails(log, message):
    print(f"expecting: {message}")
    with pytest.raises(ci_cost.Unreadable, match=message):
        ci_cost.reference_figures(log)


def test_took_lines_of_both_benches_are_read():
    assert ci_cost.took_seconds("x = 1\nbench: loop took 3742 CPU-s in ngspice\n") == 3742.0
    assert ci_cost.took_seconds("failures = 0\nlogic: took 51.1 CPU-s in Icarus\n") == 51.1
    progress = "bench: transistor runs took 2647 CPU-s, 1002 s wall, 9.5 CPU-s a ns\n"
    assert ci_cost.took_seconds(progress + "bench: loop took 3742.4 CPU-s in ngspice\n") == 3742.4


@pytest.mark.parametrize("log", [
    "", "bench: transistor runs took 2647 CPU-s, 1002 s wall\n", "bench: loop took some CPU-s in ngspice\n",
    "bench: loop took 0 CPU-s in ngspice\n",
    "bench: loop took 5 CPU-s in ngspice\nbench: loop took 6 CPU-s in ngspice\n",
])
def test_a_missing_or_garbled_took_line_gives_no_time(log):
    assert ci_cost.took_seconds(log) is None


def test_samples_add_up_to_their_corner(tmp_path):
    write_run(tmp_path / "detector/typ", "bench: detector took 23.5 CPU-s in ngspice\n")
    write_run(tmp_path / "detector/typ_sample_1", "bench: detector took 4.5 CPU-s in ngspice\n")
    write_run(tmp_path / "detector/typ_sample_2", "bench: detector took 4.0 CPU-s in ngspice\n")
    write_run(tmp_path / "detector/slow", "bench: detector took 30.0 CPU-s in ngspice\n")
    write_run(tmp_path / "logic/typ", "logic: took 51.1 CPU-s in Icarus\n")
    costs = ci_cost.bench_costs(tmp_path, {"detector": True, "logic": False})
    print(costs)
    assert costs == {"detector": {"slow": (30.0, 1, 0), "typ": (32.0, 3, 0)},
                     "logic": {"with no corner": (51.1, 1, 0)}}
    lines = ci_cost.cost_lines(10.0, costs, Path("spec"))
    print("\n".join(lines))
    assert lines == ["ci:     detector slow: 30 CPU-s, 3.0 reference decks",
                     "ci:     detector typ, 3 runs: 32 CPU-s, 3.2 reference decks",
                     "ci:     logic with no corner: 51 CPU-s, 5.1 reference decks"]


def test_a_run_without_its_time_is_reported_as_not_found(tmp_path):
    write_run(tmp_path / "loop/typ", "bench: loop took 3742 CPU-s in ngspice\n")
    write_run(tmp_path / "loop/slow", "Traceback (most recent call last):\n")
    write_run(tmp_path / "loop/fast", None)
    lines = ci_cost.cost_lines(10.0, ci_cost.bench_costs(tmp_path, {"loop": True, "blocks": True}), Path("spec"))
    print("\n".join(lines))
    assert lines == ["ci:     loop fast: CPU time not found, 1 of 1 logs have no took line",
                     "ci:     loop slow: CPU time not found, 1 of 1 logs have no took line",
                     "ci:     loop typ: 3742 CPU-s, 374.2 reference decks",
                     "ci:     blocks: no run found in spec/blocks, so its CPU time is not known"]
    assert not any(" 0 CPU-s" in line for line in lines)


def test_the_command_fails_without_a_reference_log(tmp_path):
    print("running ci_cost.py on a missing log")
    result = subprocess.run([sys.executable, ROOT / "scripts/ci_cost.py", "costs", tmp_path / "reference.log",
                             "--total-cpu", "1000"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "reference.log is missing" in result.stderr


def test_the_command_prints_the_reference_and_the_total(tmp_path):
    log = tmp_path / "reference.log"
    log.write_text(REFERENCE_LOG)
    command = [sys.executable, ROOT / "scripts/ci_cost.py"]
    result = subprocess.run(command + ["reference", log], capture_output=True, text=True, check=True)
    assert result.stdout == "ci: reference deck 26.6 CPU-s (0.532 CPU-s a ns)\n"
    result = subprocess.run(command + ["costs", log, "--total-cpu", "17926"], capture_output=True, text=True,
                            check=True)
    print(result.stdout)
    assert result.stdout.splitlines()[-1] == "ci: CPU time of CI 17926 CPU-s, 674 reference decks"
    result = subprocess.run(command + ["costs", log, "--total-cpu", "unknown"], capture_output=True, text=True)
    assert result.returncode == 1 and "not a number" in result.stderr
