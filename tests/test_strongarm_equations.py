"""Strong-arm equations against hand calculations."""

import math
from pathlib import Path

import pytest

from ortdroopsizer import devices, engine, spec
from ortdroopsizer.blocks import strongarm, strongarm_sizing
from ortdroopsizer.blocks.strongarm_sizing import equation_sizes, score, sigma_of
from ortdroopsizer.kits import get_kit

ROOT = Path(__file__).resolve().parents[1]


def test_pair_width_matches_hand_calculation():
    print("equations: pair width for 1.7 mV at A_VT 5.809 mV um")
    # 2 x 5.809^2 / (1.7^2 x 0.35) = 67.49 / 1.0115 = 66.72 um
    assert strongarm.pair_width_for_sigma(5.809, 1.7, 0.35) == pytest.approx(66.72, rel=0.005)


def test_pair_sigma_matches_hand_calculation():
    print("equations: pair sigma of 16 um x 0.35 um")
    # sqrt(2) x 5.809 / sqrt(5.6) = 8.215 / 2.366 = 3.471 mV
    assert strongarm.pair_sigma_mv(5.809, 16.0, 0.35) == pytest.approx(3.471, rel=0.005)


def test_width_and_sigma_are_inverse():
    print("equations: width and sigma inverse")
    width = strongarm.pair_width_for_sigma(6.0, 2.5, 0.35)
    assert strongarm.pair_sigma_mv(6.0, width, 0.35) == pytest.approx(2.5, rel=1e-9)


def test_common_source_and_tail_width():
    print("equations: common source and tail width at slow_cold")
    # 0.900 - 0.549 - 0.050 = 0.301 V
    source = strongarm.common_source_v(0.900, 0.549, 0.050)
    assert source == pytest.approx(0.301, abs=1e-6)

    # 720 x 24 x 0.05^2 = 43.2 uA, over 720 x (0.404 x 0.301 - 0.301^2 / 2) = 720 x 0.07630 = 54.94 uA per um
    assert strongarm.tail_width(720.0, 24.0, 0.05, 720.0, 0.404, 0.301) == pytest.approx(0.7863, rel=0.002)


def test_latch_share_is_the_inverse_gain():
    print("equations: latch share")
    # 0.05 / (2 x 0.549) = 0.04554
    assert strongarm.latch_share(0.05, 0.549) == pytest.approx(0.04554, rel=0.002)


def test_combined_sigma_adds_in_quadrature():
    print("equations: combined sigma")
    assert strongarm.combined_sigma_mv(3.0, 4.0) == pytest.approx(5.0)
    assert strongarm.combined_sigma_mv(2.0, 0.0, 0.0) == pytest.approx(2.0)


def test_switching_current_matches_hand_calculation():
    print("equations: switching current of 100 fF at 1.05 V and 10 MHz")
    # 100 fF x 1.05 V x 10 MHz = 1.05 uA
    assert strongarm.switching_current_ua(100.0, 1.05, 10.0) == pytest.approx(1.05, rel=1e-6)


def test_split_fingers():
    print("equations: finger split")
    assert strongarm.split_fingers(66.72, 0.42) == (9, 7.415)
    assert strongarm.split_fingers(0.1, 0.42) == (1, 0.42)
    assert strongarm.split_fingers(8.0, 0.42) == (1, 8.0)
    assert strongarm.split_fingers(8.001, 0.42) == (2, 4.005)


def test_targets_from_the_locked_rows():
    print("equations: targets from the specification")
    targets = strongarm.targets_from(spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT))
    assert targets.sigma_mv == pytest.approx(3.75)
    assert targets.common_mode_v == pytest.approx(0.900)
    assert targets.vdd_min_v == pytest.approx(0.95)


def test_equation_sizes_leave_the_tail_headroom():
    print("equations: starting sizes on sky130")
    kit = get_kit("sky130")
    table = devices.read("sky130", ROOT)
    targets = strongarm.targets_from(spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT))
    parts, notes = equation_sizes(kit, table, targets)
    count, width = parts["input"]
    assert count * width >= notes["input_width_um"]
    assert strongarm.pair_sigma_mv(table.nmos.avt_mv_um, count * width, kit.length_um) <= targets.sigma_mv
    assert notes["common_source_slow_v"] > 0.1
    assert parts["latch_n"][0] == 2


def judged(delay=(1.0, 2.0), wrong=(0.01, 0.02), current=(0.5, 0.9), decided=(1, 1), share=(0.2, 0.4), order=1):
    """Figures at two corners, the second worse unless the order is reversed."""
    corners = ["tt", "slow_cold"][::order]
    return {
        corner: {"delay_up_ns": delay[i], "delay_down_ns": delay[i] / 2, "wrong_v": wrong[i], "current_ua": current[i],
                 "decided": decided[i], "sensitivity_n": share[i], "sensitivity_p": 0.05}
        for i, corner in enumerate(corners)
    }


