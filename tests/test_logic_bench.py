# Clock model and band gains of the logic bench

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "tests" / "logic")]

import band_gains  # noqa: E402
import clock_model  # noqa: E402
import spilc_cases  # noqa: E402
from model import loop  # noqa: E402

GENERATOR = ROOT / "scripts" / "band_gains.py"


def flat_bands(f_zero=4.0e9, weight=2e-4):
    """Bands with binary fine weights of `weight` a code and a quarter-code prop."""
    return loop.Bands(np.full(64, f_zero) * (1 - 0.003 * np.arange(64)),
                      np.tile(weight * 2.0 ** np.arange(6), (64, 1)), np.full(64, weight / 4))


def test_johnson_states_decode_to_their_counts():
    print("encoding and decoding the eight div8 states")
    states = [clock_model.johnson_state(count) for count in range(8)]
    assert states == [0b0000, 0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000]
    assert [clock_model.johnson_count(state) for state in states] == list(range(8))
    assert clock_model.johnson_state(11) == clock_model.johnson_state(3)


def test_unused_cycle_stays_off_the_johnson_cycle():
    print("running div8 from each state of the unused cycle")
    unused = clock_model.UNUSED_CYCLE
    assert [clock_model.ring_after(unused[0], clocks) for clocks in range(8)] == list(unused)
    assert clock_model.ring_after(unused[0], 8) == unused[0]
    assert not any(clock_model.johnson_legal(state) for state in unused)
    assert sorted(unused + tuple(clock_model.johnson_state(count) for count in range(8))) == list(range(16))

    # Read its Johnson counts, which step by 1, 3, 5, 3 and so show 4 a half reference cycle
    steps = [(clock_model.johnson_count(after) - clock_model.johnson_count(before)) % 8
             for before, after in zip(unused, unused[1:] + unused[:1])]
    assert steps == [1, 3, 5, 3, 1, 3, 5, 3]
    assert {sum(steps[k:k + 4]) % 8 for k in range(5)} == {4}


def test_legal_ring_steps_through_the_johnson_cycle():
    print("stepping div8 from 0000 through eight clocks")
    assert [clock_model.ring_after(0, clocks) for clocks in range(8)] == [
        clock_model.johnson_state(count) for count in range(8)]


def test_loaded_state_runs_until_div8_reset():
    print("loading 1011 into a running div8, then resetting it")
    model = clock_model.ClockModel(flat_bands(), detector_sigma_ps=0.0)
    model.set_codes(1, 1, 0, 0, 0)
    model.load_state(0b1011)
    assert model.sample() == 0b1011
    model.advance(clock_model.CYCLES_PER_STATE / model.frequency * 1e12 * 1.01)
    assert model.sample() == 0b0110
    model.set_codes(1, 0, 0, 0, 0)
    assert model.sample() == 0 and model.loaded is None
    model.set_codes(1, 1, 0, 0, 0)
    assert clock_model.johnson_legal(model.sample())


def test_loaded_legal_state_moves_the_phase():
    print("loading the state three counts on into a running div8")
    model = clock_model.ClockModel(flat_bands(), detector_sigma_ps=0.0, start_phase=0.5)
    model.set_codes(1, 1, 0, 0, 0)
    model.load_state(clock_model.johnson_state(3))
    assert model.sample() == clock_model.johnson_state(3)
    assert model.phase == pytest.approx(12.5)


def test_load_into_a_held_divider_fails():
    print("loading a state while div_rst_n holds div8")
    model = clock_model.ClockModel(flat_bands())
    model.set_codes(1, 0, 0, 0, 0)
    with pytest.raises(clock_model.ModelError):
        model.load_state(0b0010)


