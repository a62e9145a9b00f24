"""Droop comparator benches."""

import argparse
import statistics
import sys
from pathlib import Path

from .. import engine, runs, spec as specification
from ..kits import KITS, KitError, get_kit
from ..netlist import DesignError, design_path, render
from . import ctcomp

COMMAND = "python -m ortdroopsizer.blocks.ctcomp_benches --kit {kit}"

# Settle, droop, hold at the valley, recover and settle again
DROOP_START_NS = 20.0
RECOVERY_START_NS = 70.0
STOP_NS = 110.0
MAX_STEP_PS = 20

# Valley and recovery slope of VOUT at slow_cold, from the loop model's step case in run 7
VALLEY_MV = 66.0
RECOVERY_SLOPE_MV_NS = 4.6

# Window of the offset search around VREFL, and its halvings down to 3 uV
SEARCH_HALF_MV = 25.0
SEARCH_STEPS = 14

# Gate shift that measures a pair's share of the offset
SHIFT_MV = 10.0
SHIFTS = ("load_1", "input_2", "load_2", "input_3", "mirror", "source")

# Spacing of the PWL points
# Every corner of the PWL lies on a multiple of the largest time step, because ngspice 45 stopped
# with a time step too small at a corner between two steps of the grid.
SAMPLE_NS = 0.2


def curvature(conditions):
    """Curvature of VOUT in V/ns^2 while the load step's edge falls on the output capacitor."""
    load = conditions["load"]
    step_ma = load["current_max_ma"] - load["current_min_ma"]
    return step_ma / load["edge_ns"] / load["output_capacitor_pf"] / 2


def waveform(conditions):
    """PWL points of VOUT and the two times at which it crosses VREFL, in ns."""
    reference = conditions["reference"]
    vref = reference["vref"]
    below = reference["vrefl_below"]
    bend = curvature(conditions)

    # Fall on the parabola until the valley
    points = [(0.0, vref), (DROOP_START_NS, vref)]
    time = 0.0
    while True:
        time += SAMPLE_NS
        drop = bend * time**2
        if drop * 1000 >= VALLEY_MV:
            points.append((DROOP_START_NS + time, vref - VALLEY_MV / 1000))
            break
        points.append((DROOP_START_NS + time, vref - drop))
    fall_cross = DROOP_START_NS + (below / bend) ** 0.5

    # Hold at the valley, then rise back to VREF at about the recovery slope
    rise_ns = round(VALLEY_MV / RECOVERY_SLOPE_MV_NS / SAMPLE_NS) * SAMPLE_NS
    points += [(RECOVERY_START_NS, vref - VALLEY_MV / 1000), (RECOVERY_START_NS + rise_ns, vref)]
    rise_cross = RECOVERY_START_NS + rise_ns * (1 - below * 1000 / VALLEY_MV)
    return points, fall_cross, rise_cross


def body(kit, conditions):
    """Supplies, references, the comparator and its EN_T load."""
    reference = conditions["reference"]
    vrefl = reference["vref"] - reference["vrefl_below"]
    points, _, _ = waveform(conditions)
    pwl = " ".join(f"{time:.2f}n {volts:.6f}" for time, volts in points)
    load_width = ctcomp.LATCHES * ctcomp.LATCH_GATE_UM
    return [
        "* Drive the supplies",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "",
        "* Hold VREFL",
        f"VINN INN 0 {vrefl:.6f}",
        "",
        "* Drive VOUT through a droop and a recovery",
        f"VINP INP 0 DC {reference['vref']:.6f} PWL({pwl})",
        "",
        "* Compare VOUT with VREFL",
        "Xdut INP INN OUT VDD VSS ctcomp",
        "",
        "* Load EN_T with the latches' clock gates and the wire",
        kit.instance("enable_load_n", "VSS", "OUT", "VSS", "VSS", "n", load_width),
        kit.instance("enable_load_p", "VDD", "OUT", "VDD", "VDD", "p", load_width),
        f"Cwire OUT 0 {ctcomp.WIRE_FF:g}f",
    ]


