"""Comparator equations against hand calculations."""

import math
import re
import time
from pathlib import Path

import pytest

from ortdroopsizer import devices, engine, spec
from ortdroopsizer.blocks import strongarm, strongarm_sizing
from ortdroopsizer.blocks.strongarm_sizing import BLOCK, equation_sizes, score
from ortdroopsizer.kits import get_kit
from ortdroopsizer.netlist import DesignError, render

ROOT = Path(__file__).resolve().parents[1]
DESIGN = Path(__file__).parent / "cases" / "strongarm" / "design.toml"
TARGETS = ROOT / "design" / "sky130" / "targets.toml"


def specification():
    return spec.load(ROOT / "spec" / "wur_supply.toml", "sky130", ROOT)


# Pelgrom terms


def test_pair_width_matches_hand_calculation():
    print("equations: pair width for 1.12 mV at A_VT 5.384 mV um")
    # 2 x 5.384^2 / (1.12^2 x 0.35) = 57.974 / 0.43904 = 132.05 um
    assert strongarm.pair_width_for_sigma(5.384, 1.12, 0.35) == pytest.approx(132.05, rel=0.001)


def test_pair_sigma_matches_hand_calculation():
    print("equations: pair sigma of 16 x 8 um at 0.35 um")
    # sqrt(2) x 5.384 / sqrt(128 x 0.35) = 7.6141 / 6.6933 = 1.1376 mV
    assert strongarm.pair_sigma_mv(5.384, 128.0, 0.35) == pytest.approx(1.1376, rel=0.001)


def test_width_and_sigma_are_inverse():
    print("equations: width and sigma inverse")
    width = strongarm.pair_width_for_sigma(6.0, 2.5, 0.35)
    assert strongarm.pair_sigma_mv(6.0, width, 0.35) == pytest.approx(2.5, rel=1e-9)


def test_share_sigma_counts_fingers_and_series():
    print("equations: share sigma of 4 fingers x 2 um, 3 in series")
    # 0.5 x sqrt(2) x 9.714 / sqrt(4 x 2 x 3 x 0.35) = 0.5 x 13.738 / 2.8983 = 2.3700 mV
    assert strongarm.share_sigma_mv(0.5, 9.714, 4, 2.0, 3, 0.35) == pytest.approx(2.3700, rel=0.001)

    # Without the chain the area is a third, so sigma is sqrt(3) larger, 4.1049 mV
    assert strongarm.share_sigma_mv(0.5, 9.714, 4, 2.0, 1, 0.35) == pytest.approx(4.1049, rel=0.001)

    # Trade series links for fingers, and flip the share's sign
    assert strongarm.share_sigma_mv(-0.5, 9.714, 12, 2.0, 1, 0.35) == pytest.approx(2.3700, rel=0.001)

    # Take the input pair at a share of one
    assert strongarm.share_sigma_mv(-1.0, 5.384, 16, 8.0, 1, 0.35) == pytest.approx(1.1376, rel=0.001)
    assert strongarm.share_sigma_mv(0.0, 5.384, 16, 8.0, 1, 0.35) == 0.0


def test_combined_sigma_adds_in_quadrature():
    print("equations: combined sigma")
    assert strongarm.combined_sigma_mv(3.0, 4.0) == pytest.approx(5.0)
    assert strongarm.combined_sigma_mv(2.0, 0.0, 0.0) == pytest.approx(2.0)


# Gain, headroom and current


def test_preamp_gain_matches_hand_calculation():
    print("equations: preamp gain for a 0.4 V drop")
    # kT/q at 0 C: 8.617e-5 x 273.15 = 23.537 mV; 0.4 / (1.4 x 0.023537) = 12.139
    assert strongarm.preamp_gain(0.4, 0.0) == pytest.approx(12.139, rel=0.001)

    # kT/q at 27 C: 25.864 mV; 0.4 / (1.4 x 0.025864) = 11.047, and 15.466 with a slope factor of 1
    assert strongarm.preamp_gain(0.4, 27.0) == pytest.approx(11.047, rel=0.001)
    assert strongarm.preamp_gain(0.4, 27.0, slope=1.0) == pytest.approx(15.466, rel=0.001)


