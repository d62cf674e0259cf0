# Loop logic tests in Icarus Verilog

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic  # noqa: E402
import loop  # noqa: E402
from model import tank  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rtl"
TOP_LOGIC = [ROOT / "rtl" / f"{name}.sv"
             for name in ("early_capture", "bb_filter", "lock_detect", "band_search", "spilc_seq",
                          "spilc_regs", "fine_decode", "line_flop", "line_select", "bank_lines", "spilc_top")]
DECODE = ROOT / "rtl" / "fine_decode.sv"
WRAPPER = ROOT / "rtl" / "spilc_cosim.sv"
LOGIC = TOP_LOGIC + [WRAPPER]
BENCH = CASES / "tb_spilc_loop.sv"
TOP = "tb_spilc_loop"

TRACK = {"PRESET_TRACK": 1}
LOCKED_HIGH_RAIL = {"PRESET_TRACK": 1, "PRESET_LOCKED": 1, "PRESET_INTEGRAL": 63 * 256,
                    "PRESET_EARLY": 1}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed or not on PATH; the logic tests need it")
    return path


def run(command, what):
    print("running:", " ".join(str(part) for part in command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"{what} failed with exit code {result.returncode}:\n"
                    f"{result.stdout}\n{result.stderr}")
    return result


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """Compile the testbench once for each set of presets."""
    folder = tmp_path_factory.mktemp("rtl")
    done = {}

    def build(presets=None):
        presets = presets or {}
        key = tuple(sorted(presets.items()))
        if key not in done:
            output = folder / f"bench_{len(done)}.vvp"
            command = [tool("iverilog"), "-g2012", "-Wall", "-s", TOP, "-o", output]
            for name, value in presets.items():
                command += ["-P", f"{TOP}.{name}={value}"]
            result = run(command + LOGIC + [BENCH], "iverilog compile of the logic testbench")
            if result.stderr.strip():
                pytest.fail(f"iverilog warned while compiling the testbench:\n{result.stderr}")
            done[key] = output
        return done[key]

    return build


def simulate(vvp_file, case, *plusargs):
    print(f"case {case} {' '.join(plusargs)}")
    result = run([tool("vvp"), "-n", vvp_file, f"+case={case}", *plusargs],
                 f"vvp run of case {case}")
    print(result.stdout)
    lines = result.stdout.splitlines()
    failures = [line for line in lines if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)
    assert f"PASS {case}" in lines, f"case {case} gave no verdict:\n{result.stdout}"


# Build checks

def test_logic_compiles_without_warnings(tmp_path):
    result = run([tool("iverilog"), "-g2012", "-Wall", "-s", "spilc_cosim",
                  "-o", tmp_path / "spilc_cosim.vvp", *LOGIC],
                 "iverilog compile of the logic")
    assert not result.stderr.strip(), f"iverilog warnings:\n{result.stderr}"


@pytest.mark.parametrize("top", ["early_capture", "bb_filter", "lock_detect", "band_search", "spilc_seq",
                                 "spilc_regs", "fine_decode", "spilc_cosim", "spilc_top"])
def test_logic_synthesises_in_yosys(tmp_path, top):
    sources = " ".join(str(path) for path in sorted(LOGIC))
    script = f"read_slang {sources} --top {top}; synth -top {top}; check -assert; stat"
    result = run([tool("yosys"), "-q", "-l", tmp_path / "yosys.log", "-p", script],
                 f"yosys synthesis of {top}")
    log = (tmp_path / "yosys.log").read_text()
    # ABC notes a purely combinational network inside its own flow
    warnings = [line for line in log.splitlines()
                if re.search(r"\bwarning:", line, re.IGNORECASE)
                and "network is combinational" not in line]
    assert not warnings, "\n".join(warnings)
    latches = re.findall(r"^Latch inferred.*$", log, re.MULTILINE)
    assert not latches, "\n".join(latches)
    assert not re.search(r"\$_?(D|SR)?LATCH", log), f"{top} holds a latch cell"
    cells = re.findall(r"^\s+(\d+) cells$", log, re.MULTILINE)
    assert cells, f"yosys printed no cell count for {top}"
    print(f"{top}: {cells[-1]} cells")


# Filter

def test_early_moves_fine_up(compiled):
    simulate(compiled(), "sign")


def test_capture_on_falling_edge_gives_one_cycle_of_latency(compiled):
    simulate(compiled(), "capture_edge")


def test_acquire_gains(compiled):
    simulate(compiled(), "acquire_gains")


def test_integral_clamps_at_both_rails(compiled):
    simulate(compiled(), "clamp")


def test_track_step_is_one_code_in_64_decisions(compiled):
    simulate(compiled(TRACK), "track_step")


def test_sigma_delta_mean_follows_the_integral(compiled):
    simulate(compiled({**TRACK, "PRESET_INTEGRAL": 20 * 256 + 77}), "sigma_delta_mean")


# Presets

def test_presets_take_effect(compiled):
    presets = {"PRESET_COARSE": 17, "PRESET_INTEGRAL": 45 * 256 + 128,
               "PRESET_SIGMA_DELTA": 200, "PRESET_FINE": 46, "PRESET_PROP": 1,
               "PRESET_TRACK": 1, "PRESET_LOCKED": 1, "PRESET_DIV_SAMPLED": 0b0111,
               "PRESET_EARLY": 1}
    # Release reset after a falling edge so the first rising edge acts on the
    # captured preset
    simulate(compiled(presets), "presets", "+release=9")


@pytest.mark.parametrize("presets, bound", [
    ({"PRESET_STABLE_COUNT": 250}, "+lock_within=10"),
    ({"PRESET_STABLE_COUNT": 250, "PRESET_RUN_LENGTH": 14, "PRESET_EARLY": 1},
     "+lock_after=200"),
    ({"PRESET_STABLE_COUNT": 250, "PRESET_ANCHOR": 0}, "+lock_after=200"),
], ids=["stable_count", "run_length", "anchor"])
def test_lock_counter_presets(compiled, presets, bound):
    simulate(compiled({**TRACK, **presets}), "preset_counters", bound)


@pytest.mark.parametrize("at_lock, lost", [(0b0111, 0), (0b1111, 1)], ids=["slip_1", "slip_2"])
def test_divider_presets(compiled, at_lock, lost):
    presets = {**TRACK, "PRESET_LOCKED": 1, "PRESET_DIV_SAMPLED": 0b0011,
               "PRESET_DIV_AT_LOCK": at_lock}
    simulate(compiled(presets), "preset_lock", f"+lost={lost}")


@pytest.mark.parametrize("changes", [0, 14])
def test_gears_shift_after_16_sign_changes_each(compiled, changes):
    simulate(compiled({"PRESET_ACQUIRE_CHANGES": changes}), "mode_switch")


# Lock and loss

@pytest.mark.parametrize("period", [2, 4, 6, 8, 30, 32])
def test_lock_with_runs_of_decisions(compiled, period):
    simulate(compiled(TRACK), "lock_period", f"+period={period}")


@pytest.mark.parametrize("run_length", [40, 100])
def test_no_loss_on_a_run_of_equal_decisions(compiled, run_length):
    simulate(compiled(TRACK), "no_loss_run", f"+run={run_length}")


@pytest.mark.parametrize("slip", [-2, -1, 1, 2, 4])
def test_loss_on_a_divider_slip_over_one_count(compiled, slip):
    simulate(compiled(TRACK), "loss_slip", f"+slip={slip}")


@pytest.mark.parametrize("stop_at", [0.2, 1.0, 2.7, 3.4, 4.6, 7.5])
def test_loss_on_a_stopped_divider_within_two_cycles(compiled, stop_at):
    simulate(compiled(TRACK), "loss_stop", f"+stop_at={stop_at}")


@pytest.mark.parametrize("duty", [0.40, 0.50, 0.60])
def test_lock_holds_with_the_divider_moving_on_the_sampling_edges(compiled, duty):
    simulate(compiled(TRACK), "edge_sampling", "+div_phase=0", "+div_jitter=0.02", f"+duty={duty}")


@pytest.mark.parametrize("state", range(16), ids=[f"{state:04b}" for state in range(16)])
def test_unused_states_reset_div8_and_repeat_the_fine_search(compiled, state):
    simulate(compiled(), "div_state", f"+state={state}")


def test_synchroniser_latency_is_two_edges(compiled):
    simulate(compiled(), "sync_latency")


@pytest.mark.parametrize("presets, railed", [
    (LOCKED_HIGH_RAIL, 15),
    (LOCKED_HIGH_RAIL, 16),
    ({**LOCKED_HIGH_RAIL, "PRESET_INTEGRAL": 0, "PRESET_EARLY": 0}, 16),
    ({**LOCKED_HIGH_RAIL, "PRESET_RAIL_COUNT": 10}, 6),
], ids=["high_15", "high_16", "low_16", "rail_count_preset"])
def test_loss_after_16_cycles_at_a_rail(compiled, presets, railed):
    simulate(compiled(presets), "loss_rail", f"+railed={railed}")


# Wrapper

def test_wrapper_passes_presets_and_orders_fields(tmp_path):
    output = tmp_path / "cosim.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-s", "spilc_cosim", "-s", "tb_spilc_cosim",
         "-P", "spilc_cosim.PRESET_COARSE=21", "-P", "spilc_cosim.PRESET_INTEGRAL=8320",
         "-o", output, *LOGIC, CASES / "tb_spilc_cosim.sv"],
        "iverilog compile of the wrapper testbench")
    result = run([tool("vvp"), "-n", output, "+coarse=21", "+integral=8320"],
                 "vvp run of the wrapper testbench")
    print(result.stdout)
    assert "FAIL" not in result.stdout, result.stdout
    assert "PASS cosim" in result.stdout, result.stdout


