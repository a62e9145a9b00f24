"""Closed-loop model."""

import math
import re
import shutil
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ortdroopsizer import cli, loop, loop_cases, spec as spec_module, switches
from ortdroopsizer.loop import LoopError
from ortdroopsizer.switches import SwitchError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "loop"
SWITCH_CASES = Path(__file__).parent / "cases" / "switches"
DESIGN = "design/sky130/loop.toml"
SPEC = "spec/wur_supply.toml"

# Set the regulator figures
UNIT_A = 8e-6
CAPACITOR_F = 100e-12
PERIOD_NS = 100.0
VREF = 0.9
VIN = 1.0
HEADROOM_V = 0.05

# Set the write-back scenario
PHASE_NS = 30.0
SLOW_BIT_NS = 30.0
START_TOTAL = 96
START_VOUT = 0.8499


# Build the synthetic regulator


def ideal_bank(unit_a=UNIT_A):
    """Bank of ideal current sources: total N gives N units at any VOUT.

    The current fades to zero over the last 50 mV below VIN only, so that a
    runaway VOUT stops at VIN; the hand calculations stay on the flat part.
    """
    grid = 0.5 + 0.0005 * np.arange(1001)
    share = np.clip(np.round((VIN - grid) / HEADROOM_V, 9), 0.0, 1.0)
    rows = [(total * unit_a * share).tolist() for total in range(loop.TOTAL_UNITS + 1)]
    return loop.Bank(corner="test", vin=VIN, gate_drive_v=VIN, unit_ua=unit_a * 1e6, fine_width_um=1.0,
                     strap_ohm=0.0, low_v=0.5, step_v=0.0005, current=rows)


def conditions(vrefh=VREF + 0.05, vrefl=0.5):
    return loop.Conditions(vref=VREF, vrefh=vrefh, vrefl=vrefl, capacitor_f=CAPACITOR_F, light_a=0.2e-3,
                           heavy_a=2e-3, edge_ns=10.0, period_ns=PERIOD_NS)


def timing(**changes):
    base = loop.Timing(ctcomp_fall_ns=4.0, ctcomp_rise_ns=4.0, bit_ns=0.5, handoff_ns=0.5, clock_delay_ns=15.0,
                       generator_ns=1.0, register_ns=4.0)
    return replace(base, **changes)


def vout_at(trace, time_ns):
    return float(np.interp(time_ns, trace.time_ns, trace.vout))


def coarse_on_at(trace, time_ns):
    """Coarse switches on just after a moment."""
    index = int(np.searchsorted(trace.time_ns, time_ns, side="right"))
    return trace.coarse_on[min(index, len(trace.coarse_on) - 1)]


def applied_edges(trace):
    return [edge for edge in trace.edges if edge[3]]


def next_delayed_rise(model, time_ns):
    """Next edge at which the registers show a new code."""
    shift = model.timing.generator_ns + model.timing.register_ns
    return model.next_delayed_edge(time_ns - shift, rising=True) + shift


# Compare with hand calculations


def test_one_fine_step_matches_the_hand_calculation():
    print("loop: one fine step of 8 uA into 100 pF against I x T / C")

    # Compute the hand calculation
    # 8 uA x 100 ns / 100 pF = 8e-6 A x 100e-9 s / 100e-12 F = 8 mV per CLK period
    expected_v = UNIT_A * PERIOD_NS * 1e-9 / CAPACITOR_F
    assert expected_v == pytest.approx(8e-3)

    # Hold VOUT below VREF
    total = 200
    delays = timing(ctcomp_fall_ns=0.0, ctcomp_rise_ns=0.0)
    model = loop.Loop(ideal_bank(), delays, loop.Rules(), conditions())
    load = loop.Load(((0.0, total * UNIT_A),))
    trace = model.run(load, 130.0, total, start_vout=VREF - 1e-3)
    assert not trace.droop_starts

    # Find the one step
    step = applied_edges(trace)[0]
    assert step[0] == pytest.approx(delays.update_ns)
    assert step[1] == total + 1
    assert vout_at(trace, step[0]) == pytest.approx(VREF - 1e-3, abs=1e-9)

    # Compare the rise per period
    rise = vout_at(trace, step[0] + PERIOD_NS) - vout_at(trace, step[0])
    print(f"loop: rise {rise * 1e3:.4f} mV in one period, hand {expected_v * 1e3:.4f} mV")
    assert rise == pytest.approx(expected_v, rel=0.01)


