"""Coarse chain equations, templates and sizing judgement."""

import functools
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ortdroopsizer import devices, sizing, spec
from ortdroopsizer.blocks import chain, chain_sizing
from ortdroopsizer.kits import KitError, get_kit
from ortdroopsizer.netlist import DesignError, render

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "chain"
TARGETS = CASES / "targets.toml"

# Figures of a chain that meets every target at every corner
GOOD = {"handoff_ns": 0.4, "bit_ns": 0.4, "flag_ns": 1.0, "dff_on_ns": 3.0, "dff_off_ns": 5.0, "enable_load_ff": 200.0, "current_ua": 1.0,
        "vgl_ua": 0.1, "sag_mv": 10.0, "decided": 1.0}
CORNERS = ("tt", "slow_cold", "fast_hot", "sf_cold", "fs_hot")


@functools.cache
def sky130():
    """Kit, table, specification, targets and equation sizes of sky130."""
    kit = get_kit("sky130")
    table = devices.read("sky130", ROOT)
    specification = spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT)
    targets = chain.targets_from(specification, TARGETS)
    parts, notes = chain.equation_sizes(kit, table, targets)
    return kit, table, specification, targets, parts, notes


def sizes_of(parts, names):
    return {name: SimpleNamespace(fingers=parts[name][0], w_finger=parts[name][1], series=parts[name][2])
            for name in names}


# Equations against hand calculations


def test_selector_pull_down_against_hand():
    print("chain: the selector's pull-down width against a hand calculation at slow_cold")
    kit, table, _, targets, parts, _ = sky130()

    # Discharge half the swing of a 41.6 um coarse gate in half the 0.5 ns hand-off
    gate_ff = 41.6 * 0.35 * table.device("p").cgg_on_ff_per_um2
    slow = table.device("n").corner("slow_cold")
    current = slow.beta_ua_per_v2_um / 2 * (0.95 - slow.vt_sat_v) ** 2
    hand = chain.EDGE_FACTOR * gate_ff * 0.475 / (0.25 * current)
    print(f"chain: gate {gate_ff:.2f} fF, {current:.2f} uA/um, hand {hand:.3f} um, equations {parts['latch_n'][1]} um")
    assert parts["latch_n"][1] == pytest.approx(hand, abs=0.005)
    assert 116.0 < gate_ff < 118.0


def test_chain_stage_against_hand():
    print("chain: the chain stage's width against its node's charge at slow_cold")
    kit, table, _, targets, parts, notes = sky130()

    # Charge Q's estimate half way through two PMOS in series in half the hand-off
    slow = table.device("p").corner("slow_cold")
    current = slow.beta_ua_per_v2_um / 2 * (0.95 - slow.vt_sat_v) ** 2
    hand = chain.EDGE_FACTOR * 2 * (notes["q_ff"] - chain.DRAIN_FF_PER_UM * parts["chain_enable"][1]) * 0.475 / (
        0.25 * current)
    print(f"chain: Q {notes['q_ff']:.2f} fF, hand {hand:.3f} um, equations {parts['chain_enable'][1]} um")
    assert parts["chain_enable"][1] == pytest.approx(hand, rel=0.01)
    assert parts["chain_data"][1] == parts["chain_enable"][1]


def test_keeper_series_against_hand():
    print("chain: keeper devices in series from the triode conductance")
    fast = SimpleNamespace(beta_ua_per_v2_um=547.1, vt_sat_v=0.4404)

    # Hold 52.5 mV against 1 uA with one 0.42 um device of 140 uS
    conductance = 547.1 * 0.42 * (1.05 - 0.4404)
    assert chain.keeper_series(0.42, fast, 1.05, 1.0, 0.0525) == math.floor(conductance * 0.0525 / 1.0) == 7
    assert chain.keeper_series(0.42, fast, 1.05, 7.4, 0.0525) == 1
    with pytest.raises(ValueError, match="positive"):
        chain.keeper_series(0.42, fast, 1.05, 0.0, 0.0525)


