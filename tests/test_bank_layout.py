# Tests of the fine bank's sizes, its reduced extraction and the bank's views

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bank_sizes  # noqa: E402
import reduce_bank  # noqa: E402
import spicerun  # noqa: E402


def test_netlist_sizes_are_their_solve():
    text = bank_sizes.BANK.read_text()
    assert bank_sizes.write_sizes(text) == text, "run scripts/bank_sizes.py after changing a unit's dc or cx"


def test_sizes_lie_on_the_grid_and_grow_with_the_step():
    steps = bank_sizes.unit_steps(bank_sizes.BANK.read_text())
    base = [bank_sizes.solve(*steps[unit]) for unit in range(6)]
    print(f"base group lb {[lb for lb, _, _ in base]}, switch {[w for _, _, w in base]}")
    for lb, ax, wsw in base:
        for size in (lb, ax, wsw):
            assert abs(size / bank_sizes.GRID - round(size / bank_sizes.GRID)) < 1e-9
    assert [lb for lb, _, _ in base] == sorted(lb for lb, _, _ in base)
    assert [w for _, _, w in base] == sorted(w for _, _, w in base)


def test_solve_meets_the_step_it_was_given():
    dc, cx = 3.46, 17.55
    lb, ax, wsw = bank_sizes.solve(dc, cx)
    ca = bank_sizes.CA + bank_sizes.tank_coupling(bank_sizes.LA)
    cb = 1.5 * bank_sizes.WC * lb + 0.08 * (bank_sizes.WC + lb) + bank_sizes.tank_coupling(lb)
    cpa = bank_sizes.plate_load(cx, wsw, bank_sizes.LA)
    cpb = bank_sizes.plate_load(cx, wsw, lb)
    # live less dead, the switch's resistance left out: its share is 0.1 %
    step = cb * cb / (cb + cpb) - ca * ca / (ca + cpa)
    print(f"lb {lb} um, switch {wsw} um: step {step:.4f} fF for {dc}")
    assert step == pytest.approx(dc, rel=0.005)


NETLIST = """* fine_bank, extracted by Magic
.subckt fine_bank ta tb on0 off0 vss
X0 xu0_nat ta cap_cmim l=1.14u w=1.15u
X1 vss xu0_nat vss rhigh l=8u w=0.5u b=0
Rfloat0 net_9_86_1_0 0 1e15
Cw0 net_9_86_1_0 vss 1.4e-15
Cw1 net_9_86_1_0 xu0_nat 2e-18
Cw2 on0 xu0_nat 4e-18
Cw3 on0 off0 2.5e-14
Cw4 on0 off0 1e-15
Cw5 on0 vss 6e-15
.ends fine_bank
"""


def test_reduction_drops_floating_bodies_and_lumps_small_couplings():
    reduced = reduce_bank.reduce(NETLIST)
    print(reduced)
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in reduced.splitlines() if line.startswith("Cw")}
    assert "net_9_86_1_0" not in reduced and "Rfloat" not in reduced
    assert capacitors[("off0", "on0")] == pytest.approx(26e-15)
    assert capacitors[("on0", "vss")] == pytest.approx(6.004e-15)
    assert capacitors[("vss", "xu0_nat")] == pytest.approx(4e-18)
    assert ("on0", "xu0_nat") not in capacitors
    assert "X1 vss xu0_nat vss rhigh" in reduced
    assert reduced.startswith("* fine_bank, reduced by")


def test_reduction_refuses_a_netlist_without_wiring():
    with pytest.raises(SystemExit):
        reduce_bank.reduce(".subckt fine_bank ta tb\nX0 a ta cap_cmim l=1u w=1u\n.ends fine_bank\n")


def test_flat_bank_is_told_from_the_schematic():
    schematic = spicerun.cells_netlist()
    assert not spicerun.bank_is_flat(schematic)
    flat = spicerun.with_cell(schematic, "fine_bank", NETLIST)
    assert spicerun.bank_is_flat(flat)
    assert flat.count(".subckt fine_bank") == 1
    assert "fine_unit" not in re.search(r"\.subckt fine_bank.*?\.ends fine_bank", flat, re.S)[0]
    assert "XU0 " in spicerun.cells_netlist()


def test_replacing_a_missing_cell_fails():
    with pytest.raises(Exception):
        spicerun.with_cell(".subckt other a\n.ends other\n", "fine_bank", NETLIST)


def test_layout_reads_every_unit_on_the_grid():
    source = (ROOT / "layout" / "fine_bank.py").read_text()
    order = eval(re.search(r"ORDER = (\[[^\]]*\])", source, re.S)[1])
    assert sorted(order) == list(range(27))
    units = re.findall(r"^XU(\d+) .* lb=(\S+) ax=(\S+) wsw=(\S+)", bank_sizes.BANK.read_text(), re.M)
    assert len(units) == 27


def synthetic_resonances(groups, props):
    """Resonances of the reference bands for groups' per-code capacitance and the prop units' capacitance."""
    import blocks
    import fit_bank
    bands = {}
    for band in fit_bank.REFERENCE_BANDS:
        tank = 1.0 + 0.01 * band
        live = {"base": 1, 3: (band >> 3) & 1, 4: (band >> 4) & 1, 5: (band >> 5) & 1}
        f_ac = {"zero": tank ** -0.5}
        for bit in blocks.FINE_BITS:
            f_ac[f"bit{bit}"] = (tank + sum(groups[g] * 2 ** bit * live[g] for g in groups)) ** -0.5
        f_ac["full"] = (tank + sum(groups[g] * 63 * live[g] for g in groups)) ** -0.5
        f_ac["prop"] = (tank + props[6] + live[4] * props[19] + live[5] * props[26]) ** -0.5
        bands[band] = f_ac
    return bands


def test_prop_trims_bring_each_prop_unit_to_its_share():
    import fit_bank
    groups = {"base": 2e-4, 3: 1e-5, 4: 2e-5, 5: 4e-5}
    shares = {6: groups["base"] / 4 + groups[3] / 8, 19: groups[4] / 4, 26: groups[5] / 4}
    props = {6: 0.8 * shares[6], 19: 1.25 * shares[19], 26: 0.5 * shares[26]}
    f_ac = synthetic_resonances(groups, props)
    weights = fit_bank.group_weights(f_ac)
    measured = fit_bank.prop_weights(f_ac)
    factors = fit_bank.prop_corrections(weights, measured)
    print(f"prop factors {factors}")
    centre = fit_bank.PROP_CENTRE
    assert factors[6] == pytest.approx(1.25 * centre, rel=1e-3)
    assert factors[19] == pytest.approx(0.8 * centre, rel=1e-3)
    assert factors[26] == pytest.approx(2.0 * centre, rel=1e-3)


def test_figures_survive_notes_on_stderr(tmp_path):
    """A note that ngspice writes to stderr in the middle of a figure's line must not cost the figure."""
    deck = tmp_path / "notes.sp"
    deck.write_text("* notes\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"first = 1.5\"\nop\necho \"second = 2.5\"\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    printed = spicerun.ngspice(tmp_path, "notes.sp")
    assert printed["first"] == 1.5 and printed["second"] == 2.5
    assert (tmp_path / "ngspice.err").exists()


def test_reduction_refuses_a_floating_wire():
    floating_wire = NETLIST.replace(".ends fine_bank", "Rfloat1 net_1_0_2_0 0 1e15\nCw9 net_1_0_2_0 on0 3e-15\n.ends fine_bank")
    with pytest.raises(SystemExit):
        reduce_bank.reduce(floating_wire)