# Top: search, sequencer and registers

@pytest.fixture(scope="module")
def top_bench(tmp_path_factory):
    """The top's testbench, compiled once."""
    output = tmp_path_factory.mktemp("top") / "top.vvp"
    result = run([tool("iverilog"), "-g2012", "-Wall", "-s", "tb_spilc_top", "-o", output,
                  *TOP_LOGIC, CASES / "tb_spilc_top.sv"], "iverilog compile of the top testbench")
    if result.stderr.strip():
        pytest.fail(f"iverilog warned while compiling the top testbench:\n{result.stderr}")
    return output


@pytest.mark.parametrize("top", [4.30, 4.40, 4.52, 4.61])
def test_search_finds_the_band_and_locks(top_bench, top):
    simulate(top_bench, "search", f"+top={top}")


@pytest.mark.parametrize("place", range(16))
@pytest.mark.parametrize("gains", ["+coarse_step=0.0025 +fine_step=0.9e-4", "+coarse_step=0.0036 +fine_step=1.1e-4"],
                         ids=["low_gain", "high_gain"])
def test_search_over_16_places_in_a_band(top_bench, place, gains):
    simulate(top_bench, "search", f"+place={place}", *gains.split())


def test_dead_divider_fails_calibration(top_bench):
    simulate(top_bench, "dead")