def test_common_source_and_tail_width():
    print("equations: common source and tail width at slow_cold")
    # 0.900 - 0.549 - 0.050 = 0.301 V
    source = strongarm.common_source_v(0.900, 0.549, 0.050)
    assert source == pytest.approx(0.301, abs=1e-6)

    # 720 x 24 x 0.05^2 = 43.2 uA, over 720 x (0.404 x 0.301 - 0.301^2 / 2) = 720 x 0.07630 = 54.94 uA per um
    assert strongarm.tail_width(720.0, 24.0, 0.05, 720.0, 0.404, 0.301) == pytest.approx(0.7863, rel=0.002)


# Finger split


def test_split_fingers():
    print("equations: finger split")
    assert strongarm.split_fingers(0.1, 0.42) == (1, 0.42)
    assert strongarm.split_fingers(8.0, 0.42) == (1, 8.0)
    assert strongarm.split_fingers(8.001, 0.42) == (2, 4.005)
    assert strongarm.split_fingers(46.68, 0.42, largest_um=4.0) == (12, 3.89)


def test_split_fingers_with_a_step():
    print("equations: finger split in fours")
    # 132.05 / 8 = 16.5 fingers, up to 20 in fours; 132.05 / 20 = 6.6025, up to 6.605 um
    assert strongarm.split_fingers(132.05, 0.42, step=4) == (20, 6.605)

    # Just at and just past 16 fingers of 8 um
    assert strongarm.split_fingers(128.0, 0.42, step=4) == (16, 8.0)
    assert strongarm.split_fingers(128.01, 0.42, step=4) == (20, 6.405)

    # Keep at least one step, each finger at least the minimum width
    assert strongarm.split_fingers(1.0, 0.42, step=4) == (4, 0.42)


# Targets


def targets_text(fine=(1.4, 28.0), coarse=(1.4, 28.0), run="7"):
    """A targets file with the offset sigma and decision time of both instances."""
    lines = ['design = "test"']
    if run is not None:
        lines.append(f"run = {run}")
    for name, values in (("strongarm_fine", fine), ("strongarm_coarse", coarse)):
        if values is None:
            continue
        sigma, delay = values
        lines += ["", f"[{name}]"]
        if sigma is not None:
            lines.append(f"offset_sigma_mv = {sigma}")
        if delay is not None:
            lines.append(f"decision_within_ns = {delay}")
        lines.append("update_delay_ns = 44.0")
    return "\n".join(lines) + "\n"


def write_targets(folder, text):
    path = folder / "targets.toml"
    path.write_text(text)
    return path


def test_read_targets_of_a_good_file(tmp_path):
    print("targets: both instances and the run")
    values, run = strongarm.read_targets(write_targets(tmp_path, targets_text((1.2, 30.0), (1.3, 26.0), "9")))
    assert values == {("strongarm_fine", "offset_sigma_mv"): 1.2, ("strongarm_fine", "decision_within_ns"): 30.0,
                      ("strongarm_coarse", "offset_sigma_mv"): 1.3, ("strongarm_coarse", "decision_within_ns"): 26.0}
    assert run == 9


def test_missing_targets_file_fails(tmp_path):
    print("targets: missing file")
    with pytest.raises(DesignError, match="no targets file"):
        strongarm.read_targets(tmp_path / "absent.toml")


def test_garbled_targets_file_fails(tmp_path):
    print("targets: garbled file")
    with pytest.raises(DesignError):
        strongarm.read_targets(write_targets(tmp_path, "[strongarm_fine\noffset_sigma_mv = = 1\n"))


@pytest.mark.parametrize("instance", ["strongarm_fine", "strongarm_coarse"])
def test_missing_instance_fails(tmp_path, instance):
    print(f"targets: no [{instance}]")
    text = targets_text(**{instance.split("_")[1]: None})
    with pytest.raises(DesignError, match=rf"no \[{instance}\]"):
        strongarm.read_targets(write_targets(tmp_path, text))

    # Refuse a number where the table was due
    text = f"{instance} = 1.4\n" + targets_text(**{instance.split("_")[1]: None})
    with pytest.raises(DesignError, match=rf"no \[{instance}\]"):
        strongarm.read_targets(write_targets(tmp_path, text))