def test_stuck_line_shows_in_every_sample():
    print("holding s1 high in reset and while counting")
    model = clock_model.ClockModel(flat_bands(), detector_sigma_ps=0.0)
    model.stick_lines(0b0010, 0b0010)
    model.set_codes(1, 0, 0, 0, 0)
    assert model.sample() == 0b0010
    model.set_codes(1, 1, 0, 0, 0)
    samples = []
    for _ in range(8):
        samples.append(model.sample())
        model.advance(clock_model.CYCLES_PER_STATE / model.frequency * 1e12)
    assert all(sample & 0b0010 for sample in samples)
    assert not all(clock_model.johnson_legal(sample) for sample in samples)


def test_resets_counts_pulses_and_cycles():
    print("counting div8 resets in a made-up history, then in one with an unknown level")
    levels = [1, 0, 1, 1, 0, 0, 1, 0]
    assert spilc_cases.resets([{"div_rst_n": level} for level in levels]) == (3, 4)
    assert spilc_cases.resets([]) == (0, 0)
    with pytest.raises(ValueError):
        spilc_cases.resets([{"div_rst_n": 1}, {"div_rst_n": 2}])


def test_detector_says_early_when_div_leads():
    print("placing div 10 ps ahead of ref, then 10 ps behind")
    model = clock_model.ClockModel(flat_bands(), detector_sigma_ps=0.0)
    model.set_codes(1, 1, 0, 0, 0)
    f = model.frequency
    model.phase = 32 + 10e-12 * f
    assert model.decide() == 1
    model.phase = 32 - 10e-12 * f
    assert model.decide() == 0


def test_half_cycle_advances_four_states_at_target():
    print("running half a reference cycle at 4.0 GHz")
    bands = flat_bands().scaled(loop.F_TARGET / 4.0e9)
    model = clock_model.ClockModel(bands, detector_sigma_ps=0.0, start_phase=0.5)
    model.set_codes(1, 0, 0, 0, 0)
    model.set_codes(1, 1, 0, 0, 0)
    before = clock_model.johnson_count(model.sample())
    model.advance(clock_model.T_REF_PS // 2)
    assert (clock_model.johnson_count(model.sample()) - before) % 8 == 4


def test_placed_puts_the_target_at_each_place():
    print("placing the target at places 0 and 15 of the home band")
    bands = flat_bands()
    for place in (0, 15):
        scaled, band, code = clock_model.placed(bands, place)
        assert abs(clock_model.band_frequency(scaled, band, code) / loop.F_TARGET - 1) < 1e-12
        assert code == pytest.approx((place + 0.5) * 63 / 16)


def test_excursion_takes_the_worst_side_in_either_order():
    print("judging 0.1% above and 0.3% below the target in both orders")
    high, low = loop.F_TARGET * 1.001, loop.F_TARGET * 0.997
    assert clock_model.excursion([high, low]) == pytest.approx(0.003)
    assert clock_model.excursion([low, high]) == pytest.approx(0.003)
    with pytest.raises(clock_model.ModelError):
        clock_model.excursion([])


def test_gains_file_loads_every_corner():
    print("reading the committed band gains")
    tables = clock_model.read_gains()
    assert sorted(tables) == sorted(clock_model.CORNERS)
    for bands in tables.values():
        step, _ = bands.relative_gain(clock_model.home_band(bands), 20)
        assert 50e-6 < step < 200e-6


def test_garbled_or_short_gains_fail(tmp_path):
    print("reading a gains file with a band missing, then one with a bad number")
    lines = clock_model.GAINS.read_text().splitlines()
    short = tmp_path / "short.csv"
    short.write_text("\n".join(line for line in lines if not line.startswith("slow,40,")))
    with pytest.raises(clock_model.ModelError, match="63"):
        clock_model.read_gains(short)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(line.replace("typ,3,", "typ,3,x") for line in lines))
    with pytest.raises(clock_model.ModelError):
        clock_model.read_gains(garbled)


def write_sweeps(path, sweeps):
    grid = band_gains.blocks.ac_grid()
    path.write_text("".join(f" {f:.10e} {value:.12e}\n" for sweep in sweeps for f, value in zip(grid, sweep)))