@pytest.mark.parametrize("order", [1, -1])
def test_score_takes_the_worst_corner_in_both_orders(order):
    print(f"equations: worst corner, order {order}")
    kit = get_kit("sky130")
    table = devices.read("sky130", ROOT)
    targets = strongarm.targets_from(spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT))
    fingers = {"input": 12, "latch_n": 2, "latch_p": 2, "tail": 6, "reset": 1}
    candidate = {"w_input": 5.56, "w_latch_n": 6.0, "w_latch_p": 6.0, "w_tail": 5.56, "w_reset": 1.0}
    _, result = score(kit, table, targets, candidate, fingers, judged(order=order))
    assert result["worst_delay_ns"] == 2.0
    assert result["worst_current_ua"] == 0.9
    assert result["worst_current_corner"] == ("slow_cold" if order == 1 else "tt")
    assert result["worst_sigma_corner"] == ("slow_cold" if order == 1 else "tt")
    assert result["worst_delay_corner"] == ("slow_cold" if order == 1 else "tt")


def test_score_marks_each_limit_just_past():
    print("equations: limits just past")
    kit = get_kit("sky130")
    table = devices.read("sky130", ROOT)
    targets = strongarm.targets_from(spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT))
    fingers = {"input": 12, "latch_n": 2, "latch_p": 2, "tail": 6, "reset": 1}
    candidate = {"w_input": 5.56, "w_latch_n": 6.0, "w_latch_p": 6.0, "w_tail": 5.56, "w_reset": 1.0}
    assert score(kit, table, targets, candidate, fingers, judged())[1]["feasible"]
    for figures in (judged(delay=(1.0, 5.01)), judged(wrong=(0.01, 0.351)), judged(current=(0.5, 4.51)),
                    judged(decided=(1, 0))):
        assert not score(kit, table, targets, candidate, fingers, figures)[1]["feasible"]

    # Find the latch share that puts sigma on the target, then step just either side of it
    base = sigma_of(kit, table, candidate, fingers, 0.0, 0.05)
    latch = sigma_of(kit, table, candidate, fingers, 1.0, 0.0) ** 2 - sigma_of(kit, table, candidate, fingers, 0.0, 0.0) ** 2
    share = math.sqrt(targets.sigma_mv**2 - base**2) / math.sqrt(latch)
    assert score(kit, table, targets, candidate, fingers, judged(share=(0.2, share * 0.99)))[1]["feasible"]
    assert not score(kit, table, targets, candidate, fingers, judged(share=(0.2, share * 1.01)))[1]["feasible"]


def committed_candidate():
    """Searched widths and finger counts of the committed design."""
    sizes = strongarm.read_design(ROOT / "design" / "sky130" / "strongarm.toml")
    names = {"input": "input_p", "latch_n": "latch_n", "latch_p": "latch_p", "tail": "tail", "reset": "reset"}
    candidate = {f"w_{name}": sizes[part].w_finger for name, part in names.items()}
    fingers = {name: sizes[part].fingers for name, part in names.items()}
    buffers = {name: (sizes[name].fingers, sizes[name].w_finger) for name in ("buffer_n", "buffer_p")}
    return candidate, fingers, buffers


def test_sizing_bench_measures_the_committed_design(tmp_path):
    print("sizing bench: committed design at tt")
    kit = get_kit("sky130")
    specification = spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT)
    targets = strongarm.targets_from(specification)
    candidate, fingers, buffers = committed_candidate()
    batch = strongarm_sizing.make_batch(kit, fingers, buffers, targets, [candidate])
    figures = engine.evaluate(kit, [specification.corner("tt")], batch, tmp_path, workers=1)["tt"][0]
    print(f"sizing bench: {figures}")

    # Expect a symmetric decision and a latch share between the square-law estimate and one
    assert figures["decided"] == 1
    assert figures["delay_up_ns"] == pytest.approx(figures["delay_down_ns"], rel=0.01)
    assert 0.05 < figures["sensitivity_n"] < 1.0
    assert figures["sensitivity_p"] < 0.05


def test_sizing_search_settles_on_a_balanced_middle(tmp_path, monkeypatch):
    print("sizing bench: no gate shift at slow_cold")
    kit = get_kit("sky130")
    specification = spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT)
    targets = strongarm.targets_from(specification)
    candidate, fingers, buffers = committed_candidate()

    # Leave the gates unshifted
    # The first middle is then exactly the trip point, where the latch is still balanced after 20 ns.
    monkeypatch.setattr(strongarm_sizing, "SHIFT_MV", 0.0)
    batch = strongarm_sizing.make_batch(kit, fingers, buffers, targets, [candidate])

    # Divide by 1 mV instead, so that the shares read the trip points in mV
    batch.analysis = [line.replace("/ 0.0", "/ 1.0") for line in batch.analysis]
    figures = engine.evaluate(kit, [specification.corner("slow_cold")], batch, tmp_path, workers=1)["slow_cold"][0]
    print(f"sizing bench: {figures}")
    assert figures["decided"] == 1
    assert figures["sensitivity_n"] < 0.001