@pytest.mark.parametrize("instance", ["fine", "coarse"])
@pytest.mark.parametrize("values, key", [
    ((0, 28.0), "offset_sigma_mv"),
    ((-1.4, 28.0), "offset_sigma_mv"),
    ((1.4, 0.0), "decision_within_ns"),
    ((1.4, -0.001), "decision_within_ns"),
    (("true", 28.0), "offset_sigma_mv"),
    ((1.4, "false"), "decision_within_ns"),
    (('"1.4"', 28.0), "offset_sigma_mv"),
    (("inf", 28.0), "offset_sigma_mv"),
    ((1.4, "nan"), "decision_within_ns"),
    ((None, 28.0), "offset_sigma_mv"),
    ((1.4, None), "decision_within_ns"),
])
def test_bad_target_value_fails(tmp_path, instance, values, key):
    print(f"targets: [strongarm_{instance}] {key} from {values}")
    text = targets_text(**{instance: values})
    with pytest.raises(DesignError, match=rf"\[strongarm_{instance}\] needs a positive number {key}"):
        strongarm.read_targets(write_targets(tmp_path, text))


def test_smallest_positive_target_passes(tmp_path):
    print("targets: values just above zero")
    values, _ = strongarm.read_targets(write_targets(tmp_path, targets_text((0.001, 0.001), (0.001, 0.001))))
    assert set(values.values()) == {0.001}


@pytest.mark.parametrize("run", [None, "true", "7.0", '"7"'])
def test_missing_or_bad_run_fails(tmp_path, run):
    print(f"targets: run {run}")
    with pytest.raises(DesignError, match="no run number"):
        strongarm.read_targets(write_targets(tmp_path, targets_text(run=run)))


@pytest.mark.parametrize("fine, coarse", [((1.2, 30.0), (1.3, 26.0)), ((1.3, 26.0), (1.2, 30.0))])
def test_targets_take_the_tighter_instance(tmp_path, fine, coarse):
    print(f"targets: fine {fine}, coarse {coarse}")
    path = write_targets(tmp_path, targets_text(fine, coarse, "9"))
    targets = strongarm.targets_from(specification(), path)
    assert targets.sigma_mv == 1.2
    assert targets.schematic_sigma_mv == pytest.approx(1.2 / strongarm.LAYOUT_MARGIN)
    assert targets.delay_ns == 26.0
    assert targets.loop_run == 9 and targets.targets_file == str(path)
    assert targets.current_ua == strongarm.CURRENT_UA
    assert targets.common_mode_v == pytest.approx(0.900)
    assert targets.vdd_min_v == pytest.approx(0.95)
    assert targets.clock_mhz == 10


def test_targets_from_a_missing_file_fail(tmp_path):
    print("targets: comparator targets without a targets file")
    with pytest.raises(DesignError, match="no targets file"):
        strongarm.targets_from(specification(), tmp_path / "absent.toml")


def test_locked_rows_cap_loose_targets(tmp_path):
    print("targets: instance targets above the locked rows")
    # The rows allow 5 mV sigma, and 15 mV / 3 for the spread
    path = write_targets(tmp_path, targets_text((6.0, 30.0), (5.5, 30.0)))
    assert strongarm.targets_from(specification(), path).sigma_mv == 5.0


def test_committed_targets_file_reads():
    print("targets: the committed targets file")
    import tomllib
    data = tomllib.loads(TARGETS.read_text())
    targets = strongarm.targets_from(specification(), TARGETS)
    assert targets.sigma_mv == min(5.0, *(data[name]["offset_sigma_mv"] for name in strongarm.INSTANCES))
    assert targets.delay_ns == min(data[name]["decision_within_ns"] for name in strongarm.INSTANCES)
    assert targets.loop_run == data["run"]


# Starting sizes


def committed_targets():
    return strongarm.targets_from(specification(), TARGETS)


def test_equation_sizes_on_sky130():
    print("equations: starting sizes on sky130")
    kit = get_kit("sky130")
    table = devices.read("sky130", ROOT)
    targets = committed_targets()
    parts, notes = equation_sizes(kit, table, targets)
    assert set(parts) == set(strongarm.PARTS)

    # Check the input pair: fingers in fours, enough width, and sigma within its share
    fingers, width, series = parts["input_p"]
    assert parts["input_n"] == parts["input_p"]
    assert fingers % strongarm.INPUT_FINGER_STEP == 0 and series == 1
    assert fingers * width >= notes["input_width_um"]
    input_sigma = strongarm.pair_sigma_mv(table.device("n").avt_mv_um, fingers * width, kit.length_um)
    print(f"equations: input pair {fingers} x {width} um, {input_sigma:.4f} mV against {notes['input_sigma_mv']:.4f}")
    assert input_sigma <= strongarm.INPUT_SHARE * targets.schematic_sigma_mv
    assert notes["input_sigma_mv"] == pytest.approx(strongarm.INPUT_SHARE * targets.schematic_sigma_mv)

    # Check headroom and the split of the rest of the budget
    assert notes["common_source_slow_v"] > 0.1
    rest = math.sqrt(targets.schematic_sigma_mv**2 - notes["input_sigma_mv"] ** 2) / math.sqrt(2)
    assert notes["latch_stage_sigma_mv"] == pytest.approx(rest)
    for name in ("release", "latch_p"):
        assert parts[name][0] * parts[name][1] >= notes[f"{name}_width_um"], name
    for name, (count, finger_width, links) in parts.items():
        assert finger_width >= kit.min_width_um and count >= 1 and links == 1, name


