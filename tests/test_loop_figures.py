"""Figures of the loop model against hand calculations."""

import math

import pytest

from ortdroopsizer import loop, loop_cases, loop_report
from ortdroopsizer.loop import LoopError, Trace

VREF = 0.9


def trace_of(points, edges=(), droops=(), recoveries=()):
    """A trace from (time, VOUT) points, with register edges and EN_T events."""
    trace = Trace()
    for time_ns, vout in points:
        trace.time_ns.append(time_ns)
        trace.vout.append(vout)
        trace.en_t.append(1)
        trace.coarse_on.append(0)
        trace.fine.append(0)
    trace.edges.extend(edges)
    trace.droop_starts.extend(droops)
    trace.recoveries.extend(recoveries)
    return trace


# Mean error


@pytest.mark.parametrize("first_mv, second_mv", [(10.0, -4.0), (-4.0, 10.0)])
def test_mean_error_weights_by_time(first_mv, second_mv):
    print(f"loop figures: mean of {first_mv:+} mV for 300 ns and {second_mv:+} mV for 100 ns")
    first, second = VREF + first_mv * 1e-3, VREF + second_mv * 1e-3
    trace = trace_of([(0.0, first), (300.0, first), (300.0, second), (400.0, second)])

    # Weigh each level by its time
    expected = (first_mv * 300.0 + second_mv * 100.0) / 400.0
    assert loop_cases.mean_error_mv(trace.time_ns, trace.vout, 0.0, 400.0, VREF) == pytest.approx(expected)


def test_mean_error_of_a_ramp_is_its_middle():
    print("loop figures: mean of a ramp from 0 to 20 mV")
    trace = trace_of([(0.0, VREF), (100.0, VREF + 0.02)])
    assert loop_cases.mean_error_mv(trace.time_ns, trace.vout, 0.0, 100.0, VREF) == pytest.approx(10.0)


def test_mean_error_refuses_an_empty_span():
    print("loop figures: mean over a span with no trace")
    trace = trace_of([(0.0, VREF), (100.0, VREF)])
    with pytest.raises(LoopError):
        loop_cases.mean_error_mv(trace.time_ns, trace.vout, 200.0, 300.0, VREF)


# Extremes and the valley


@pytest.mark.parametrize("levels", [(0.85, 0.87), (0.87, 0.85)])
def test_undershoot_and_overshoot_pick_the_extremes(levels):
    print(f"loop figures: extremes of {levels}")
    trace = trace_of([(0.0, levels[0]), (10.0, levels[1]), (20.0, 0.95)])
    assert loop_cases.extreme_mv(trace, 0.0, 20.0, VREF, lowest=True) == pytest.approx(50.0)
    assert loop_cases.extreme_mv(trace, 0.0, 20.0, VREF, lowest=False) == pytest.approx(50.0)
    with pytest.raises(LoopError):
        loop_cases.extreme_mv(trace, 30.0, 40.0, VREF, lowest=True)


@pytest.mark.parametrize("depths_mv", [(2.0, 6.0), (6.0, 2.0)])
def test_valley_gives_the_mean_and_the_deepest(depths_mv):
    print(f"loop figures: valleys of {depths_mv} mV in two CLK periods")
    points = []
    for period, depth in enumerate(depths_mv):
        start = 100.0 * period
        points += [(start, VREF), (start + 50.0, VREF - depth * 1e-3), (start + 99.0, VREF)]
    trace = trace_of(points)
    mean, deepest = loop_cases.valley_mv(trace, 0.0, 200.0, VREF)
    assert mean == pytest.approx(4.0)
    assert deepest == pytest.approx(6.0)
    with pytest.raises(LoopError):
        loop_cases.valley_mv(trace, 0.0, 50.0, VREF)


# Droop events and settling


def test_droop_events_count_falls_and_a_held_low_start():
    print("loop figures: droop events in a window")
    trace = trace_of([(0.0, VREF)], droops=[50.0, 150.0, 250.0], recoveries=[60.0, 260.0])

    # Count the falls inside, and EN_T still low from the fall at 150 ns
    assert loop_cases.droop_events(trace, 0.0, 300.0) == 3
    assert loop_cases.droop_events(trace, 200.0, 300.0) == 2
    assert loop_cases.droop_events(trace, 270.0, 400.0) == 0