def test_undershoot_of_an_unanswered_ramp_matches_the_hand_calculation():
    print("loop: 1.8 mA in 10 ns into 100 pF with no response against 0.9 mV/ns^2 x t^2")

    # Compute the hand calculation
    # dV = (dI/dt) t^2 / 2C = (1.8 mA / 10 ns) x t^2 / 200 pF = 0.9 mV/ns^2 x t^2, so 90 mV at 10 ns
    ramp_a, ramp_ns = 1.8e-3, 10.0
    expected_v = ramp_a / ramp_ns / (2 * CAPACITOR_F) * 1e-9 * ramp_ns**2
    assert expected_v == pytest.approx(0.090)

    # Ramp between CLK edges
    total = 100
    start_ns = 10.0
    model = loop.Loop(ideal_bank(), timing(), loop.Rules(), conditions(vrefl=0.5), phase_ns=50.0)
    base_a = total * UNIT_A
    load = loop.Load(((0.0, base_a), (start_ns, base_a), (start_ns + ramp_ns, base_a + ramp_a)))
    trace = model.run(load, 40.0, total, start_vout=VREF)
    assert not trace.droop_starts and not trace.edges

    # Compare the fall
    fall = VREF - vout_at(trace, start_ns + ramp_ns)
    halfway = VREF - vout_at(trace, start_ns + ramp_ns / 2)
    print(f"loop: fall {fall * 1e3:.2f} mV at 10 ns, hand {expected_v * 1e3:.2f} mV; "
          f"{halfway * 1e3:.2f} mV at 5 ns, hand 22.50 mV")
    assert fall == pytest.approx(expected_v, rel=0.02)
    assert halfway == pytest.approx(expected_v / 4, rel=0.02)


def test_ctcomp_delay_counts_from_the_crossing():
    print("loop: EN_T falls ctcomp_fall_ns after VOUT crosses VREFL, with no CLK edge nearby")

    # Pull VOUT down 1 mV/ns from VREF to cross VREFL at 10 ns
    total = 100
    delays = timing(ctcomp_fall_ns=4.0)
    model = loop.Loop(ideal_bank(), delays, loop.Rules(), conditions(vrefl=VREF - 0.01), phase_ns=50.0)
    load = loop.Load(((0.0, total * UNIT_A + 100e-6),))
    trace = model.run(load, 200.0, total, start_vout=VREF)

    # Compare the fall of EN_T
    print(f"loop: EN_T falls at {trace.droop_starts[0]:.2f} ns, expected 14.00 ns")
    assert trace.droop_starts[0] == pytest.approx(10.0 + delays.ctcomp_fall_ns, abs=0.2)


# Step across coarse boundaries


def test_carry_and_borrow_move_the_total_by_one():
    print("loop: step_fine from (3, 32) up and from (3, 0) down")
    model = loop.Loop(ideal_bank(), timing(), loop.Rules(), conditions())
    model.floor = None

    # Carry up
    model.coarse, model.fine = 3, 32
    model.step_fine(+1)
    assert (model.coarse, model.fine) == (4, 1)
    assert loop.RATIO * model.coarse + model.fine == 3 * 32 + 32 + 1

    # Borrow down
    model.coarse, model.fine = 3, 0
    model.step_fine(-1)
    assert (model.coarse, model.fine) == (2, 31)
    assert loop.RATIO * model.coarse + model.fine == 3 * 32 - 1


def test_slow_ramp_crosses_a_coarse_boundary_one_unit_at_a_time():
    print("loop: load rising from 60 to 70 units over 3 us across the boundary at 64")
    first, last = 60, 70
    model = loop.Loop(ideal_bank(), timing(), loop.Rules(), conditions(vrefh=0.99))
    load = loop.Load(((0.0, first * UNIT_A), (200.0, first * UNIT_A), (3200.0, last * UNIT_A)))
    trace = model.run(load, 3600.0, first, start_vout=VREF)
    assert not trace.droop_starts

    # Check every applied move
    totals = [first] + [edge[1] for edge in applied_edges(trace)]
    moves = [after - before for before, after in zip(totals, totals[1:])]
    print(f"loop: {len(moves)} applied edges, totals {min(totals)} to {max(totals)}")
    assert max(abs(move) for move in moves) == 1

    # Check the boundary carry
    assert (64, 65) in list(zip(totals, totals[1:]))
    assert loop.split(first)[0] == 1
    assert loop.split(totals[-1])[0] == 2
    assert model.coarse == 2


# Write back after a droop