def write_run(folder, band_scale=1.0, drop=None):
    """A blocks run folder of an ideal tank whose bands sit 0.3% apart and whose units add known
    capacitance, a code 1e-4 and prop 2.5e-5 of band 4's tank; drop names a file left out."""
    blocks = band_gains.blocks
    runs = folder / "run"
    omega = 2 * np.pi * blocks.ac_grid()
    inductance = 1e-9
    tank = {band: 1.0 / ((2 * np.pi * 4.4e9 * band_scale * (1 - 0.003 * band)) ** 2 * inductance)
            for band in range(64)}
    unit_c = np.array([blocks.unit_codes(unit) * 1e-4 * tank[4] for unit in range(blocks.UNIT_COUNT)])
    units = unit_c[:, None] * omega[None, :]

    def zero(band):
        return omega * tank[band] - 1.0 / (omega * inductance)

    for name, *_ in blocks.ac_jobs():
        (runs / name).mkdir(parents=True)
    write_sweeps(runs / "units" / "units.txt", zero(blocks.UNIT_BAND) + units)
    write_sweeps(runs / "units" / "zero.txt", [zero(blocks.UNIT_BAND)])
    for first in range(0, 64, 8):
        write_sweeps(runs / f"bands{first:02d}" / "zero.txt", [zero(band) for band in range(first, first + 8)])
        band = blocks.check_band(first)
        write_sweeps(runs / f"bands{first:02d}" / "checks.txt",
                     [zero(band) + blocks.live_matrix(band)[fine, prop] @ units for fine, prop in blocks.CHECK_CODES])
    if drop:
        (runs / drop).unlink()

    # Print the transients 1 % above .ac's steps and 2 % above its prop, the band frequency 0.2 % low
    printed = folder / "printed.out"
    figures = [f"tran_band{band}_corrected_ghz = {4.4 * band_scale * (1 - 0.003 * band) * 0.998}"
               for band in blocks.RANGE_BANDS]
    if not drop:
        table = band_gains.tables(runs)
        for band in blocks.CARRY_BANDS:
            fine, prop = blocks.ac_steps(table[band])
            figures += [f"tran_band{band}_step{code}_ppm = {fine[code - 1] * 1.01:.10g}" for code in (8, 16)]
            figures += [f"tran_band{band}_prop32_ppm = {prop[32] * 1.02:.10g}"]
    printed.write_text("\n".join(figures) + "\n")
    return runs, printed


def test_generator_keeps_weights_and_calibrates_frequency(tmp_path):
    print("generating gains from a made-up run with known weights")
    runs, printed = write_run(tmp_path)
    rows = band_gains.corner_table(runs, printed)
    assert len(rows) == 64
    band, f_zero, *weights = rows[4]
    print(f"band 4: {f_zero / 1e9:.6f} GHz, weights {weights}")
    assert f_zero == pytest.approx(4.4e9 * (1 - 0.012) * 0.998, rel=1e-9)
    assert weights[0] == pytest.approx(1e-4 * 1.01, rel=1e-6)
    assert weights[5] == pytest.approx(32e-4 * 1.01, rel=1e-6)
    assert weights[6] == pytest.approx(2.5e-5 * 1.02, rel=1e-6)

    # Scale another band's weights by its tank capacitance
    _, f_other, *other = rows[0]
    assert other[0] == pytest.approx(1e-4 * 1.01 * (1 / (1 - 0.012)) ** 2, rel=1e-6)


def test_generator_refuses_a_missing_resonance(tmp_path):
    print("running the generator on a run that lacks one band_ac file")
    runs, printed = write_run(tmp_path, drop="bands16/zero.txt")
    args = [sys.executable, str(GENERATOR), "--output", str(tmp_path / "out.csv")]
    for corner in ("typ", "slow", "fast"):
        args += ["--run", corner, str(runs), str(printed)]
    result = subprocess.run(args, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "bands16/zero.txt" in result.stderr
    assert not (tmp_path / "out.csv").exists()


