"""Cases of the closed-loop model."""

import math
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from . import loop, spec as spec_module, switches
from .loop import Load, Loop, LoopError, Offsets

LOOP_CORNERS = ("tt", "slow_cold", "fast_hot", "fast_cold", "tt_vin_min")
DRAW_CORNERS = ("fast_cold", "fast_hot")
DRAWS = 40
DRAWS_NEEDED = 38
ERROR_LIMIT_MV = 25.0
UNDERSHOOT_LIMIT_MV = 150.0
SWEEP_UA = tuple(range(190, 211, 2))

# Set the windows of the step sequence, in ns
LIGHT_BEFORE_NS = 1000.0
HEAVY_NS = 2000.0
LIGHT_AFTER_NS = 3000.0
ALLOWANCE_NS = {"light_before": 300.0, "heavy": 1000.0, "light_after": 1500.0}

# Set the other case lengths, in ns
RESET_NS = 6000.0
SWEEP_NS = 4000.0
SWEEP_ALLOWANCE_NS = 1000.0
RAMP_NS = 8000.0
RAMP_UNITS = 8
SECOND_STEP_DELAY_NS = 10.0
SECOND_STEP_A = 0.1e-3


@dataclass(frozen=True)
class Window:
    name: str
    start_ns: float
    end_ns: float
    allowance_ns: float


# Figures of a trace


def mean_error_mv(time_ns, vout, start_ns, end_ns, vref):
    """Time-weighted mean of VOUT minus VREF over a span, in mV."""
    time_ns = np.asarray(time_ns)
    vout = np.asarray(vout)
    inside = (time_ns >= start_ns) & (time_ns <= end_ns)
    if np.count_nonzero(inside) < 2:
        raise LoopError(f"no trace between {start_ns:.0f} ns and {end_ns:.0f} ns")
    span_t, span_v = time_ns[inside], vout[inside]
    length = span_t[-1] - span_t[0]
    if length <= 0:
        raise LoopError(f"an empty span at {start_ns:.0f} ns")
    area = np.sum(0.5 * (span_v[1:] + span_v[:-1]) * np.diff(span_t))
    return (area / length - vref) * 1e3


def droop_events(trace, start_ns, end_ns):
    """EN_T falls inside a span, and one more if EN_T is already low at its start."""
    count = sum(1 for moment in trace.droop_starts if start_ns <= moment < end_ns)
    low = [moment for moment in trace.droop_starts if moment < start_ns]
    high = [moment for moment in trace.recoveries if moment < start_ns]
    if low and (not high or max(high) < max(low)):
        count += 1
    return count


def settle_time(trace, start_ns, end_ns):
    """First register edge after which EN_T stays high and the total code keeps within one step of its middle
    for the settle periods, as a time from the window start, or None."""
    edges = [edge for edge in trace.edges if start_ns <= edge[0] < end_ns]
    length = loop.SETTLE_PERIODS
    for first in range(len(edges) - length + 1):
        group = edges[first:first + length]
        totals = [edge[1] for edge in group]
        if not all(edge[2] and edge[3] for edge in group):
            continue
        if max(totals) - min(totals) > loop.SETTLE_SPAN_UNITS:
            continue
        later = [moment for moment in trace.droop_starts if group[0][0] <= moment <= group[-1][0]]
        if later:
            continue
        return group[0][0] - start_ns
    return None


def window_figures(trace, window, vref):
    """Mean error, droop events and settle time of one window."""
    measured = window.start_ns + window.allowance_ns
    settle = settle_time(trace, window.start_ns, window.end_ns)
    return {
        "mean_error_mv": mean_error_mv(trace.time_ns, trace.vout, measured, window.end_ns, vref),
        "droop_events": droop_events(trace, measured, window.end_ns),
        "settle_ns": settle,
        "settled_in_allowance": settle is not None and settle <= window.allowance_ns,
    }


def extreme_mv(trace, start_ns, end_ns, vref, lowest):
    time_ns = np.asarray(trace.time_ns)
    vout = np.asarray(trace.vout)
    inside = (time_ns >= start_ns) & (time_ns <= end_ns)
    if not np.any(inside):
        raise LoopError(f"no trace between {start_ns:.0f} ns and {end_ns:.0f} ns")
    if lowest:
        return (vref - float(np.min(vout[inside]))) * 1e3
    return (float(np.max(vout[inside])) - vref) * 1e3