def write_back_model():
    """Model that droops from the start and is slow in its latch chain, so the frozen code is plain."""
    delays = timing(bit_ns=SLOW_BIT_NS)
    return loop.Loop(ideal_bank(), delays, loop.Rules(), conditions(vrefl=VREF - 0.05), phase_ns=PHASE_NS)


def test_carry_waits_for_a_late_write_back():
    print("loop: fine code 32 and VOUT below VREF while the write-back waits for the delayed CLK")
    model = write_back_model()
    delays = model.timing

    # Start below VREFL at (2, 32) and match the load to latch code 3
    matched_a = (START_TOTAL + loop.RATIO) * UNIT_A - 2e-6
    points = [(0.0, START_TOTAL * UNIT_A), (36.0, START_TOTAL * UNIT_A), (44.0, matched_a)]
    trace = model.run(loop.Load(tuple(points)), 260.0, START_TOTAL, start_vout=START_VOUT)
    assert len(trace.droop_starts) == 1 and len(trace.recoveries) == 1

    # Check the t2 window
    recovered = trace.recoveries[0]
    clock_rise = PHASE_NS + PERIOD_NS * math.floor((recovered - PHASE_NS) / PERIOD_NS)
    assert clock_rise < recovered < clock_rise + delays.update_ns
    print(f"loop: t2 at {recovered:.2f} ns, {recovered - clock_rise:.2f} ns after a CLK rise")

    # Check the late write-back
    frozen = coarse_on_at(trace, recovered)
    assert frozen == 3
    assert trace.writebacks == [pytest.approx(clock_rise + delays.update_ns)]
    written = trace.writebacks[0]
    assert written > recovered + delays.generator_ns
    t3_ns = next_delayed_rise(model, written)
    held = [edge for edge in trace.edges if written < edge[0] <= t3_ns]
    assert held and all(edge[1] == loop.RATIO * frozen + 32 and not edge[3] for edge in held)

    # Check the held fine code
    before = [fine for moment, fine in zip(trace.time_ns, trace.fine) if moment <= t3_ns]
    assert set(before) == {32}
    assert vout_at(trace, t3_ns + PERIOD_NS - delays.update_ns) < VREF

    # Check the carry after t3
    applied = applied_edges(trace)
    assert applied[0][0] == pytest.approx(t3_ns + PERIOD_NS)
    assert applied[0][1] == loop.RATIO * frozen + 32 + 1
    assert (model.coarse, model.fine, model.en_tri) == (frozen + 1, 1, True)
    print(f"loop: write-back at {written:.0f} ns, t3 at {t3_ns:.0f} ns, carry to ({model.coarse}, {model.fine}) "
          f"at {applied[0][0]:.0f} ns")


@pytest.mark.parametrize("moment", ["before_write_back", "before_t3"])
def test_droop_during_write_back_keeps_the_latches(moment):
    print(f"loop: a second droop {moment.replace('_', ' ')}")
    model = write_back_model()
    delays = model.timing
    start_a = START_TOTAL * UNIT_A

    # Step the load again
    if moment == "before_write_back":
        points = [(0.0, start_a), (38.5, start_a), (39.5, 188 * UNIT_A)]
    else:
        matched_a = (START_TOTAL + loop.RATIO) * UNIT_A - 2e-6
        points = [(0.0, start_a), (36.0, start_a), (44.0, matched_a), (60.0, matched_a), (61.0, 188 * UNIT_A)]
    trace = model.run(loop.Load(tuple(points)), 400.0, START_TOTAL, start_vout=START_VOUT)
    print(f"loop: droops {[round(t, 1) for t in trace.droop_starts]}, recoveries "
          f"{[round(t, 1) for t in trace.recoveries]}, write-backs {[round(t, 1) for t in trace.writebacks]}")
    assert len(trace.droop_starts) == 2 and len(trace.recoveries) == 2

    # Check the second droop window
    recovered, again, last = trace.recoveries[0], trace.droop_starts[1], trace.recoveries[1]
    if moment == "before_write_back":
        pending = next_delayed_rise(model, recovered)
        assert pending > recovered + delays.generator_ns
        assert recovered < again < pending
        assert not [written for written in trace.writebacks if written < last]
    else:
        first_t3_ns = next_delayed_rise(model, trace.writebacks[0])
        assert trace.writebacks[0] < again < first_t3_ns
        assert [edge[3] for edge in trace.edges if edge[0] == pytest.approx(first_t3_ns)] == [False]
    assert not [written for written in trace.writebacks if again <= written <= last]

    # Check that the latches kept the gates and climbed on from the frozen code
    frozen = coarse_on_at(trace, recovered)
    final = [written for written in trace.writebacks if written > last]
    assert len(final) == 1
    during = [coarse for time_ns, coarse in zip(trace.time_ns, trace.coarse_on) if recovered <= time_ns <= final[0]]
    assert min(during) == frozen
    rises = [coarse for time_ns, coarse in zip(trace.time_ns, trace.coarse_on) if again <= time_ns <= last
             and coarse > frozen]
    assert rises and rises[0] == frozen + 1

    # Check EN_TRI low until t3
    t3_ns = next_delayed_rise(model, final[0])
    applied = applied_edges(trace)
    assert applied and applied[0][0] > t3_ns
    latch = coarse_on_at(trace, last)
    held = [edge for edge in trace.edges if final[0] < edge[0] <= t3_ns]
    assert held and held[-1][1] == loop.RATIO * latch + 32
    print(f"loop: frozen code {frozen}, latch {latch} at the last recovery, write-back at {final[0]:.1f} ns, "
          f"first applied edge at {applied[0][0]:.0f} ns")