def delay_lines(conditions):
    """Transient of the droop and the recovery, leaving fall_ns, rise_ns and settled."""
    _, fall_cross, rise_cross = waveform(conditions)
    return [
        f"tran 10p {STOP_NS:g}n 0 {MAX_STEP_PS}p",
        "let half = 0.5 * v(vdd)",
        "let below = v(out) lt half",
        "let above = v(out) gt half",
        f"let fall_at = vecmin(time + 1 - below * (time gt {DROOP_START_NS:g}n))",
        f"let rise_at = vecmin(time + 1 - above * (time gt {RECOVERY_START_NS:g}n))",
        f"let fall_ns = (fall_at - {fall_cross * 1e-9:.6e}) * 1e9",
        f"let rise_ns = (rise_at - {rise_cross * 1e-9:.6e}) * 1e9",
        f"let early = vecmax(below * (time lt {DROOP_START_NS:g}n))",
        f"let released = vecmax(above * (time gt fall_at) * (time lt {RECOVERY_START_NS:g}n))",
        "let settled = (early eq 0) * (released eq 0) * (fall_at lt 1) * (rise_at lt 1)",
    ]


def current_lines():
    """Operating point with VOUT at VREF, leaving current_ua."""
    return ["op", "let current_ua = -i(vdd) * 1e6"]


def search_lines(conditions, name):
    """Bisection of VOUT around VREFL by operating points, leaving the trip point in mV and found_NAME.

    Both ends of the window are tried first, and found_NAME is 0 when either gives the wrong side.
    """
    reference = conditions["reference"]
    vrefl = reference["vref"] - reference["vrefl_below"]
    low = vrefl - SEARCH_HALF_MV / 1000
    high = vrefl + SEARCH_HALF_MV / 1000
    lines = [
        "setplot const",
        f"let search_low = {low:.6f}",
        f"let search_high = {high:.6f}",
        "let search_found = 1",
        "let search_step = 0",
        f"while search_step < {SEARCH_STEPS + 2}",
        "if search_step = 0",
        "let search_at = search_low",
        "else",
        "if search_step = 1",
        "let search_at = search_high",
        "else",
        "let search_at = (search_low + search_high) / 2",
        "end",
        "end",
        "alter vinp dc = search_at",
        "op",
        "let search_out = v(out) - v(vdd) / 2",
        'set search_out = "$&search_out"',
        "setplot const",
        "destroy all",
        "if search_step = 0",
        "if $search_out > 0",
        "let search_found = 0",
        "end",
        "end",
        "if search_step = 1",
        "if $search_out < 0",
        "let search_found = 0",
        "end",
        "end",
        "if search_step > 1",
        "if $search_out > 0",
        "let search_high = search_at",
        "else",
        "let search_low = search_at",
        "end",
        "end",
        "let search_step = search_step + 1",
        "end",
        f"alter vinp dc = {reference['vref']:.6f}",
        f"let {name} = ((search_low + search_high) / 2 - {vrefl:.6f}) * 1000",
        f"let found_{name} = search_found",
    ]
    return lines


def keep(names):
    """Copy vectors of the current plot into the constants plot, then drop every other plot."""
    lines = [f'set keep_{name} = "$&{name}"' for name in names]
    lines += ["setplot const"]
    lines += [f"let {name} = $keep_{name}" for name in names]
    return lines + ["destroy all"]


def analysis_lines(conditions):
    """Everything that the sizing measures for one candidate."""
    lines = ["setplot const"]

    # Find the trip point, then each pair's share by a gate shift
    lines += search_lines(conditions, "trip_mv")
    lines += ["let decided = found_trip_mv"]
    for shift in SHIFTS:
        lines += [f"alter v.xdut.vshift_{shift} dc={SHIFT_MV / 1000}"]
        lines += search_lines(conditions, f"trip_{shift}")
        lines += [f"alter v.xdut.vshift_{shift} dc=0",
                  f"let share_{shift} = abs(trip_{shift} - trip_mv) / {SHIFT_MV}",
                  f"let decided = decided * found_trip_{shift}"]

    # Measure the current and both delays
    lines += current_lines() + keep(["current_ua"])
    lines += delay_lines(conditions) + keep(["fall_ns", "rise_ns", "settled"])
    lines += ["let decided = decided * settled"]
    return lines


FIGURES = ["fall_ns", "rise_ns", "current_ua", "trip_mv", "decided", *(f"share_{shift}" for shift in SHIFTS)]

def stop_unless(flag, message):
    """Lines that end a signoff run with an error when a flag vector is 0."""
    return [f"if {flag} = 0", f'echo "{message}"', "quit 1", "end"]