def first_gate_ns(trace, droop_ns):
    """Time from an EN_T fall to the first added coarse switch."""
    time_ns = np.asarray(trace.time_ns)
    coarse = np.asarray(trace.coarse_on)
    index = int(np.searchsorted(time_ns, droop_ns))
    if index >= coarse.size:
        return None
    later = np.nonzero(coarse[index:] > coarse[index])[0]
    return None if later.size == 0 else float(time_ns[index + later[0]] - droop_ns)


def worst_load(results, key="mean_error_mv"):
    """The sweep point whose figure lies furthest from zero, first on a tie."""
    if not results:
        raise LoopError("no sweep point to pick from")
    worst = None
    for point in results:
        value = point.get(key)
        if value is None or not math.isfinite(value):
            raise LoopError(f"sweep point at {point.get('load_ua')} uA has no {key}")
        if worst is None or abs(value) > abs(worst[key]):
            worst = point
    return worst


# Cases


@dataclass(frozen=True)
class Setting:
    """Everything that one run of the model needs, small enough to send to a worker."""

    root: str
    kit: str
    spec_path: str
    design_path: str
    corner: str
    case: str
    load_ua: float = 0.0
    draw: int = -1
    offsets: Offsets = Offsets()


_BANKS = {}


def prepare(setting):
    """Bank, timing, rules and conditions of a setting, with the bank kept per worker."""
    design = loop.read_design(Path(setting.root, setting.design_path))
    spec = spec_module.load(Path(setting.root, setting.spec_path), setting.kit, setting.root)
    conditions = loop.conditions_of(spec)
    key = (setting.root, setting.kit, setting.design_path, setting.corner)
    if key not in _BANKS:
        table = switches.read(setting.kit, setting.root)
        if setting.corner == "tt_vin_min":
            # Run the Monte Carlo condition, tt at the lowest VIN
            vin = float(spec.conditions["supply"]["vin_min"])
            _BANKS[key] = loop.make_bank(table, setting.corner, design, conditions, process_corner="tt", vin=vin)
        else:
            _BANKS[key] = loop.make_bank(table, setting.corner, design, conditions)
    return design, conditions, _BANKS[key], loop.timing_at(design, setting.corner)


def start_code(design, bank_slow, conditions):
    """The start code: the lowest that carries the light load at VREF in the weakest case."""
    if design.start_total is not None:
        return design.start_total
    total = loop.code_for(bank_slow, conditions.light_a, conditions.vref)
    if total is None:
        raise LoopError("no code carries the light load at slow_cold")
    return total


def settled_code(bank, load_a, conditions):
    total = loop.code_for(bank, load_a, conditions.vref)
    if total is None:
        raise LoopError(f"corner {bank.corner}: the full bank does not carry {load_a * 1e3:.2f} mA at VREF")
    return total


def step_load(conditions, second=None):
    """Light window, step, heavy window, release and light window."""
    edge = conditions.edge_ns
    step = LIGHT_BEFORE_NS
    release = step + HEAVY_NS
    points = [(0.0, conditions.light_a), (step, conditions.light_a), (step + edge, conditions.heavy_a)]
    if second is not None:
        points = [(0.0, conditions.light_a), (step, conditions.light_a),
                  (step + edge, conditions.heavy_a - SECOND_STEP_A),
                  (second, conditions.heavy_a - SECOND_STEP_A), (second + edge, conditions.heavy_a)]
    points += [(release, conditions.heavy_a), (release + edge, conditions.light_a)]
    return Load(tuple(points)), step, release


def step_windows(step, release):
    return [
        Window("light_before", 0.0, step, ALLOWANCE_NS["light_before"]),
        Window("heavy", step, release, ALLOWANCE_NS["heavy"]),
        Window("light_after", release, release + LIGHT_AFTER_NS, ALLOWANCE_NS["light_after"]),
    ]