# Judge the sweep figures


def test_worst_load_picks_the_furthest_from_zero():
    print("loop: worst_load on unequal values in both orders and on a tie")
    positive = {"load_ua": 190.0, "mean_error_mv": 3.0}
    negative = {"load_ua": 192.0, "mean_error_mv": -7.0}
    assert loop_cases.worst_load([positive, negative]) is negative
    assert loop_cases.worst_load([negative, positive]) is negative

    # Break a tie
    mirror = {"load_ua": 194.0, "mean_error_mv": 7.0}
    assert loop_cases.worst_load([negative, mirror]) is negative
    assert loop_cases.worst_load([mirror, negative]) is mirror


GOOD_POINT = {"load_ua": 190.0, "mean_error_mv": 1.0}
NONE_POINT = {"load_ua": 192.0, "mean_error_mv": None}
NAN_POINT = {"load_ua": 194.0, "mean_error_mv": float("nan")}


@pytest.mark.parametrize("points", [[], [NONE_POINT], [NAN_POINT], [GOOD_POINT, NAN_POINT]],
                         ids=["empty", "none", "nan", "nan_second"])
def test_worst_load_refuses_a_missing_figure(points):
    print(f"loop: worst_load on {points}")
    with pytest.raises(LoopError):
        loop_cases.worst_load(points)


def test_worst_load_refuses_a_point_without_the_key():
    print("loop: worst_load on a point with no mean_error_mv")
    with pytest.raises(LoopError):
        loop_cases.worst_load([GOOD_POINT, {"load_ua": 192.0}])


def draw_figures(error_mv=0.0, droops=0):
    figures = {}
    for window in ("light_before", "heavy", "light_after"):
        figures[f"{window}_mean_error_mv"] = 0.0
        figures[f"{window}_droop_events"] = 0
    figures["heavy_mean_error_mv"] = error_mv
    figures["light_after_droop_events"] = droops
    return figures


def test_draw_passes_at_the_error_limit():
    print("loop: draw_passes at 24.9 mV, 25.1 mV and one droop")
    assert loop_cases.draw_passes(draw_figures(24.9))
    assert loop_cases.draw_passes(draw_figures(-24.9))
    assert not loop_cases.draw_passes(draw_figures(25.1))
    assert not loop_cases.draw_passes(draw_figures(-25.1))
    assert not loop_cases.draw_passes(draw_figures(0.0, droops=1))


def step_result(corner, undershoot_mv, case="step"):
    figures = draw_figures()
    figures["undershoot_mv"] = undershoot_mv
    return (SimpleNamespace(corner=corner, case=case), figures, None)


def test_judge_holds_the_undershoot_row():
    print("loop: judge at 149.9 mV and 150.1 mV of undershoot, both orders")
    assert loop_cases.judge([step_result("tt", 149.9)], ["tt"])[0] == []
    for results in ([step_result("tt", 149.9), step_result("slow_cold", 150.1, "second_step")],
                    [step_result("slow_cold", 150.1, "second_step"), step_result("tt", 149.9)]):
        reasons, _ = loop_cases.judge(results, ["tt", "slow_cold"])
        assert reasons == ["slow_cold second_step: undershoot 150.1 mV"]