def test_hold_hand_formulas():
    print("chain: bare-node rise time and keeper sag from their formulas")
    assert chain.bare_hold_ns(24.0, 0.105, 1.25) == pytest.approx(2.016)
    corner = SimpleNamespace(beta_ua_per_v2_um=500.0, vt_sat_v=0.45)

    # Add the resistances of a 0.42 um keeper and its 0.42 um enable in series
    resistance = 2 / (500.0 * 0.42 * 0.6)
    assert chain.keeper_sag_mv(1.0, corner, [(0.42, 1), (0.42, 1)], 1.05) == pytest.approx(resistance * 1000)
    with pytest.raises(ValueError, match="leakage"):
        chain.bare_hold_ns(24.0, 0.105, 0.0)
    with pytest.raises(ValueError, match="overdrive"):
        chain.keeper_sag_mv(1.0, SimpleNamespace(beta_ua_per_v2_um=500.0, vt_sat_v=1.2), [(0.42, 1)], 1.05)


def test_width_for_refuses_no_time_and_no_current():
    with pytest.raises(ValueError, match="no time"):
        chain.width_for(10.0, 0.0, 50.0)
    with pytest.raises(ValueError, match="no overdrive"):
        chain.width_for(10.0, 0.25, 0.0)


def test_bit_time_too_short_for_the_chain_stage():
    print("chain: a bit time shorter than the chain stage's share stops the equations")
    kit, table, _, targets, _, _ = sky130()
    short = chain.Targets(**{**vars(targets), "bit_ns": 0.25})
    with pytest.raises(ValueError, match="input inverter"):
        chain.equation_sizes(kit, table, short)


# Targets


def test_targets_read_the_loop_run_and_the_hold_row():
    _, _, _, targets, _, _ = sky130()
    assert (targets.bit_ns, targets.handoff_ns, targets.coarse_width_um, targets.loop_run) == (0.5, 0.5, 41.6, 7)
    assert targets.hold_ns == 200.0
    assert (targets.vdd_min_v, targets.vdd_max_v) == (0.95, 1.05)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("bit_ns = 0.5", "bit_ns = -0.5"), r"\[chain\] needs a positive number bit_ns"),
    (lambda text: text.replace("handoff_ns = 0.5", 'handoff_ns = "fast"'), "positive number handoff_ns"),
    (lambda text: text.replace("[bank]\ncoarse_width_um = 41.6", ""), r"no \[bank\]"),
    (lambda text: text.replace("run = 7", ""), "no run number"),
    (lambda text: text.replace("[chain]", "[chain"), "table declaration"),
])
def test_targets_refuse_a_garbled_file(tmp_path, edit, message):
    path = tmp_path / "targets.toml"
    path.write_text(edit(TARGETS.read_text()))
    _, _, specification, _, _, _ = sky130()
    with pytest.raises(DesignError, match=message):
        chain.targets_from(specification, path)


def test_targets_refuse_a_missing_file(tmp_path):
    _, _, specification, _, _, _ = sky130()
    with pytest.raises(DesignError, match="no targets file"):
        chain.targets_from(specification, tmp_path / "targets.toml")


# Templates on both kits


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
@pytest.mark.parametrize("block, names", [("tspc_latch", chain.LATCH_PARTS), ("tri_selector", chain.SELECTOR_PARTS)])
def test_templates_render_every_device(kit_name, block, names):
    print(f"chain: {block} on {kit_name}")
    kit = get_kit(kit_name)
    _, _, _, _, parts, _ = sky130()
    text = render(kit_name, block, sizes_of(parts, names))

    # Count the devices of every part, one per finger and per device in series
    expected = sum(parts[name][0] * parts[name][2] for name in names)
    shared = {"track_n": 3, "flag_p": 2, "flag_n": 2, "set_p": 2, "set_n": 2, "dff_n": 2, "latch_p": 2}
    expected += sum((count - 1) * parts[name][0] * parts[name][2] for name, count in shared.items() if name in names)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == expected
    assert all(kit.nmos in line or kit.pmos in line for line in lines)
    assert not any(re.search(r"\bm\s*=", line) for line in lines)

    # Check the ports and the units of the kit
    ports = "D B Q ENT TRI TRI_N VDD VSS" if block == "tspc_latch" else "B Q G ENT SET_N TRI TRI_N VGL VDD VSS"
    assert f".subckt {block} {ports}" in text
    assert f"l={kit.length_um:g}{kit.size_unit}" in lines[0]


