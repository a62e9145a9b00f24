"""Droop comparator block of the sizing flow."""

import math
from pathlib import Path
from types import SimpleNamespace

from .. import engine
from ..netlist import DesignError, render
from ..sizing import Block
from . import ctcomp, ctcomp_benches
from .strongarm import combined_sigma_mv

# Searched widths per finger in um, and the parts that share each
SEARCH = {
    "w_input": (0.42, 8.0),
    "w_load_1": (0.42, 4.0),
    "w_tail_1": (0.42, 4.0),
    "w_input_2": (0.42, 8.0),
    "w_load_2": (0.42, 4.0),
    "w_tail_2": (0.42, 4.0),
    "w_input_3": (0.42, 4.0),
    "w_mirror": (0.42, 4.0),
    "w_tail_3": (0.42, 4.0),
}
SHARED = {
    "w_input": ("input_p", "input_n"),
    "w_load_1": ("load_1",),
    "w_tail_1": ("tail_1",),
    "w_input_2": ("input_2",),
    "w_load_2": ("load_2",),
    "w_tail_2": ("tail_2",),
    "w_input_3": ("input_3",),
    "w_mirror": ("mirror", "source"),
    "w_tail_3": ("tail_3", "sink"),
}

# Pairs whose share is measured by a gate shift, with their polarity and the parts of each side
PAIRS = {
    "load_1": ("p", "load_1", "load_1"),
    "input_2": ("n", "input_2", "input_2"),
    "load_2": ("p", "load_2", "load_2"),
    "input_3": ("n", "input_3", "input_3"),
    "mirror": ("p", "mirror", "mirror"),
    "source": ("p", "mirror", "source"),
}

# Worst-corner figures of the report, with their units
WORST = (("fall", "ns"), ("rise", "ns"), ("current", "ua"), ("trip", "mv"), ("sigma", "mv"))

# Weight of a relative miss in the cost, 1 unless given
# The current budget weighs ten times as much as the other targets, because the tile's quiescent row
# binds it, while the loop model still accepts the regulator with slower delays and a larger sigma
# than the targets (run 17 of ortdroopsizer loop).
MISS_WEIGHTS = {"current": 10.0}

# Gate area at which the cost of area equals the cost of the whole current budget
AREA_SCALE_UM2 = 1000.0


def part_of(fixed, candidate, name):
    """Fingers, width and series of one part, with a searched width taken from the candidate."""
    fingers, width, series = fixed["parts"][name]
    for parameter, names in SHARED.items():
        if name in names:
            width = candidate[parameter]
    return fingers, width, series


def area_um2(fingers, width, series, length):
    return fingers * width * series * length


def sigma_of(kit, table, candidate, fixed, shares):
    """Offset sigma from Pelgrom's law, with each later pair weighted by its measured share."""
    length = kit.length_um
    terms = []

    # Take the input pair whole
    input_area = area_um2(*part_of(fixed, candidate, "input_p"), length)
    terms.append(math.sqrt(2) * table.device("n").avt_mv_um / math.sqrt(input_area))

    # Weight the later pairs, whose two sides may differ in area
    for pair, (polarity, first, second) in PAIRS.items():
        avt = table.device(polarity).avt_mv_um
        first_area = area_um2(*part_of(fixed, candidate, first), length)
        second_area = area_um2(*part_of(fixed, candidate, second), length)
        sigma = avt * math.sqrt(1 / first_area + 1 / second_area)
        terms.append(shares[f"share_{pair}"] * sigma)
    return combined_sigma_mv(*terms)