def test_judge_limits_are_the_locked_rows():
    print("loop: the model's undershoot and VOUT error limits against the locked table")
    rows = {row.name: row for row in spec_module.load(ROOT / SPEC, "sky130", ROOT).rows}
    assert rows["undershoot"].maximum == loop_cases.UNDERSHOOT_LIMIT_MV
    for name in ("vout_error_light", "vout_error_heavy"):
        assert (rows[name].minimum, rows[name].maximum) == (-loop_cases.ERROR_LIMIT_MV, loop_cases.ERROR_LIMIT_MV)


def test_judge_refuses_a_step_without_undershoot():
    print("loop: judge on a step case with no undershoot figure")
    setting, figures, trace = step_result("tt", 10.0)
    del figures["undershoot_mv"]
    with pytest.raises(KeyError):
        loop_cases.judge([(setting, figures, trace)], ["tt"])


# Refuse missing and garbled inputs


def project_copy(folder, design_text=None, table=ROOT / "design/sky130/switches.toml"):
    """A root with the specification, the limits, a loop design and, if given, a switch table."""
    shutil.copytree(ROOT / "spec", folder / "spec")
    (folder / "signoff").mkdir()
    for path in (ROOT / "signoff").glob("*.limits.toml"):
        shutil.copy(path, folder / "signoff")
    (folder / "design/sky130").mkdir(parents=True)
    text = (ROOT / DESIGN).read_text() if design_text is None else design_text
    (folder / DESIGN).write_text(text)
    if table is not None:
        shutil.copy(table, folder / "design/sky130/switches.toml")
    return folder


def setting(root, design_path=DESIGN, load_ua=0.0):
    return loop_cases.Setting(root=str(root), kit="sky130", spec_path=SPEC, design_path=str(design_path),
                              corner="fast_cold", case="sweep", load_ua=load_ua)


def test_prepare_refuses_a_missing_switch_table(tmp_path):
    print("loop: prepare on a root with no switch table")
    root = project_copy(tmp_path, table=None)
    with pytest.raises(SwitchError, match="no switch table"):
        loop_cases.prepare(setting(root))


def test_prepare_refuses_a_truncated_switch_table(tmp_path):
    print("loop: prepare on a root whose switch table is cut short")
    truncated = SWITCH_CASES / "truncated"
    with pytest.raises(SwitchError):
        switches.read("sky130", truncated)

    # Give the cut table a whole root, since its case folder holds no specification
    root = project_copy(tmp_path, table=truncated / "design/sky130/switches.toml")
    with pytest.raises(SwitchError):
        loop_cases.prepare(setting(root))


@pytest.mark.parametrize("name", ["missing", "fine_width_text", "step_down_sideways", "unclosed_table"])
def test_design_reader_refuses_a_bad_design(name):
    print(f"loop: design file {name}")
    path = CASES / f"{name}.toml"
    assert path.is_file() == (name != "missing")
    with pytest.raises(LoopError):
        loop.read_design(path)
    with pytest.raises(LoopError):
        loop_cases.prepare(setting(ROOT, design_path=path))


def test_loop_command_refuses_an_empty_root(tmp_path):
    print("loop: ortdroopsizer loop on an empty root")
    assert cli.main(["--root", str(tmp_path), "loop", "--kit", "sky130"]) == 2
    assert list(tmp_path.iterdir()) == []


def test_loop_command_refuses_an_unknown_kit(tmp_path):
    print("loop: ortdroopsizer loop --kit nokit")
    project_copy(tmp_path)
    assert cli.main(["--root", str(tmp_path), "loop", "--kit", "nokit"]) == 2
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("table", ["missing", "truncated"])
def test_loop_command_refuses_a_bad_switch_table(tmp_path, table):
    print(f"loop: ortdroopsizer loop with a {table} switch table")
    source = None if table == "missing" else SWITCH_CASES / "truncated/design/sky130/switches.toml"
    project_copy(tmp_path, table=source)
    try:
        assert cli.main(["--root", str(tmp_path), "loop", "--kit", "sky130"]) == 2
    finally:
        assert not (tmp_path / "run").exists()


# Run cases on committed data


def test_capped_design_holds_the_light_load():
    print("loop: sweep at fast_cold, 200 uA, committed loop design")
    figures, _ = loop_cases.run_case(setting(ROOT, load_ua=200.0), keep_trace=False)
    print(f"loop: mean error {figures['mean_error_mv']:+.2f} mV, droops {figures['droop_events']}, "
          f"unit {figures['unit_ua']:.2f} uA at {figures['gate_drive_v']:.3f} V, total {figures['light_total']}")
    assert figures["droop_events"] == 0
    assert abs(figures["mean_error_mv"]) < loop_cases.ERROR_LIMIT_MV