def run_case(setting, keep_trace=True):
    """Run one case and return its figures, with a thinned trace for the plots."""
    design, conditions, bank, timing = prepare(setting)
    model = Loop(bank, timing, design.rules, conditions, setting.offsets)
    vref = conditions.vref
    figures = {"corner": setting.corner, "case": setting.case}
    started = time.monotonic()

    if setting.case == "step_after_recovery":
        return step_after_recovery(setting, model, bank, conditions, figures, started)
    if setting.case in ("step", "second_step", "draw"):
        light = settled_code(bank, conditions.light_a, conditions)
        second = None
        if setting.case == "second_step":
            # Find the first recovery, then place the second step 10 ns after it
            probe_load, step, release = step_load(conditions, second=LIGHT_BEFORE_NS + HEAVY_NS - 100.0)
            probe = model.run(probe_load, LIGHT_BEFORE_NS + 400.0, light, record=True)
            after = [moment for moment in probe.recoveries if moment > LIGHT_BEFORE_NS]
            if not after:
                figures["error"] = "the first step gave no recovery to place the second step after"
                return figures, None
            second = after[0] + SECOND_STEP_DELAY_NS
            figures["second_step_ns"] = second
        load, step, release = step_load(conditions, second)
        windows = step_windows(step, release)
        trace = model.run(load, windows[-1].end_ns, light)
        figures["start_total"] = light
        figures["undershoot_mv"] = extreme_mv(trace, step, step + 1000.0, vref, lowest=True)
        figures["overshoot_mv"] = extreme_mv(trace, release, release + 1000.0, vref, lowest=False)
        droops = [moment for moment in trace.droop_starts if step <= moment < step + 200.0]
        figures["first_gate_ns"] = first_gate_ns(trace, droops[0]) if droops else None
        for window in windows:
            for key, value in window_figures(trace, window, vref).items():
                figures[f"{window.name}_{key}"] = value
        figures["heavy_total"] = last_total(trace, release)
        figures["light_total"] = last_total(trace, windows[-1].end_ns)
        figures["light_before_total"] = last_total(trace, step)
    elif setting.case == "reset":
        bank_slow = prepare(replace(setting, corner="slow_cold"))[2]
        total = start_code(design, bank_slow, conditions)
        load = Load(((0.0, conditions.light_a),))
        window = Window("light", 0.0, RESET_NS, RESET_NS / 2)
        trace = model.run(load, RESET_NS, total)
        figures["start_total"] = total
        figures["vout_at_release_mv"] = (trace.vout[0] - vref) * 1e3
        figures["droop_events_all"] = len(trace.droop_starts)
        figures["within_limit_ns"] = within_limit_ns(trace, vref)
        for key, value in window_figures(trace, window, vref).items():
            figures[f"light_{key}"] = value
        figures["light_total"] = last_total(trace, RESET_NS)
    elif setting.case in ("ramp_up", "ramp_down"):
        light = settled_code(bank, conditions.light_a, conditions)
        coarse, _ = loop.split(light)
        boundary = loop.RATIO * (coarse + 1)
        low = bank.at(boundary - RAMP_UNITS, vref)[0]
        high = bank.at(boundary + RAMP_UNITS, vref)[0]
        first, last = (low, high) if setting.case == "ramp_up" else (high, low)
        begin = 500.0
        load = Load(((0.0, first), (begin, first), (begin + RAMP_NS, last)))
        duration = begin + RAMP_NS + 1000.0
        trace = model.run(load, duration, settled_code(bank, first, conditions))
        figures.update({"boundary_total": boundary, "from_ua": first * 1e6, "to_ua": last * 1e6})
        window = Window("ramp", 0.0, duration, begin)
        for key, value in window_figures(trace, window, vref).items():
            figures[f"ramp_{key}"] = value
        totals = [edge[1] for edge in trace.edges if edge[3]]
        figures["largest_move_units"] = max((abs(b - a) for a, b in zip(totals, totals[1:])), default=0)
        figures["crossed"] = crossed(trace, boundary)
    elif setting.case == "sweep":
        load_a = setting.load_ua * 1e-6
        load = Load(((0.0, load_a),))
        window = Window("light", 0.0, SWEEP_NS, SWEEP_ALLOWANCE_NS)
        trace = model.run(load, SWEEP_NS, settled_code(bank, load_a, conditions))
        figures["load_ua"] = setting.load_ua
        for key, value in window_figures(trace, window, vref).items():
            figures[key] = value
        figures["light_total"] = last_total(trace, SWEEP_NS)
        figures["valley_mv"], figures["valley_deepest_mv"] = valley_mv(trace, SWEEP_ALLOWANCE_NS, SWEEP_NS, vref)
    else:
        raise LoopError(f"unknown case {setting.case!r}")

    # Add what every case reports
    figures["droop_events_all"] = len(trace.droop_starts)
    figures["clk1_pulse_min_ns"] = min(trace.pulses_ns) if trace.pulses_ns else None
    figures["gate_drive_v"] = bank.gate_drive_v
    figures["unit_ua"] = bank.unit_ua
    if setting.draw >= 0:
        figures["draw"] = setting.draw
        figures["offsets_mv"] = asdict(setting.offsets)
    figures["seconds"] = time.monotonic() - started
    return figures, (thin(trace) if keep_trace else None)