@pytest.mark.parametrize("step_mv, fails", [(-1.0, True), (1.0, False)])
def test_equation_sizes_stop_just_past_the_headroom(step_mv, fails):
    print(f"equations: common mode {step_mv:+} mV from 100 mV across the tail")
    kit = get_kit("sky130")
    table = devices.read("sky130", ROOT)
    targets = committed_targets()
    slow = table.device("n").corner("slow_cold")
    common_mode = slow.vt_sat_v + strongarm.INPUT_OVERDRIVE_V + 0.1 + step_mv / 1000
    shifted = type(targets)(**{**vars(targets), "common_mode_v": common_mode})
    if fails:
        with pytest.raises(ValueError, match="below 100 mV"):
            equation_sizes(kit, table, shifted)
    else:
        assert equation_sizes(kit, table, shifted)[1]["common_source_slow_v"] == pytest.approx(0.101)


# Score


def design():
    """Candidate and fixed parts of the test design."""
    return BLOCK.incumbent(DESIGN)


def figures(delay=(10.0, 20.0), down=(5.0, 6.0), wrong=(0.01, 0.02), current=(2.0, 3.0), decided=(1, 1),
            share_input=(-0.5, -1.0), order=1):
    """Figures at two corners, the second worse unless the order is reversed."""
    corners = ["tt", "slow_cold"][::order]
    return {
        corner: {"delay_up_ns": delay[i], "delay_down_ns": down[i], "wrong_v": wrong[i], "current_ua": current[i],
                 "decided": decided[i], "trip_mv": 0.0, "share_input": share_input[i], "share_reset": 0.0,
                 "share_latch_p": 0.0, "share_latch_n": 0.0, "share_release": 0.0}
        for i, corner in enumerate(corners)
    }


def judge(values, targets=None):
    kit = get_kit("sky130")
    table = devices.read("sky130", ROOT)
    candidate, fixed = design()
    return score(kit, table, targets or committed_targets(), candidate, fixed, values)


@pytest.mark.parametrize("order", [1, -1])
def test_score_takes_the_worst_corner_in_both_orders(order):
    print(f"score: worst corner, order {order}")
    worse = "slow_cold" if order == 1 else "tt"
    _, judged = judge(figures(order=order))
    assert judged["worst_delay_ns"] == 20.0 and judged["worst_delay_corner"] == worse
    assert judged["worst_wrong_v"] == 0.02 and judged["worst_wrong_corner"] == worse
    assert judged["worst_current_ua"] == 3.0 and judged["worst_current_corner"] == worse
    assert judged["worst_sigma_corner"] == worse

    # Take the slower of the two edges
    _, judged = judge(figures(delay=(10.0, 20.0), down=(22.0, 6.0), order=order))
    assert judged["worst_delay_ns"] == 22.0 and judged["worst_delay_corner"] == ("tt" if order == 1 else "slow_cold")

    # Take the lower decided flag
    _, judged = judge(figures(decided=(1, 0), order=order))
    assert judged["decided"] == 0 and not judged["feasible"]


def test_score_sigma_and_cost_match_hand_calculation():
    print("score: sigma, area and cost of the test design")
    cost, judged = judge(figures(current=(2.0, 3.0)))

    # Input share of one at the worst corner: 1.1376 mV from the 16 x 8 um pair alone
    assert judged["worst_sigma_mv"] == pytest.approx(1.1376, rel=0.001)
    assert judged["sigma_mv"]["tt"] == pytest.approx(0.5688, rel=0.001)

    # Cost: 3.0 / 4.5 + 1.1376 / (1.4 / 1.1) + area / 1000 with no penalty
    assert judged["feasible"]
    assert cost == pytest.approx(3.0 / 4.5 + 1.1376 / (1.4 / 1.1) + judged["gate_area_um2"] / 1000, rel=0.001)


