"""Loop command, report and block targets."""

import json
import math
import time
from pathlib import Path

from . import loop, loop_cases, loop_plots, runs, spec as spec_module, switches
from .loop import LoopError

TARGETS_COMMAND = "ortdroopsizer loop --kit {kit}"


def loop_command(arguments):
    """Run every case of the loop model and write a run folder."""
    root = Path(arguments.root)
    kit = arguments.kit
    if kit != "sky130":
        raise LoopError(f"the loop model has switch tables for sky130 only, not {kit}")
    corners = loop_cases.LOOP_CORNERS if arguments.corner is None else (arguments.corner,)
    for corner in corners:
        if corner not in loop_cases.LOOP_CORNERS:
            raise LoopError(f"unknown corner {corner!r}; valid corners: {', '.join(loop_cases.LOOP_CORNERS)}")
    if arguments.workers < 1:
        raise LoopError("workers must be at least 1")

    # Check every input before a run folder exists
    design = loop.read_design(root / arguments.design)
    switches.read(kit, root)
    spec = spec_module.load(root / arguments.spec, kit, root)
    conditions = loop.conditions_of(spec)
    for corner in corners:
        loop.timing_at(design, corner)

    # Run every case
    command = f"ortdroopsizer loop --kit {kit} --design {arguments.design} --seed {arguments.seed}"
    if arguments.corner:
        command += f" --corner {arguments.corner}"
    run = runs.new_run(root, command)
    started = time.monotonic()
    settings = loop_cases.settings_of(root, kit, arguments.spec, arguments.design, corners, arguments.seed)
    print(f"loop: design {design.name}, {len(settings)} runs at {', '.join(corners)} on {arguments.workers} workers",
          flush=True)
    results = loop_cases.run_all(settings, arguments.workers)
    reasons, failed = loop_cases.judge(results, corners)
    every_corner = set(corners) == set(loop_cases.LOOP_CORNERS)

    # Draw the plots
    plots = run.folder / "plots"
    plots.mkdir()
    for setting, figures, trace in results:
        if trace is not None and setting.case not in ("sweep", "draw"):
            loop_plots.plot_trace(plots / f"{setting.corner}_{setting.case}.png",
                                  f"{design.name}: {setting.case} at {setting.corner}", trace, conditions)
    draw_plots(plots, results, corners)
    worst_traces(plots, results, corners, failed, design, conditions)

    # Print the figures
    lines = loop_cases.summary_lines(results, corners)
    for line in lines:
        print(f"loop: {line}")
    accepted = not reasons
    if accepted and every_corner:
        print(f"loop: design {design.name} accepted")
    elif accepted:
        print(f"loop: design {design.name} passes every case at {', '.join(corners)}, "
              "but acceptance needs every corner")
    else:
        print(f"loop: design {design.name} not accepted, {len(reasons)} reasons:")
    for reason in reasons:
        print(f"loop:   {reason}")

    # Write the targets of an accepted design over every corner
    targets = targets_of(design, results, conditions, run.number, root)
    text = format_targets(kit, targets, run.number)
    (run.folder / "targets.toml").write_text(text)
    target_path = root / "design" / kit / "targets.toml"
    if accepted and every_corner and arguments.write_targets:
        target_path.write_text(text)
        print(f"loop: wrote {target_path}")
    elif arguments.write_targets:
        print(f"loop: kept {target_path}, because the design was not accepted at every corner")

    # Write the run folder
    elapsed = time.monotonic() - started
    results_json = {
        "design": design.name,
        "design_file": arguments.design,
        "seed": arguments.seed,
        "corners": list(corners),
        "accepted": accepted and every_corner,
        "reasons": reasons,
        "failed_draws": {corner: [draw_entry(figures) for figures in entries] for corner, entries in failed.items()},
        "cases": [{**clean(figures)} for _, figures, _ in results],
        "targets": targets,
        "seconds": round(elapsed, 1),
    }
    report = report_lines(design, results, corners, reasons, failed, targets, accepted, every_corner, elapsed)
    runs.finish(run, results_json, report)
    print(f"loop: {len(settings)} runs in {elapsed:.1f} s")
    return 0 if accepted else 1


def draw_entry(figures):
    return {"draw": figures["draw"], "offsets_mv": figures["offsets_mv"],
            **{key: figures[key] for key in ("light_before_mean_error_mv", "heavy_mean_error_mv",
                                             "light_after_mean_error_mv")}}


def clean(figures):
    """Figures with numbers rounded for the run folder."""
    result = {}
    for key, value in figures.items():
        if isinstance(value, float):
            result[key] = round(value, 4) if math.isfinite(value) else None
        else:
            result[key] = value
    return result