def test_selector_pull_downs_reach_the_gate_low_level():
    _, _, _, _, parts, _ = sky130()
    text = render("sky130", "tri_selector", sizes_of(parts, chain.SELECTOR_PARTS))
    assert re.search(r"^Xlatch_n_0 G Q VGL VSS ", text, re.M)
    assert re.search(r"^Xdff_enable_n_0 dff_down TRI VGL VSS ", text, re.M)


def test_template_refuses_an_unknown_kit():
    _, _, _, _, parts, _ = sky130()
    with pytest.raises(KitError, match="nokit"):
        render("nokit", "tspc_latch", sizes_of(parts, chain.LATCH_PARTS))


# Sizing corners and the worst-corner pick


def test_sizing_corners_add_the_skewed_corners():
    _, _, specification, _, _, _ = sky130()
    block = chain_sizing.ChainCell("tspc_latch")
    corners, every = sizing.sizing_corners(specification, block)
    assert [corner.name for corner in every] == list(CORNERS)
    assert corners == every
    picked, _ = sizing.sizing_corners(specification, block, "fs_hot,tt")
    assert [corner.name for corner in picked] == ["fs_hot", "tt"]
    with pytest.raises(spec.SpecError, match="no corner 'ss_hot'"):
        sizing.sizing_corners(specification, block, "ss_hot")


def judged(figures_by_corner, block_name="tspc_latch"):
    kit, table, _, targets, parts, _ = sky130()
    block = chain_sizing.ChainCell(block_name)
    fixed = {"parts": {name: list(value) for name, value in parts.items()}, "other": "equations"}
    candidate = {name: parts[chain_sizing.SHARED[name][0]][1] for name in block.search}
    return block.score(kit, table, targets, candidate, fixed, figures_by_corner)


def corners_with(**changes):
    """Good figures at every corner, with {corner: {figure: value}} changes."""
    return {corner: {**GOOD, **changes.get(corner, {})} for corner in CORNERS}


@pytest.mark.parametrize("slow, skewed, corner", [(0.45, 0.48, "sf_cold"), (0.48, 0.45, "slow_cold")])
def test_worst_bit_time_in_both_orders(slow, skewed, corner):
    print(f"chain: bit time {slow} ns at slow_cold and {skewed} ns at sf_cold, worst at {corner}")
    _, result = judged(corners_with(slow_cold={"bit_ns": slow}, sf_cold={"bit_ns": skewed}))
    assert result["worst_bit_corner"] == corner
    assert result["worst_bit"] == max(slow, skewed)


@pytest.mark.parametrize("fast, skewed, corner", [(7.0, 18.0, "fs_hot"), (18.0, 7.0, "fast_hot")])
def test_worst_current_in_both_orders(fast, skewed, corner):
    _, result = judged(corners_with(fast_hot={"current_ua": fast}, fs_hot={"current_ua": skewed}))
    assert (result["worst_current_corner"], result["worst_current"]) == (corner, 18.0)


@pytest.mark.parametrize("figure, limit, above", [
    ("bit_ns", 0.5, True), ("handoff_ns", 0.5, True), ("flag_ns", chain_sizing.FLAG_LIMIT_NS, True),
    ("dff_on_ns", chain_sizing.STEP_LIMIT_NS, True), ("dff_off_ns", chain_sizing.STEP_LIMIT_NS, True),
    ("decided", 1.0, False),
])
def test_limits_just_either_side(figure, limit, above):
    print(f"chain: {figure} just inside and just past {limit}")
    step = 0.001 if above else -0.001
    _, inside = judged(corners_with(slow_cold={figure: limit - step}))
    _, past = judged(corners_with(slow_cold={figure: limit + step}))
    assert inside["feasible"] and not past["feasible"]


def test_sag_limit_just_either_side():
    # Hold the share of the supply at fs_hot, 1.05 V
    limit_mv = chain_sizing.SAG_LIMIT_SHARE * 1050
    _, inside = judged(corners_with(fs_hot={"sag_mv": limit_mv - 0.1}))
    _, past = judged(corners_with(fs_hot={"sag_mv": limit_mv + 0.1}))
    assert inside["feasible"] and not past["feasible"]
    assert past["worst_sag_corner"] == "fs_hot"


