# Tests of the fine bank's sizes, its reduced extraction and the bank's views

import re
import sys
from pathlib import Path

import numpy as np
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
    base = [bank_sizes.solve(*steps[unit]) for unit in range(4)]  # 1, 2, 4 and 8 codes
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


def layout_order():
    """ORDER as layout/fine_bank.py builds it, without KLayout."""
    source = (ROOT / "layout" / "fine_bank.py").read_text()
    scope = {}
    exec(source[source.index("GROUP_FIRST ="):source.index("UNITS = len(ORDER)")], scope)
    return scope["ORDER"]


def test_layout_reads_every_unit_on_the_grid():
    order = layout_order()
    print(f"order up the bank {order}")
    assert sorted(order) == list(range(43))
    units = re.findall(r"^XU(\d+) .* lb=(\S+) ax=(\S+) wsw=(\S+)", bank_sizes.BANK.read_text(), re.M)
    assert len(units) == 43


def test_layout_rows_hold_one_unit_of_each_group():
    import fit_bank
    order = layout_order()
    group_of = {unit: group for group, first in fit_bank.GROUPS.items() for unit in range(first, first + 10)}
    rows = [order[3 + 4 * row:7 + 4 * row] for row in range(10)]
    for row in rows:
        assert sorted(map(str, (group_of[unit] for unit in row))) == sorted(map(str, fit_bank.GROUPS))
        assert len({unit - fit_bank.GROUPS[group_of[unit]] for unit in row}) == 1
    assert sorted(order[:3]) == sorted(fit_bank.PROP_UNITS)


def test_thermometer_units_are_one_cell():
    import fit_bank
    lines = {int(match[1]): match[2] for match in
             re.finditer(r"^XU(\d+) ta tb on\d+ off\d+ vss fine_unit (dc=.*?wsw=\S+)", bank_sizes.BANK.read_text(), re.M)}
    for group, units in fit_bank.THERMOMETER.items():
        print(f"group {group}: {lines[units[0]]}")
        assert len({lines[unit] for unit in units}) == 1


def test_unit_plates_reach_ground_in_either_state():
    text = bank_sizes.BANK.read_text()
    unit = re.search(r"^\.subckt fine_unit.*?^\.ends fine_unit", text, re.S | re.M)[0]
    resistors = [tuple(line.split()[1:3]) for line in unit.splitlines() if " rhigh " in line]
    switches = {line.split()[2]: tuple(line.split()[1:4:2]) for line in unit.splitlines() if " sg13_lv_nmos " in line}
    print(f"bias resistors {resistors}, switches {switches}")
    assert len(resistors) == 3
    for closed in switches.values():
        reached, edges = {"vss"}, resistors + [closed]
        for _ in edges:
            reached |= {b for a, b in edges if a in reached} | {a for a, b in edges if b in reached}
        assert {"nat", "nab", "nbt", "nbb"} <= reached


def synthetic_weights(codes, errors):
    """Unit weights of groups with the given code weights, each unit off its share by errors[unit]."""
    import fit_bank
    weights = np.zeros(fit_bank.UNITS)
    for group, first in fit_bank.GROUPS.items():
        for bit in range(3):
            weights[first + bit] = codes[group] * 2 ** bit
        weights[first + 3:first + 10] = codes[group] * 8
    for unit, shares in fit_bank.PROP_UNITS.items():
        weights[unit] = sum(share * codes[group] for group, share in shares.items())
    return weights * np.array([1.0 + errors.get(unit, 0.0) for unit in range(fit_bank.UNITS)])


def test_fit_makes_each_group_binary_and_its_thermometer_units_one_cell():
    import fit_bank
    codes = {"base": 0.224, 3: 0.0126, 4: 0.0252, 5: 0.0504}
    weights = synthetic_weights(codes, {0: 0.02, 11: -0.3, 14: 0.01, 15: -0.01, 33: 0.05})
    factors = fit_bank.corrections(weights)
    print(f"factors {[round(factors[unit], 4) for unit in range(fit_bank.UNITS)]}")
    fitted = weights * np.array([factors[unit] for unit in range(fit_bank.UNITS)])
    for group, first in fit_bank.GROUPS.items():
        code = fit_bank.per_code(fitted, group)
        assert fitted[first:first + 3] == pytest.approx(code * np.array([1, 2, 4]), rel=0.005)
        assert fitted[first + 3:first + 10].mean() == pytest.approx(8 * code, rel=1e-9)
    assert len({factors[unit] for unit in fit_bank.THERMOMETER[3]}) == 1
    assert factors[14] == pytest.approx(factors[20])


def test_prop_trims_bring_each_prop_unit_to_its_share():
    import fit_bank
    codes = {"base": 0.224, 3: 0.0126, 4: 0.0252, 5: 0.0504}
    weights = synthetic_weights(codes, {10: -0.2, 31: 0.25, 42: 1.0})
    factors = fit_bank.corrections(weights)
    print(f"prop factors {[factors[unit] for unit in fit_bank.PROP_UNITS]}")
    centre = fit_bank.PROP_CENTRE
    assert factors[10] == pytest.approx(centre / 0.8, rel=1e-3)
    assert factors[31] == pytest.approx(centre / 1.25, rel=1e-3)
    assert factors[42] == pytest.approx(centre / 2.0, rel=1e-3)


def test_level_brings_each_group_to_its_design_step():
    import fit_bank
    text = bank_sizes.BANK.read_text()
    design = fit_bank.design_codes(text)
    print(f"design codes {design}")
    weights = synthetic_weights({group: 0.9 * code for group, code in design.items()}, {})
    level = fit_bank.level_factors(weights, text)
    for group, first in fit_bank.GROUPS.items():
        assert level[first] == pytest.approx(1 / 0.9)
    assert level[10] == pytest.approx(1 / 0.9)


def test_fit_writes_only_the_trims():
    import fit_bank
    text = ("XU0 ta tb on0 off0 vss fine_unit dc={(1*step0)*0.95000} cx=14.05 ; binary weight\n"
            "XU10 ta tb on10 off10 vss fine_unit dc={(step0/4+step3/8)*0.95381} cx=12.83 ; quarter code\n")
    written = fit_bank.write_trims(text, {0: 1.01})
    assert "dc={(1*step0)*0.95950} cx=14.05 ; binary weight" in written
    assert "dc={(step0/4+step3/8)*0.95381} cx=12.83" in written


def test_fit_refuses_a_run_short_of_units():
    import fit_bank
    with pytest.raises(SystemExit):
        fit_bank.unit_weights({f"unit_cap_ff_{unit}": 1.0 for unit in range(42)})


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