def test_oscillator_stopping_in_lock_fails_calibration(top_bench):
    simulate(top_bench, "stop_in_lock")


def test_watchdog_fails_after_one_repeated_search(top_bench):
    simulate(top_bench, "watchdog")


@pytest.mark.parametrize("step, band_moved", [(0.002, 0), (-0.002, -1), (0.005, 1), (-0.005, -1)])
def test_loss_of_lock_repeats_the_fine_search(top_bench, step, band_moved):
    simulate(top_bench, "loss", f"+step={step}", f"+band_moved={band_moved}")


def test_register_writes_and_read_back(top_bench):
    simulate(top_bench, "registers")


# Reset test and logic bench

def test_reset_test_finds_no_unknown_output(tmp_path):
    figures = logic.reset_test(tmp_path)
    assert figures == {"unknown_outputs": 0}


def test_reset_test_finds_no_unknown_output_in_the_synthesised_netlist(tmp_path):
    netlist = tmp_path / "spilc_top_gates.v"
    sources = " ".join(str(path) for path in TOP_LOGIC)
    run([tool("yosys"), "-q", "-p",
         f"read_slang {sources} --top spilc_top; synth -top spilc_top; write_verilog -noattr {netlist}"],
        "yosys synthesis of spilc_top")
    cells = Path(run([tool("yosys-config"), "--datdir"], "yosys-config").stdout.strip()) / "simcells.v"

    # Give the netlist and the cell models a time unit
    library = tmp_path / "simcells.v"
    library.write_text("`timescale 1ps / 1ps\n" + cells.read_text())
    netlist.write_text("`timescale 1ps / 1ps\n" + netlist.read_text())
    figures = logic.reset_test(tmp_path, sources=[netlist, library])
    assert figures == {"unknown_outputs": 0}


def test_reset_test_counts_an_unreset_output(tmp_path):
    figures = logic.reset_test(tmp_path, sources=[CASES / "stub_unreset_top.sv"])
    assert figures == {"unknown_outputs": 6}


@pytest.mark.parametrize("text", ["reset: done\n", "unknown_outputs = 0\nunknown_outputs = 1\n",
                                  "unknown_outputs = x\n", ""])
def test_reset_figure_must_appear_once(text):
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs(text)