def test_score_gate_area_is_the_netlist_area():
    print("score: gate area against the rendered netlist, dummies left out")
    _, judged = judge(figures())
    sizes = strongarm.read_design(DESIGN)
    text = render("sky130", "strongarm", sizes)
    widths = [float(width) for width in re.findall(r"^X(?!dummy_)\S+ .* w=(\S+) l=0.35$", text, re.M)]
    area = sum(widths) * 0.35
    print(f"score: {judged['gate_area_um2']:.2f} um2 reported, {area:.2f} um2 in the netlist")
    assert judged["gate_area_um2"] == pytest.approx(area, rel=1e-6)


def sigma_at(share_input):
    return judge(figures(share_input=(0.0, share_input)))[1]["worst_sigma_mv"]


@pytest.mark.parametrize("name, values", [
    ("delay", {"delay": (10.0, 28.01)}),
    ("delay down", {"down": (10.0, 28.01)}),
    ("wrong level", {"wrong": (0.01, 0.351)}),
    ("decided", {"decided": (1, 0)}),
])
def test_score_fails_each_limit_just_past(name, values):
    print(f"score: {name} just past its limit")
    assert not judge(figures(**values))[1]["feasible"]


@pytest.mark.parametrize("name, values", [
    ("delay", {"delay": (10.0, 27.99)}),
    ("delay down", {"down": (10.0, 27.99)}),
    ("wrong level", {"wrong": (0.01, 0.349)}),
])
def test_score_passes_each_limit_just_inside(name, values):
    print(f"score: {name} just inside its limit")
    assert judge(figures(**values))[1]["feasible"]


@pytest.mark.parametrize("scale, feasible", [(0.99, True), (1.01, False)])
def test_score_sigma_just_either_side(scale, feasible):
    print(f"score: sigma at {scale} of the target")
    # Put sigma on the target by the input share alone, which scales it linearly
    targets = committed_targets()
    share = -targets.schematic_sigma_mv / sigma_at(-1.0) * scale
    _, judged = judge(figures(share_input=(0.0, share)))
    assert judged["worst_sigma_mv"] == pytest.approx(targets.schematic_sigma_mv * scale, rel=1e-9)
    assert judged["feasible"] is feasible


@pytest.mark.parametrize("current, within", [(4.49, True), (4.51, False), (100.0, False)])
def test_current_is_a_cost_and_not_a_limit(current, within):
    print(f"score: {current} uA against the {strongarm.CURRENT_UA} uA allowance")
    cost, judged = judge(figures(current=(1.0, current)))
    assert judged["feasible"]
    assert judged["current_within_allowance"] is within
    low_cost, _ = judge(figures(current=(1.0, 1.5)))
    assert cost - low_cost == pytest.approx((current - 1.5) / strongarm.CURRENT_UA)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_score_refuses_a_figure_that_is_not_finite(bad):
    print(f"score: delay {bad}")
    with pytest.raises(ValueError, match="not a finite number"):
        judge(figures(delay=(10.0, bad)))


def test_score_refuses_a_missing_share():
    print("score: figures without share_release")
    values = figures()
    del values["tt"]["share_release"]
    with pytest.raises(KeyError):
        judge(values)


# Sizing bench on ngspice


def test_sizing_bench_measures_the_test_design(tmp_path):
    print("sizing bench: test design at tt")
    kit = get_kit("sky130")
    targets = committed_targets()
    candidate, fixed = design()
    batch = strongarm_sizing.make_batch(kit, fixed, targets, [candidate])
    start = time.monotonic()
    values = engine.evaluate(kit, [specification().corner("tt")], batch, tmp_path, workers=1)["tt"][0]
    print(f"sizing bench: {values}, {time.monotonic() - start:.0f} s")

    # Expect a symmetric decision, the input pair's full share, and small shares of the other pairs
    assert values["decided"] == 1
    assert values["delay_up_ns"] == pytest.approx(values["delay_down_ns"], rel=0.01)
    assert values["share_input"] == pytest.approx(-1.0, rel=0.02)
    for pair in strongarm.PAIRS:
        if pair != "input":
            assert abs(values[f"share_{pair}"]) < 0.5, pair