def test_settle_time_needs_five_quiet_edges():
    print("loop figures: settle condition over register edges")
    quiet = [(100.0 * index, 40 + index % 2, True, True) for index in range(5, 12)]
    busy = [(100.0 * index, 40 + 3 * index, True, True) for index in range(5)]
    trace = trace_of([(0.0, VREF)], edges=busy + quiet)
    assert loop_cases.settle_time(trace, 0.0, 2000.0) == pytest.approx(500.0)

    # Refuse a span of three units, one past the limit
    wide = [(100.0 * index, 40 + 3 * (index % 2), True, True) for index in range(10)]
    assert loop_cases.settle_time(trace_of([(0.0, VREF)], edges=wide), 0.0, 2000.0) is None

    # Refuse a group that holds a droop
    longer = [(100.0 * index, 40 + index % 2, True, True) for index in range(5, 14)]
    held = trace_of([(0.0, VREF)], edges=longer, droops=[750.0], recoveries=[760.0])
    assert loop_cases.settle_time(held, 0.0, 2000.0) == pytest.approx(800.0)


def test_time_within_the_limit():
    print("loop figures: time after which VOUT stays within 25 mV")
    trace = trace_of([(0.0, VREF + 0.03), (100.0, VREF + 0.026), (200.0, VREF + 0.01), (300.0, VREF)])
    assert loop_cases.within_limit_ns(trace, VREF) == pytest.approx(200.0)
    leaving = trace_of([(0.0, VREF), (100.0, VREF + 0.03)])
    assert loop_cases.within_limit_ns(leaving, VREF) is None


# Offset room and acceptance


def test_offset_room_matches_the_budget():
    print("loop figures: offset room beside a 3.79 mV valley")
    conditions = loop.Conditions(vref=VREF, vrefh=0.92, vrefl=0.89, capacitor_f=100e-12, light_a=0.2e-3,
                                 heavy_a=2e-3, edge_ns=10.0, period_ns=100.0)

    # Take 3 sigma of the difference of two equal offsets from the rest of the 10 mV
    expected = (10.0 - 3.79) / (3 * math.sqrt(2))
    assert loop_report.sigma_room(conditions, 3.79) == pytest.approx(expected, rel=1e-6)
    assert loop_report.sigma_room(conditions, 3.79) == pytest.approx(1.464, abs=1e-3)
    assert loop_report.sigma_room(conditions, 12.0) == 0.0


def draw_figures(index, error_mv=0.0, droops=0):
    figures = {"draw": index, "offsets_mv": {"fine_mv": 0.0, "coarse_mv": 0.0, "ctcomp_mv": 0.0}}
    for window in ("light_before", "heavy", "light_after"):
        figures[f"{window}_mean_error_mv"] = error_mv
        figures[f"{window}_droop_events"] = droops
    return figures


@pytest.mark.parametrize("failures, accepted", [(2, True), (3, False)])
def test_judge_needs_38_of_40_draws(failures, accepted):
    print(f"loop figures: {40 - failures} of 40 draws pass")
    setting = loop_cases.Setting(root=".", kit="sky130", spec_path="", design_path="", corner="fast_hot", case="draw")
    results = [(setting, draw_figures(index, error_mv=30.0 if index < failures else 0.0), None) for index in range(40)]
    reasons, failed = loop_cases.judge(results, ["fast_hot"])
    assert (not reasons) == accepted
    assert len(failed["fast_hot"]) == failures


def test_judge_refuses_a_steady_droop_in_the_sweep():
    print("loop figures: one steady-state droop in the sweep")
    setting = loop_cases.Setting(root=".", kit="sky130", spec_path="", design_path="", corner="tt", case="sweep")
    quiet = {"load_ua": 190.0, "droop_events": 0, "mean_error_mv": 0.0}
    droop = {"load_ua": 192.0, "droop_events": 1, "mean_error_mv": 0.0}
    reasons, _ = loop_cases.judge([(setting, quiet, None), (setting, droop, None)], ["tt"])
    assert reasons == ["tt: 1 steady-state droop events at 192 uA"]


def test_judge_refuses_a_case_that_could_not_run():
    print("loop figures: a case with an error")
    setting = loop_cases.Setting(root=".", kit="sky130", spec_path="", design_path="", corner="tt",
                                 case="second_step")
    reasons, _ = loop_cases.judge([(setting, {"error": "no recovery"}, None)], ["tt"])
    assert reasons == ["tt second_step: no recovery"]