class DroopComparator(Block):
    name = "ctcomp"
    search = SEARCH
    figures = ctcomp_benches.FIGURES
    batch = 16

    def targets(self, spec, kit, arguments):
        path = getattr(arguments, "targets", None) or Path(arguments.root, "design", kit.name, "targets.toml")
        return ctcomp.targets_from(spec, path)

    def equations(self, kit, table, targets):
        parts, notes = ctcomp.equation_sizes(kit, table, targets)
        start = {parameter: parts[names[0]][1] for parameter, names in SHARED.items()}
        fixed = {"parts": {name: list(value) for name, value in parts.items()}}
        lines = [
            "equations: " + ", ".join(f"{name} {count} x {width} um x {series}" for name, (count, width, series)
                                      in parts.items()),
            f"equations: stage gain {notes['stage_gain_slow']:.1f} at slow_cold, EN_T load "
            f"{notes['enable_load_ff']:.0f} fF, offset estimate {notes['sigma_estimate_mv']:.2f} mV",
        ]
        return start, fixed, notes, lines

    def make_batch(self, kit, table, targets, fixed, candidates):
        sizes = {}
        for name in ctcomp.PARTS:
            fingers, width, series = fixed["parts"][name]
            for parameter, names in SHARED.items():
                if name in names:
                    width = parameter
            sizes[name] = SimpleNamespace(w_finger=width, fingers=fingers, series=series)
        conditions = targets.conditions
        return engine.Batch(
            subcircuits=render(kit.name, "ctcomp", sizes, probe=True),
            body="\n".join(ctcomp_benches.body(kit, conditions)),
            analysis=ctcomp_benches.analysis_lines(conditions),
            figures=self.figures,
            candidates=candidates,
        )

    def score(self, kit, table, targets, candidate, fixed, figures_by_corner):
        column = lambda figure: {corner: values[figure] for corner, values in figures_by_corner.items()}
        fall_corner, fall = engine.worst(column("fall_ns"), "max")
        rise_corner, rise = engine.worst(column("rise_ns"), "max")
        current_corner, current = engine.worst(column("current_ua"), "max")
        trip_corner, trip = engine.worst({corner: abs(value) for corner, value in column("trip_mv").items()}, "max")
        decided = engine.worst(column("decided"), "min")[1]
        sigmas = {corner: sigma_of(kit, table, candidate, fixed, values)
                  for corner, values in figures_by_corner.items()}
        sigma_corner, sigma = engine.worst(sigmas, "max")
        area = sum(area_um2(*part_of(fixed, candidate, name), kit.length_um) for name in ctcomp.PARTS)

        # Add a penalty for each margin below zero
        margins = {
            "fall": engine.margin(fall, maximum=targets.fall_ns) / targets.fall_ns,
            "rise": engine.margin(rise, maximum=targets.rise_ns) / targets.rise_ns,
            "current": engine.margin(current, maximum=targets.current_ua) / targets.current_ua,
            "sigma": engine.margin(sigma, maximum=targets.sigma_mv) / targets.sigma_mv,
            "systematic": engine.margin(trip, maximum=targets.systematic_mv) / targets.systematic_mv,
            "decided": engine.margin(decided, minimum=1),
        }
        penalty = sum(-value * MISS_WEIGHTS.get(name, 1.0) for name, value in margins.items() if value < 0)
        cost = (current / targets.current_ua + sigma / targets.sigma_mv
                + max(fall / targets.fall_ns, rise / targets.rise_ns) + area / AREA_SCALE_UM2 + 10 * penalty)
        judged = {
            "worst_fall_ns": fall, "worst_fall_corner": fall_corner,
            "worst_rise_ns": rise, "worst_rise_corner": rise_corner,
            "worst_current_ua": current, "worst_current_corner": current_corner,
            "worst_trip_mv": trip, "worst_trip_corner": trip_corner,
            "worst_sigma_mv": sigma, "worst_sigma_corner": sigma_corner,
            "sigma_mv": sigmas, "decided": decided, "gate_area_um2": area,
            "margins": margins, "feasible": penalty == 0,
        }
        return cost, judged

    def incumbent(self, path):
        if not Path(path).is_file():
            return None
        sizes = ctcomp.read_design(path)

        # Map each group of shared parts onto its searched width
        candidate = {}
        for parameter, names in SHARED.items():
            widths = {sizes[name].w_finger for name in names}
            if len(widths) != 1:
                raise DesignError(f"{path}: {' and '.join(names)} differ in width, and the sizing searches one width "
                                  "for them")
            candidate[parameter] = widths.pop()
        if (sizes["input_p"].fingers, sizes["input_p"].series) != (sizes["input_n"].fingers, sizes["input_n"].series):
            raise DesignError(f"{path}: input_p and input_n differ, and the sizing can only judge a symmetric pair")
        fixed = {"parts": {name: [sizes[name].fingers, sizes[name].w_finger, sizes[name].series]
                           for name in ctcomp.PARTS}}
        return candidate, fixed

    def write_design(self, path, kit, fixed, candidate, run):
        lines = [
            f"# Droop comparator sizes, {kit.name}",
            f"# Written by `ortdroopsizer size --kit {kit.name} --block ctcomp` in run {run.number}.",
            "# Widths are per finger in um, at the kit table's length. A part of several in series is one",
            "# finger made of that many devices.",
        ]
        for name in ctcomp.PARTS:
            fingers, width, series = part_of(fixed, candidate, name)
            lines += ["", f"[device.{name}]", f"w_finger = {width:.3f}", f"fingers = {fingers}", f"series = {series}"]
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text("\n".join(lines) + "\n")

    def report(self, targets, notes, fixed, chosen):
        candidate = chosen["candidate"]
        return [
            "## Targets", "",
            "| Target | Value |", "|---|---|",
            f"| delay each way, every corner | {targets.fall_ns:g} ns falling, {targets.rise_ns:g} ns rising |",
            f"| mean supply current, every corner | {targets.current_ua:g} uA |",
            f"| offset sigma at every corner, by Pelgrom with measured shares | {targets.sigma_mv:g} mV |",
            f"| trip point without mismatch, every corner | within {targets.systematic_mv:g} mV of VREFL |",
            f"| targets file | {targets.targets_file}, loop model run {targets.loop_run} |",
            "", "## Equations", "",
            "| Figure | Value |", "|---|---|",
            *(f"| {name} | {value:.4g} |" for name, value in notes.items()),
            "", "## Chosen sizes", "",
            "| Part | Fingers | Width per finger (um) | In series |", "|---|---|---|---|",
            *(f"| {name} | {count} | {width:.3f} | {series} |"
              for name in ctcomp.PARTS for count, width, series in [part_of(fixed, candidate, name)]),
            "", "## Worst corners", "",
            "| Figure | Value | Corner |", "|---|---|---|",
            *(f"| {figure} | {chosen['judged'][f'worst_{figure}_{unit}']:.4g} | "
              f"{chosen['judged'][f'worst_{figure}_corner']} |"
              for figure, unit in WORST),
        ]


BLOCK = DroopComparator()