def draw_plots(plots, results, corners):
    for corner in corners:
        points = [figures for setting, figures, _ in results if setting.corner == corner and setting.case == "sweep"]
        if points:
            loop_plots.plot_points(
                plots / f"{corner}_sweep.png", f"light-load sweep at {corner}", "load (uA)",
                [("mean error after settling", [p["load_ua"] for p in points], [p["mean_error_mv"] for p in points], "o-"),
                 ("valley below VREF, negated", [p["load_ua"] for p in points], [-p["valley_mv"] for p in points], "s--")],
                loop_cases.ERROR_LIMIT_MV)
        draws = [figures for setting, figures, _ in results if setting.corner == corner and setting.case == "draw"]
        if draws:
            series = []
            for window, marker in (("light_before", "o"), ("heavy", "^"), ("light_after", "s")):
                series.append((window, [d["draw"] for d in draws], [d[f"{window}_mean_error_mv"] for d in draws], marker))
            loop_plots.plot_points(plots / f"{corner}_draws.png", f"offset draws at {corner}", "draw", series,
                                   loop_cases.ERROR_LIMIT_MV)


def worst_traces(plots, results, corners, failed, design, conditions):
    """Traces of the worst sweep point of each corner and of each draw that failed."""
    for corner in corners:
        points = [(figures, trace) for setting, figures, trace in results
                  if setting.corner == corner and setting.case == "sweep"]
        if points:
            worst = loop_cases.worst_load([figures for figures, _ in points])
            trace = next(trace for figures, trace in points if figures is worst)
            loop_plots.plot_trace(plots / f"{corner}_sweep_worst.png",
                                  f"{design.name}: worst sweep load {worst['load_ua']:.0f} uA at {corner}",
                                  trace, conditions)
    failed_draws = {(corner, figures["draw"]) for corner, entries in failed.items() for figures in entries}
    for setting, figures, trace in results:
        if setting.case == "draw" and (setting.corner, setting.draw) in failed_draws:
            loop_plots.plot_trace(plots / f"{setting.corner}_draw{setting.draw}.png",
                                  f"{design.name}: failed offset draw {setting.draw} at {setting.corner}",
                                  trace, conditions)


# Targets of the next blocks


def targets_of(design, results, conditions, run_number, root):
    """What the blocks must reach for the rules and the remedy of this design."""
    by = {}
    for setting, figures, _ in results:
        by.setdefault((setting.corner, setting.case), []).append(figures)
    timing = design.timing_slow

    # Give each strong-arm until the registers' edge to decide
    decision = timing.clock_delay_ns + timing.generator_ns
    targets = {
        "run": run_number,
        "design": design.name,
        "ctcomp": {"fall_delay_ns": timing.ctcomp_fall_ns, "rise_delay_ns": timing.ctcomp_rise_ns,
                   "offset_sigma_mv": design.sigma_ctcomp_mv},
        "strongarm_fine": {"offset_sigma_mv": design.sigma_fine_mv, "decision_within_ns": decision,
                           "update_delay_ns": timing.update_ns},
        "strongarm_coarse": {"offset_sigma_mv": design.sigma_coarse_mv, "decision_within_ns": decision,
                             "update_delay_ns": timing.update_ns},
        "chain": {"bit_ns": timing.bit_ns, "handoff_ns": timing.handoff_ns},
        "generator": {"clock_delay_ns": timing.clock_delay_ns, "gate_ns": timing.generator_ns,
                      "register_ns": timing.register_ns, "clk1_pulse_min_ns": timing.clock_delay_ns},
        "bank": {"fine_width_um": design.fine_width_um, "coarse_width_um": design.fine_width_um * loop.RATIO,
                 "strap_ohm": design.strap_ohm, "unit_cap_ua": design.unit_cap_ua},
        "corners": {},
    }

    # Add the start code
    starts = {figures["start_total"] for figures in by.get(("slow_cold", "reset"), [])}
    if len(starts) == 1:
        total = starts.pop()
        coarse, fine = loop.split(total)
        targets["start"] = {"total": total, "coarse": coarse, "fine": fine}

    # Add the figures of each corner
    for corner in loop_cases.LOOP_CORNERS:
        entry = {}
        sweep = by.get((corner, "sweep"), [])
        if sweep:
            entry["valley_mv"] = round(max(point["valley_mv"] for point in sweep), 2)
            entry["valley_deepest_mv"] = round(max(point["valley_deepest_mv"] for point in sweep), 2)
            entry["offset_sigma_room_mv"] = round(sigma_room(conditions, entry["valley_mv"]), 2)
            entry["gate_drive_v"] = round(sweep[0]["gate_drive_v"], 4)
            entry["fine_unit_ua"] = round(sweep[0]["unit_ua"], 3)
        for figures in by.get((corner, "step"), []):
            entry["light_total"] = figures["light_before_total"]
            entry["heavy_total"] = figures["heavy_total"]
            entry["undershoot_mv"] = round(figures["undershoot_mv"], 1)
        for figures in by.get((corner, "reset"), []):
            entry["start_total"] = figures["start_total"]
        if entry:
            targets["corners"][corner] = entry

    # Add the switch resistance at slow_cold
    slow = [figures for (corner, case), entries in by.items() if corner == "slow_cold" and case == "step" for figures in entries]
    if slow:
        targets["bank"]["switch_ohm_slow_cold"] = round(switch_ohm(design, conditions, root), 2)

    # Add the bench lengths
    targets["benches"] = bench_lengths()
    return targets