def test_reset_test_fails_on_a_missing_source(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.reset_test(tmp_path, sources=[tmp_path / "missing.sv"])


def test_logic_bench_prints_its_figures(tmp_path):
    # Run one short case only, because the whole bench is a sign-off bench of its own
    result = run([sys.executable, ROOT / "scripts" / "logic.py", "--folder", tmp_path, "--only", "dead_clocks"],
                 "logic bench")
    print(result.stdout)
    assert re.search(r"^unknown_outputs = 0$", result.stdout, re.MULTILINE), result.stdout
    assert re.search(r"^failures = \d+$", result.stdout, re.MULTILINE), result.stdout
    assert re.search(r"^cases = [1-9]\d*$", result.stdout, re.MULTILINE), result.stdout


# Fine bank gating

def test_fine_decode_gates_every_unit(tmp_path):
    output = tmp_path / "decode.vvp"
    result = run([tool("iverilog"), "-g2012", "-Wall", "-s", "tb_fine_decode", "-o", output,
                  DECODE, CASES / "tb_fine_decode.sv"],
                 "iverilog compile of the gating testbench")
    assert not result.stderr.strip(), f"iverilog warnings:\n{result.stderr}"
    result = run([tool("vvp"), "-n", output], "vvp run of the gating testbench")
    print(result.stdout)
    assert "FAIL" not in result.stdout, result.stdout
    assert "PASS decode" in result.stdout, result.stdout


# Kick run logic of the loop bench

def test_kick_logic_steps_through_its_schedule(tmp_path):
    coarse, codes = 27, loop.kick_codes(26)
    output = tmp_path / "kick.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", "kick_cosim", "-s", "tb_kick_cosim", "-o", output]
    for name, value in loop.kick_parameters(coarse, codes).items():
        command += ["-P", f"kick_cosim.{name}={value}"]
    result = run(command + loop.KICK_LOGIC + [CASES / "tb_kick_cosim.sv"], "iverilog compile of the kick testbench")
    assert not result.stderr.strip(), f"iverilog warnings:\n{result.stderr}"
    edges = len(codes) + 2
    result = run([tool("vvp"), "-n", output, f"+edges={edges}"], "vvp run of the kick testbench")
    print(result.stdout)
    pattern = re.compile(r"^(.+): coarse (\S+) fine (\S+) prop (\S+) rest (\S+) on (\S+) off (\S+)$")
    shown = {match[1]: match.groups()[1:] for match in map(pattern.match, result.stdout.splitlines()) if match}

    print("every output is unknown until the reset falls, as in the loop logic")
    assert set("".join(shown["before reset"])) == {"x"}

    print("the reset loads the warm code, each edge takes the next code, and the last one holds")
    expected = [codes[0], codes[0]] + codes[1:] + [codes[-1]] * (edges - len(codes) + 1)
    labels = ["in reset", "entry 0"] + [f"edge {k}" for k in range(1, edges + 1)]
    for label, (fine, prop) in zip(labels, expected):
        found_coarse, found_fine, found_prop, rest, on_units, off_units = shown[label]
        live = "".join(str(int(unit)) for unit in reversed(tank.unit_live(coarse, fine, prop)))
        assert (int(found_coarse), int(found_fine), int(found_prop)) == (coarse, fine, prop), label
        assert rest == "0" * 16, label
        assert on_units == live, label
        assert off_units == "".join("1" if bit == "0" else "0" for bit in live), label


def test_every_line_flop_takes_the_complement_of_its_level():
    # The kit's flip-flop of a line that resets high stores d_n, which the
    # behavioural flip-flop never reads, so each instance's d_n is checked here
    text = (ROOT / "rtl" / "bank_lines.sv").read_text()
    instances = re.findall(r"line_flop #\(.*?\) (\w+) \((.*?)\);", text, re.S)
    print(f"{len(instances)} line flip-flop instances: {[name for name, _ in instances]}")
    assert len(instances) == 5
    pairs = {"on_line": ("on_next", "off_next"), "off_line": ("off_next", "on_next")}
    for name, ports in instances:
        d = re.search(r"\.d\s+\(([^()]*(?:\([^()]*\))?[^()]*)\)", ports)[1].strip()
        d_n = re.search(r"\.d_n\s+\(([^()]*(?:\([^()]*\))?[^()]*)\)", ports)[1].strip()
        print(f"{name}: d {d}, d_n {d_n}")
        if name in pairs:
            assert (d, d_n) == pairs[name]
        else:
            assert d_n == f"!{d}"
    print("the off line's pick takes the on line's levels inverted, so off_next is !on_next")
    assert re.search(r"on_pick \(\s*\.levels\s+\(\{search_up\[k\], search_down\[k\], filter_on_up\[k\], "
                     r"filter_on_down\[k\]\}\)", text)
    assert re.search(r"off_pick \(\s*\.levels\s+\(\{!search_up\[k\], !search_down\[k\], !filter_on_up\[k\], "
                     r"!filter_on_down\[k\]\}\)", text)