def step_after_recovery(setting, model, bank, conditions, figures, started):
    """A small step that fires a shallow droop, and the full step 10 ns after its recovery."""
    vref = conditions.vref
    light = settled_code(bank, conditions.light_a, conditions)
    first_a = conditions.light_a + SECOND_STEP_A
    edge = conditions.edge_ns
    begin = LIGHT_BEFORE_NS

    # Find the recovery of the small step
    probe = model.run(Load(((0.0, conditions.light_a), (begin, conditions.light_a), (begin + edge, first_a))),
                      begin + 1000.0, light)
    after = [moment for moment in probe.recoveries if moment > begin]
    if not after:
        figures["error"] = "the small step gave no droop, so no recovery to place the full step after"
        return figures, None
    second = after[0] + SECOND_STEP_DELAY_NS
    release = second + HEAVY_NS

    # Run the small step, the full step, the release and the light window
    load = Load(((0.0, conditions.light_a), (begin, conditions.light_a), (begin + edge, first_a),
                 (second, first_a), (second + edge, conditions.heavy_a),
                 (release, conditions.heavy_a), (release + edge, conditions.light_a)))
    windows = [Window("light_before", 0.0, begin, ALLOWANCE_NS["light_before"]),
               Window("heavy", second, release, ALLOWANCE_NS["heavy"]),
               Window("light_after", release, release + LIGHT_AFTER_NS, ALLOWANCE_NS["light_after"])]
    trace = model.run(load, windows[-1].end_ns, light)
    figures["second_step_ns"] = second
    figures["undershoot_mv"] = extreme_mv(trace, second, second + 1000.0, vref, lowest=True)
    figures["overshoot_mv"] = extreme_mv(trace, release, release + 1000.0, vref, lowest=False)
    figures["droops_in_writeback"] = droops_in_writeback(trace)
    for window in windows:
        for key, value in window_figures(trace, window, vref).items():
            figures[f"{window.name}_{key}"] = value
    figures["droop_events_all"] = len(trace.droop_starts)
    figures["clk1_pulse_min_ns"] = min(trace.pulses_ns) if trace.pulses_ns else None
    figures["gate_drive_v"] = bank.gate_drive_v
    figures["unit_ua"] = bank.unit_ua
    figures["seconds"] = time.monotonic() - started
    return figures, thin(trace)


def droops_in_writeback(trace):
    """Droops that start after a recovery and before the t3 edge that would end its write-back."""
    count = 0
    for recovery in trace.recoveries:
        later_t3 = [moment for moment in trace.t3s if moment > recovery]
        end = later_t3[0] if later_t3 else math.inf
        count += sum(1 for moment in trace.droop_starts if recovery < moment < end)
    return count


def last_total(trace, before_ns):
    totals = [edge[1] for edge in trace.edges if edge[0] <= before_ns]
    return totals[-1] if totals else None


def crossed(trace, boundary):
    totals = [edge[1] for edge in trace.edges]
    return bool(totals) and min(totals) < boundary <= max(totals)


def within_limit_ns(trace, vref):
    """Time after which VOUT stays within the VOUT error limit to the end, or None."""
    error = np.abs(np.asarray(trace.vout) - vref) * 1e3
    outside = np.nonzero(error > ERROR_LIMIT_MV)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == error.size - 1:
        return None
    return float(trace.time_ns[outside[-1] + 1])