DECKS = {
    "delay": ("Droop comparator delay each way",
              lambda conditions: delay_lines(conditions)
              + stop_unless("settled", "delay bench: EN_T did not fall once and rise once"),
              ["fall_ns", "rise_ns"]),
    "current": ("Droop comparator supply current", lambda conditions: current_lines(), ["current_ua"]),
    "offset": ("Droop comparator input offset",
               lambda conditions: search_lines(conditions, "offset_mv")
               + stop_unless("found_offset_mv", "offset search: an end of the window gives the wrong side"),
               ["offset_mv"]),
}


def deck_text(kit, conditions, name):
    """A plain signoff deck of one bench."""
    title, control, figures = DECKS[name]
    return engine.signoff_deck(title, COMMAND.format(kit=kit.name), body(kit, conditions), control(conditions), figures)


def deck_path(root, kit_name, name):
    return Path(root, "benches", kit_name, f"ctcomp_{name}.sp")


def bench_batch(kit, conditions, sizes, name):
    """One signoff deck as an engine batch of a single candidate, so that its models load once."""
    _, control, figures = DECKS[name]
    return engine.Batch(
        subcircuits=render(kit.name, "ctcomp", sizes),
        body="\n".join(body(kit, conditions)),
        analysis=control(conditions),
        figures=figures,
        candidates=[{}],
    )


def spread(values):
    """Mean and sample sigma of a list of at least two values."""
    if len(values) < 2:
        raise ValueError("a spread needs at least two samples")
    return statistics.mean(values), statistics.stdev(values)


def characterise(kit, spec, design, root, samples, workers):
    """Every bench at every corner on the schematic, and the offset over mismatch samples."""
    sizes = ctcomp.read_design(design)
    run = runs.new_run(root, f"python -m ortdroopsizer.blocks.ctcomp_benches --kit {kit.name} --run "
                             f"--design {design} --samples {samples}")
    corners = spec.corners
    conditions = spec.conditions

    # Run the plain corners
    figures = {corner.name: {} for corner in corners}
    for name in DECKS:
        results = engine.evaluate(kit, corners, bench_batch(kit, conditions, sizes, name), run, workers=workers)
        for corner, values in results.items():
            figures[corner].update(values[0])
        print(f"characterise: {name} done at every corner", flush=True)

    # Run the mismatch samples, one deck each, since a run keeps its sample
    offsets = {corner.name: [] for corner in corners}
    for seed in range(1, samples + 1):
        results = engine.evaluate(kit, corners, bench_batch(kit, conditions, sizes, "offset"), run,
                                  workers=workers, seed=seed)
        for corner, values in results.items():
            offsets[corner].append(values[0]["offset_mv"])
        print(f"characterise: offset sample {seed} of {samples} done", flush=True)
    for corner, values in offsets.items():
        if samples:
            figures[corner]["offset_mean_mv"], figures[corner]["offset_sigma_mv"] = spread(values)

    # Report the figures
    names = list(figures[corners[0].name])
    table = ["| Corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    table += [f"| {corner} | " + " | ".join(f"{values[name]:.4g}" for name in names) + " |"
              for corner, values in figures.items()]
    runs.finish(run, {"design": str(design), "samples": samples, "figures": figures, "offsets": offsets},
                [f"Benches of the droop comparator on the schematic of {design}, "
                 f"with {samples} mismatch samples (seeds 1 to {samples}) for the offset.", "", *table])
    for line in table:
        print(line)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ortdroopsizer.blocks.ctcomp_benches", description=__doc__)
    parser.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    parser.add_argument("--spec", default="spec/wur_supply.toml")
    parser.add_argument("--root", default=".")
    parser.add_argument("--run", action="store_true", help="run the benches instead of writing them")
    parser.add_argument("--design", help="design file (default: design/KIT/ctcomp.toml)")
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples of the offset, a count")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at once")
    arguments = parser.parse_args(argv)
    try:
        kit = get_kit(arguments.kit)
        spec = specification.load(Path(arguments.root, arguments.spec), kit.name, arguments.root)
        if arguments.run:
            if arguments.samples < 0:
                raise ValueError("samples must not be negative")
            design = arguments.design or design_path(arguments.root, kit.name, "ctcomp")
            characterise(kit, spec, design, arguments.root, arguments.samples, arguments.workers)
            return 0
    except (KitError, DesignError, ValueError, engine.EngineError, specification.SpecError) as error:
        print(f"ctcomp_benches: {error}", file=sys.stderr)
        return 2

    # Write each deck
    for name in DECKS:
        path = deck_path(arguments.root, kit.name, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(deck_text(kit, spec.conditions, name))
        print(f"ctcomp_benches: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