def test_undecided_chain_costs_a_bounded_amount():
    cost, result = judged(corners_with(tt={"bit_ns": 1e9, "decided": 0.0}))
    assert not result["feasible"]
    assert cost < 1000


def test_missing_figure_stops_the_judgement():
    figures = corners_with()
    del figures["fs_hot"]["current_ua"]
    with pytest.raises(KeyError, match="current_ua"):
        judged(figures)


def test_non_finite_figure_stops_the_judgement():
    with pytest.raises(ValueError, match="not a finite number"):
        judged(corners_with(tt={"handoff_ns": float("nan")}))


def test_design_file_of_a_cell_round_trips(tmp_path):
    kit, _, _, _, parts, _ = sky130()
    path = tmp_path / "tspc_latch.toml"
    path.write_text(chain.design_text(kit, "tspc_latch", parts, "Written by the test."))
    from ortdroopsizer.blocks import tspc_latch
    sizes = tspc_latch.read_design(path)
    assert {name: (size.fingers, size.w_finger, size.series) for name, size in sizes.items()} == {
        name: parts[name] for name in chain.LATCH_PARTS}


def test_crossings_span_every_process_and_end():
    _, _, specification, _, _, _ = sky130()
    corners = chain.crossings(specification.conditions)
    assert len(corners) == 20 == len({corner.name for corner in corners})
    assert {(corner.process, corner.temp, corner.vdd) for corner in corners} == {
        (process, temp, vdd) for process in chain.PROCESSES for temp in (0.0, 85.0) for vdd in (0.95, 1.05)}
    assert corners[0].name == "tt_0c_0v95"


# Junctions and wiring of the schematic


def test_instance_adds_junctions_of_each_side():
    kit = get_kit("sky130")
    line = kit.instance("a", "d", "g", "s", "b", "n", 2.0, ("contact", "link"))
    contact, link = kit.diffusion_um
    assert f"ad={2.0 * contact:.4g} pd={2.0 + 2 * contact:.4g}" in line
    assert f"as={2.0 * link:.4g} ps={2.0 + 2 * link:.4g}" in line
    assert "ad={w_chain*0.24}" in kit.instance("a", "d", "g", "s", "b", "p", "w_chain", ("contact", "contact"))
    assert " ad=" not in kit.instance("a", "d", "g", "s", "b", "n", 2.0)
    with pytest.raises(KitError, match="neither contact nor link"):
        kit.instance("a", "d", "g", "s", "b", "n", 2.0, ("contact", "edge"))


def test_instance_leaves_junctions_to_a_kit_without_them():
    kit = get_kit("ihp-sg13g2")
    assert " ad=" not in kit.instance("a", "d", "g", "s", "b", "n", 2.0, ("contact", "link"))


def test_extracted_wiring_sums_each_net():
    from ortdroopsizer.blocks import chain_benches
    wiring = chain_benches.extracted_wiring(CASES / "extracted.spice")

    # Count a coupling capacitor on both its nets and leave out the supplies
    assert wiring["Q"] == pytest.approx(0.66495 + 1.31393 + 1.5646 + 0.06318)
    assert wiring["x"] == pytest.approx(0.06318 + 0.71611)
    assert set(wiring) == {"B", "Q", "x", "D"}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("6.6495e-16", "six"), "not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Cw")), "no wiring"),
])
def test_extracted_wiring_refuses_a_garbled_netlist(tmp_path, edit, message):
    from ortdroopsizer.blocks import chain_benches
    path = tmp_path / "tspc_latch.spice"
    path.write_text(edit((CASES / "extracted.spice").read_text()))
    with pytest.raises(DesignError, match=message):
        chain_benches.extracted_wiring(path)


def test_cells_carry_the_wiring_inside_each_subcircuit():
    from ortdroopsizer.blocks import chain_benches
    kit, _, _, _, parts, _ = sky130()
    text = chain_benches.cells(kit, sizes_of(parts, chain.LATCH_PARTS), sizes_of(parts, chain.SELECTOR_PARTS),
                               {"tspc_latch": {"Q": 4.0, "x": 1.5}})
    latch = text[:text.index(".ends tspc_latch")]
    assert "Cwire_0 Q VSS 4f" in latch and "Cwire_1 x VSS 1.5f" in latch
    assert "Cwire" not in text[text.index(".ends tspc_latch"):]