def valley_mv(trace, start_ns, end_ns, vref, period_ns=100.0):
    """Depth below VREF of the lowest VOUT in each CLK period of a span, in mV, as the mean and the deepest."""
    time_ns = np.asarray(trace.time_ns)
    vout = np.asarray(trace.vout)
    lows = []
    moment = start_ns
    while moment + period_ns <= end_ns:
        inside = (time_ns >= moment) & (time_ns < moment + period_ns)
        if np.any(inside):
            lows.append(float(np.min(vout[inside])))
        moment += period_ns
    if not lows:
        raise LoopError("no CLK period in the valley span")
    depths = [(vref - low) * 1e3 for low in lows]
    return float(np.mean(depths)), float(max(depths))


def thin(trace, points=4000):
    """A trace cut down for a plot, keeping each extreme of VOUT."""
    time_ns = np.asarray(trace.time_ns)
    keep = np.unique(np.linspace(0, time_ns.size - 1, min(points, time_ns.size)).astype(int))
    vout = np.asarray(trace.vout)
    blocks = np.array_split(np.arange(time_ns.size), min(points // 2, time_ns.size))
    extra = [block[np.argmin(vout[block])] for block in blocks if block.size] + \
            [block[np.argmax(vout[block])] for block in blocks if block.size]
    keep = np.unique(np.concatenate([keep, np.asarray(extra, dtype=int)]))
    return {
        "time_ns": time_ns[keep].tolist(),
        "vout": vout[keep].tolist(),
        "en_t": np.asarray(trace.en_t)[keep].tolist(),
        "coarse_on": np.asarray(trace.coarse_on)[keep].tolist(),
        "fine": np.asarray(trace.fine)[keep].tolist(),
    }


def draw_offsets(design, seed, count=DRAWS):
    """Comparator offsets at the sigma targets, one row per draw, from a fixed seed."""
    generator = np.random.default_rng(seed)
    sigmas = np.array([design.sigma_fine_mv, design.sigma_coarse_mv, design.sigma_ctcomp_mv])
    values = generator.standard_normal((count, 3)) * sigmas
    return [Offsets(*(float(value) for value in row)) for row in values]


# The whole study


def settings_of(root, kit, spec_path, design_path, corners, seed):
    design = loop.read_design(Path(root, design_path))
    base = dict(root=str(root), kit=kit, spec_path=spec_path, design_path=design_path)
    settings = []
    for corner in corners:
        for case in ("reset", "step", "second_step", "step_after_recovery", "ramp_up", "ramp_down"):
            settings.append(Setting(corner=corner, case=case, **base))
        for load_ua in SWEEP_UA:
            settings.append(Setting(corner=corner, case="sweep", load_ua=float(load_ua), **base))
    for corner in corners:
        if corner in DRAW_CORNERS:
            for draw, offsets in enumerate(draw_offsets(design, seed)):
                settings.append(Setting(corner=corner, case="draw", draw=draw, offsets=offsets, **base))
    return settings


def _run_one(setting):
    return setting, *run_case(setting)


def run_all(settings, workers):
    """Run every setting on a pool of worker processes, in a fixed order of results."""
    results = []
    done = 0
    if workers <= 1:
        for setting in settings:
            results.append(_run_one(setting))
            done += 1
            report_progress(done, len(settings), setting)
        return results
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for result in pool.map(_run_one, settings, chunksize=1):
            results.append(result)
            done += 1
            report_progress(done, len(settings), result[0])
    return results


def report_progress(done, total, setting):
    if done == total or done % 10 == 0 or setting.case not in ("sweep", "draw"):
        print(f"loop: {done}/{total} runs, last {setting.corner} {setting.case}", flush=True)


def judge(results, corners):
    """Acceptance of a remedy from the figures of every case."""
    reasons = []
    by = {}
    for setting, figures, _ in results:
        if "error" in figures:
            reasons.append(f"{setting.corner} {setting.case}: {figures['error']}")
            continue
        by.setdefault((setting.corner, setting.case), []).append(figures)

    # Require no steady-state droop over the light-load sweep
    for corner in corners:
        for point in by.get((corner, "sweep"), []):
            if point["droop_events"] > 0:
                reasons.append(f"{corner}: {point['droop_events']} steady-state droop events at {point['load_ua']:.0f} uA")

    # Require both VOUT errors and the undershoot after the step, the release and the second step
    for corner in corners:
        for case in ("step", "second_step", "step_after_recovery"):
            for figures in by.get((corner, case), []):
                if figures["undershoot_mv"] > UNDERSHOOT_LIMIT_MV:
                    reasons.append(f"{corner} {case}: undershoot {figures['undershoot_mv']:.1f} mV")
                for window in ("light_before", "heavy", "light_after"):
                    error = figures[f"{window}_mean_error_mv"]
                    if abs(error) > ERROR_LIMIT_MV:
                        reasons.append(f"{corner} {case}: {window} mean error {error:+.1f} mV")
                    if figures[f"{window}_droop_events"] > 0:
                        reasons.append(f"{corner} {case}: {figures[f'{window}_droop_events']} droop events in the "
                                       f"settled part of {window}")

    # Require 38 of the 40 offset draws
    failed = {}
    for corner in corners:
        draws = by.get((corner, "draw"), [])
        if not draws:
            continue
        failed[corner] = [figures for figures in draws if not draw_passes(figures)]
        if len(draws) - len(failed[corner]) < DRAWS_NEEDED:
            reasons.append(f"{corner}: {len(draws) - len(failed[corner])} of {len(draws)} offset draws pass, "
                           f"{DRAWS_NEEDED} needed")
    return reasons, failed


def draw_passes(figures):
    errors_ok = all(abs(figures[f"{window}_mean_error_mv"]) <= ERROR_LIMIT_MV
                    for window in ("light_before", "heavy", "light_after"))
    droops = sum(figures[f"{window}_droop_events"] for window in ("light_before", "heavy", "light_after"))
    return errors_ok and droops == 0


# Command


def summary_lines(results, corners):
    """One line of figures for each case that is not a sweep point or a draw."""
    lines = []
    for setting, figures, _ in results:
        if setting.case in ("sweep", "draw"):
            continue
        if "error" in figures:
            lines.append(f"{setting.corner:10s} {setting.case:12s} not run: {figures['error']}")
            continue
        lines.append(f"{setting.corner:10s} {setting.case:12s} " + case_line(figures))
    for corner in corners:
        points = [figures for setting, figures, _ in results if setting.corner == corner and setting.case == "sweep"]
        if points:
            worst = worst_load(points)
            droops = sum(point["droop_events"] for point in points)
            valley = max(point["valley_mv"] for point in points)
            deepest = max(point["valley_deepest_mv"] for point in points)
            lines.append(f"{corner:10s} {'sweep':12s} worst {worst['load_ua']:.0f} uA error "
                         f"{worst['mean_error_mv']:+.1f} mV, steady droops {droops}, valley {valley:.1f} mV "
                         f"(deepest {deepest:.1f} mV)")
        draws = [figures for setting, figures, _ in results if setting.corner == corner and setting.case == "draw"]
        if draws:
            passed = sum(1 for figures in draws if draw_passes(figures))
            lines.append(f"{corner:10s} {'draws':12s} {passed} of {len(draws)} pass")
    return lines


def case_line(figures):
    parts = []
    for key, label in (("undershoot_mv", "under"), ("overshoot_mv", "over"),
                       ("light_before_mean_error_mv", "light"), ("heavy_mean_error_mv", "heavy"),
                       ("light_after_mean_error_mv", "after"), ("light_mean_error_mv", "light"),
                       ("ramp_mean_error_mv", "ramp")):
        if figures.get(key) is not None:
            parts.append(f"{label} {figures[key]:+.1f}")
    for key, label in (("light_before_droop_events", "droops"), ("heavy_droop_events", "/"),
                       ("light_after_droop_events", "/"), ("light_droop_events", "droops"),
                       ("ramp_droop_events", "droops"), ("droops_in_writeback", "droops in write-back")):
        if figures.get(key) is not None:
            parts.append(f"{label} {figures[key]}")
    for key, label in (("heavy_settle_ns", "settle heavy"), ("light_after_settle_ns", "after"),
                       ("light_settle_ns", "settle")):
        if key in figures:
            value = figures[key]
            parts.append(f"{label} {'never' if value is None else f'{value:.0f}'}")
    return ", ".join(parts)