@pytest.mark.xfail(strict=True, reason="at fast_cold and 200 uA the uncapped bank settles with no droop and a "
                   "mean error near -2 mV, so this sweep point does not show the finding")
def test_uncapped_design_fails_the_light_load(tmp_path):
    print("loop: sweep at fast_cold, 200 uA, loop design without unit_cap_ua")
    text = (ROOT / DESIGN).read_text()
    uncapped = re.sub(r"^unit_cap_ua\s*=.*\n", "", text, flags=re.MULTILINE)
    assert uncapped != text
    root = project_copy(tmp_path, design_text=uncapped)
    assert loop.read_design(root / DESIGN).unit_cap_ua is None

    # Run at full gate drive
    figures, _ = loop_cases.run_case(setting(root, load_ua=200.0), keep_trace=False)
    print(f"loop: mean error {figures['mean_error_mv']:+.2f} mV, droops {figures['droop_events']}, "
          f"unit {figures['unit_ua']:.2f} uA at {figures['gate_drive_v']:.3f} V, total {figures['light_total']}")
    assert figures["gate_drive_v"] == pytest.approx(1.05)
    assert figures["droop_events"] > 0 or abs(figures["mean_error_mv"]) > loop_cases.ERROR_LIMIT_MV


def test_uncapped_design_fires_the_droop_path_over_the_sweep(tmp_path):
    print("loop: whole light-load sweep at fast_cold, loop design without unit_cap_ua")
    text = (ROOT / DESIGN).read_text()
    uncapped = re.sub(r"^unit_cap_ua\s*=.*\n", "", text, flags=re.MULTILINE)
    root = project_copy(tmp_path, design_text=uncapped)

    # Count steady-state droops over every sweep load
    droops = 0
    for load_ua in loop_cases.SWEEP_UA:
        figures, _ = loop_cases.run_case(setting(root, load_ua=float(load_ua)), keep_trace=False)
        droops += figures["droop_events"]
        print(f"loop: {load_ua} uA, mean error {figures['mean_error_mv']:+.1f} mV, droops {figures['droop_events']}")
    assert droops > 0


# Check the CLK_1 generator over every recovery time


def test_clk1_pulse_never_shorter_than_the_clock_delay():
    print("loop: CLK_1 pulse and write-back delay for t2 every 0.1 ns over one CLK period")
    delays = timing(clock_delay_ns=20.0, generator_ns=8.0, register_ns=16.0)
    model = loop.Loop(ideal_bank(), delays, loop.Rules(), conditions())
    model.run(loop.Load(((0.0, 0.0),)), 1.0, START_TOTAL, start_vout=VREF)

    # Recover at each t2 and read what the generator scheduled
    shortest, longest_wait, longest_t3 = math.inf, 0.0, 0.0
    for step in range(1000):
        recovered = 200.0 + 0.1 * step
        model.now = recovered
        model.queue = []
        model.recover()
        writeback = [entry[0] for entry in model.queue if entry[3] == "writeback"][0]
        rise = writeback - delays.register_ns
        t3_rise = next_delayed_rise(model, writeback) - delays.register_ns
        shortest = min(shortest, model.pulse_ns)
        longest_wait = max(longest_wait, rise - recovered)
        longest_t3 = max(longest_t3, t3_rise - recovered)
    print(f"loop: shortest pulse {shortest:.2f} ns, CLK_1 rise at most {longest_wait:.2f} ns after t2, "
          f"the t3 edge at most {longest_t3:.2f} ns after t2")

    # Hold the pulse at the clock delay, the write-back within 40 ns and EN_TRI within a period and 40 ns
    assert shortest >= delays.clock_delay_ns - 0.1 - 1e-9
    assert longest_wait <= 40.0
    assert longest_t3 <= PERIOD_NS + 40.0


def test_register_edge_after_the_clk_fall_fails():
    print("loop: a register edge at 50 ns, just past the strong-arm's reset, and one at 49 ns")
    with pytest.raises(LoopError):
        loop.Loop(ideal_bank(), timing(clock_delay_ns=42.0, generator_ns=8.0), loop.Rules(), conditions())
    loop.Loop(ideal_bank(), timing(clock_delay_ns=41.0, generator_ns=8.0), loop.Rules(), conditions())