def sigma_room(conditions, valley_mv):
    """Offset sigma of each comparator that the gap from VREF to VREFL leaves beside the valley, with 3 sigma of
    the difference of two equal offsets."""
    gap_mv = (conditions.vref - conditions.vrefl) * 1e3
    return max(gap_mv - valley_mv, 0.0) / (3 * math.sqrt(2))


def switch_ohm(design, conditions, root):
    """Resistance of the full bank without its straps at slow_cold, at the heavy load."""
    table = switches.read("sky130", root)
    corner = table.corner("slow_cold")
    headroom = corner.vin - conditions.vref - conditions.heavy_a * design.strap_ohm
    current = corner.current_ua(design.fine_width_um * loop.TOTAL_UNITS, corner.vin, headroom) * 1e-6
    return headroom / current


def bench_lengths():
    cases = loop_cases
    return {
        "load_step": {
            "light_before_ns": cases.LIGHT_BEFORE_NS, "heavy_ns": cases.HEAVY_NS, "light_after_ns": cases.LIGHT_AFTER_NS,
            "measure_after_ns": dict(cases.ALLOWANCE_NS),
            "length_ns": cases.LIGHT_BEFORE_NS + cases.HEAVY_NS + cases.LIGHT_AFTER_NS,
        },
        "mc_step": {"length_ns": cases.LIGHT_BEFORE_NS + cases.HEAVY_NS + cases.LIGHT_AFTER_NS},
    }


def format_targets(kit, targets, run_number):
    """The targets as TOML, with a header that names the generator and the run."""
    lines = [
        f"# Targets of the {kit} blocks from the closed-loop model",
        f"# Generated by `{TARGETS_COMMAND.format(kit=kit)} --write-targets` in run {run_number}. "
        "Do not edit this file, run the command again.",
        "# Delays are at slow_cold. Each [corners] table gives the figures of that corner.",
        "",
        f'design = "{targets["design"]}"',
        f"run = {run_number}",
    ]
    for section in ("ctcomp", "strongarm_fine", "strongarm_coarse", "chain", "generator", "bank", "start"):
        if section not in targets:
            continue
        lines += ["", f"[{section}]"]
        lines += [f"{key} = {value_text(value)}" for key, value in targets[section].items() if value is not None]
    for corner, entry in targets["corners"].items():
        lines += ["", f"[corners.{corner}]"]
        lines += [f"{key} = {value_text(value)}" for key, value in entry.items()]
    for bench, entry in targets["benches"].items():
        lines += ["", f"[benches.{bench}]"]
        for key, value in entry.items():
            if isinstance(value, dict):
                lines.append(f"{key} = {{ {', '.join(f'{k} = {value_text(v)}' for k, v in value.items())} }}")
            else:
                lines.append(f"{key} = {value_text(value)}")
    return "\n".join(lines) + "\n"


def value_text(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return repr(round(float(value), 4))


# Report


def report_lines(design, results, corners, reasons, failed, targets, accepted, every_corner, elapsed):
    if accepted and every_corner:
        verdict = "Accepted."
    elif accepted:
        verdict = f"Every case passes at {', '.join(corners)}. Acceptance needs every corner."
    else:
        verdict = "Not accepted."
    lines = [
        f"Loop design `{design.name}` from `{design.path}`, {len(results)} model runs in {elapsed:.1f} s.",
        "",
        "## Verdict",
        "",
        verdict,
        "",
    ]
    lines += [f"- {reason}" for reason in reasons]
    lines += ["", "## Cases", "", "| Corner | Case | Figures |", "|---|---|---|"]
    for line in loop_cases.summary_lines(results, corners):
        corner, case, rest = line.split(None, 2)
        lines.append(f"| {corner} | {case} | {rest} |")

    # List the draws that failed
    lines += ["", "## Offset draws that failed", ""]
    listed = False
    for corner, entries in failed.items():
        for figures in entries:
            listed = True
            offsets = figures["offsets_mv"]
            lines.append(f"- {corner} draw {figures['draw']}: fine {offsets['fine_mv']:+.2f} mV, "
                         f"coarse {offsets['coarse_mv']:+.2f} mV, ctcomp {offsets['ctcomp_mv']:+.2f} mV; errors "
                         f"{figures['light_before_mean_error_mv']:+.1f}, {figures['heavy_mean_error_mv']:+.1f}, "
                         f"{figures['light_after_mean_error_mv']:+.1f} mV")
    if not listed:
        lines.append("None." if failed else "No draw was run.")
    lines += ["", "## Targets", "", "```", format_targets("sky130", targets, targets["run"]).strip(), "```", ""]
    return lines
