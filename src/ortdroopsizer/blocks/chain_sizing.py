"""Coarse chain cells in the sizing flow."""

from pathlib import Path
from types import SimpleNamespace

from .. import devices, engine
from ..netlist import DesignError, design_path, read_sizes, render
from ..sizing import Block
from . import chain, chain_benches, ctcomp

# Searched widths per finger in um of each cell, and the parts that share each
SEARCH = {
    "tspc_latch": {"w_input_n": (0.42, 4.0), "w_chain_data": (1.0, 20.0), "w_chain_enable": (1.0, 16.0),
                   "w_keeper_n": (0.42, 2.0)},
    "tri_selector": {"w_latch_n": (1.0, 12.0), "w_dff_n": (0.42, 3.0), "w_dff_p": (0.42, 4.0),
                     "w_flag_p": (0.42, 3.0)},
}
SHARED = {
    "w_input_n": ("input_n",),
    "w_chain_data": ("chain_data",),
    "w_chain_enable": ("chain_enable",),
    "w_keeper_n": ("keeper_n",),
    "w_latch_n": ("latch_n",),
    "w_dff_n": ("dff_n",),
    "w_dff_p": ("dff_enable_p", "dff_data_p"),
    "w_flag_p": ("flag_p",),
}

# The flag must clear within this time at every corner. EN_T stays low for at least the droop
# comparator's rise delay, 4 ns in the loop model, so the flag clears within half the shortest droop.
FLAG_LIMIT_NS = 2.0

# A selector moves its gate within this time after a step of its DFF bit, at every corner
STEP_LIMIT_NS = chain_benches.DFF_STEP_LIMIT_NS

# Departure of a held level from its rail that a candidate may show at the end of the hold, as a share
# of the supply. Half of the valid band of the hold bench.
SAG_LIMIT_SHARE = chain_benches.BAND_SHARE / 2

# Scales of the cost's terms
# The row's current at fs_hot is weighed against the first budget's line for the leakage of logic,
# latches and comparators, and EN_T's load against the load that the droop comparator's delay bench drives.
LEAKAGE_SCALE_UA = 3.0
AREA_SCALE_UM2 = 100.0

# Weight of a relative miss in the cost, and the largest speed ratio that it counts
MISS_WEIGHT = 10.0
SPEED_CAP = 10.0


def enable_scale_ff(kit, table):
    return ctcomp.enable_load_ff(table.device("n").cgg_on_ff_per_um2, table.device("p").cgg_on_ff_per_um2,
                                 kit.length_um)


def part_of(fixed, candidate, name):
    """Fingers, width and series of one part, with a searched width taken from the candidate."""
    fingers, width, series = fixed["parts"][name]
    for parameter, names in SHARED.items():
        if name in names and parameter in candidate:
            width = candidate[parameter]
    return fingers, width, series


def sizes_of(fixed, candidate, names, as_parameters=False):
    """Template sizes of one cell, a searched width given as its parameter name when as_parameters."""
    sizes = {}
    for name in names:
        fingers, width, series = part_of(fixed, candidate, name)
        if as_parameters:
            for parameter, parts in SHARED.items():
                if name in parts and parameter in candidate:
                    width = parameter
        sizes[name] = SimpleNamespace(w_finger=width, fingers=fingers, series=series)
    return sizes


def cell_area_um2(fixed, candidate, names, length_um):
    total = 0.0
    for name in names:
        fingers, width, series = part_of(fixed, candidate, name)
        total += fingers * width * series * length_um
    return total


class ChainCell(Block):
    """One cell of the chain, sized in the chain bench beside the other cell's design file.

    Each net of both cells carries the wiring capacitance of the cells' last extraction, when signoff has
    extracted them, so that the sizing sees the wiring that the schematic leaves out.
    """

    figures = chain_benches.SIZING_FIGURES
    batch = 8
    extra_corners = chain.SKEWED_CORNERS

    def __init__(self, name):
        self.name = name
        self.search = SEARCH[name]
        self.parts = chain.LATCH_PARTS if name == "tspc_latch" else chain.SELECTOR_PARTS
        self.other = "tri_selector" if name == "tspc_latch" else "tspc_latch"
        self.other_parts = chain.SELECTOR_PARTS if name == "tspc_latch" else chain.LATCH_PARTS

    def targets(self, spec, kit, arguments):
        path = getattr(arguments, "targets", None) or Path(arguments.root, "design", kit.name, "targets.toml")

        # Keep what the design file's judgement needs, which the flow reads after the targets
        self.root = arguments.root
        self.kit = kit
        self.chain_targets = chain.targets_from(spec, path)
        return self.chain_targets

    def other_sizes(self, kit, equations):
        """The other cell's parts from its design file, or from the equations when it has none."""
        path = design_path(self.root, kit.name, self.other)
        if not Path(path).is_file():
            return {name: list(equations[name]) for name in self.other_parts}, "equations"
        sizes = read_sizes(path, self.other_parts)
        return {name: [size.fingers, size.w_finger, size.series] for name, size in sizes.items()}, str(path)

    def wiring(self, kit):
        """Wiring of each cell's last extraction, {} for a cell that has none yet."""
        wiring = {}
        for block in ("tspc_latch", "tri_selector"):
            path = Path(self.root, "build", "extracted", f"{block}.spice")
            if path.is_file():
                wiring[block] = chain_benches.extracted_wiring(path)
        return wiring

    def equations(self, kit, table, targets):
        parts, notes = chain.equation_sizes(kit, table, targets)
        other, source = self.other_sizes(kit, parts)
        fixed = {"parts": {**{name: list(parts[name]) for name in self.parts}, **other}, "other": source,
                 "wiring": self.wiring(kit)}
        start = {parameter: parts[names[0]][1] for parameter, names in SHARED.items() if parameter in self.search}
        lines = [
            "equations: " + ", ".join(f"{name} {count} x {width} um x {series}" for name, (count, width, series)
                                      in parts.items() if name in self.parts),
            f"equations: coarse gate {notes['coarse_gate_ff']:.0f} fF, Q {notes['q_ff']:.1f} fF, "
            f"keeper series {notes['keeper_series']}, {self.other} from {source}, wiring of "
            + (", ".join(sorted(fixed["wiring"])) or "no extraction"),
        ]
        return start, fixed, notes, lines

    def make_batch(self, kit, table, targets, fixed, candidates):
        own = sizes_of(fixed, candidates[0], self.parts, as_parameters=True)
        other = sizes_of(fixed, {}, self.other_parts)
        latch, selector = (own, other) if self.name == "tspc_latch" else (other, own)
        return engine.Batch(
            subcircuits=chain_benches.cells(kit, latch, selector, fixed.get("wiring")),
            body="\n".join(chain_benches.sizing_body(kit, targets)),
            analysis=chain_benches.sizing_analysis(),
            figures=self.figures,
            candidates=candidates,
        )

    def score(self, kit, table, targets, candidate, fixed, figures_by_corner):
        column = lambda figure: {corner: values[figure] for corner, values in figures_by_corner.items()}
        worst = {
            "bit": engine.worst(column("bit_ns"), "max"),
            "handoff": engine.worst(column("handoff_ns"), "max"),
            "flag": engine.worst(column("flag_ns"), "max"),
            "dff_on": engine.worst(column("dff_on_ns"), "max"),
            "dff_off": engine.worst(column("dff_off_ns"), "max"),
            "current": engine.worst(column("current_ua"), "max"),
            "load": engine.worst(column("enable_load_ff"), "max"),
        }
        sags = {corner: values["sag_mv"] / (1000 * self.corner_vdd(corner, targets))
                for corner, values in figures_by_corner.items()}
        worst["sag"] = engine.worst(sags, "max")
        decided = engine.worst(column("decided"), "min")[1]
        area = cell_area_um2(fixed, candidate, self.parts, kit.length_um)

        # Add a penalty for each margin below zero
        margins = {
            "bit": engine.margin(worst["bit"][1], maximum=targets.bit_ns) / targets.bit_ns,
            "handoff": engine.margin(worst["handoff"][1], maximum=targets.handoff_ns) / targets.handoff_ns,
            "flag": engine.margin(worst["flag"][1], maximum=FLAG_LIMIT_NS) / FLAG_LIMIT_NS,
            "dff_on": engine.margin(worst["dff_on"][1], maximum=STEP_LIMIT_NS) / STEP_LIMIT_NS,
            "dff_off": engine.margin(worst["dff_off"][1], maximum=STEP_LIMIT_NS) / STEP_LIMIT_NS,
            "sag": engine.margin(worst["sag"][1], maximum=SAG_LIMIT_SHARE) / SAG_LIMIT_SHARE,
            "decided": engine.margin(decided, minimum=1),
        }
        penalty = sum(min(SPEED_CAP, -value) for value in margins.values() if value < 0)
        # Cap the speed term, since a chain that did not move prints a time of a second
        speed = min(SPEED_CAP, max(worst["bit"][1] / targets.bit_ns, worst["handoff"][1] / targets.handoff_ns))
        cost = (speed + worst["current"][1] / LEAKAGE_SCALE_UA
                + worst["load"][1] / enable_scale_ff(kit, table) + area / AREA_SCALE_UM2 + MISS_WEIGHT * penalty)
        judged = {f"worst_{name}": value for name, (_, value) in worst.items()}
        judged.update({f"worst_{name}_corner": corner for name, (corner, _) in worst.items()})
        judged.update({"decided": decided, "area_um2": area, "margins": margins, "feasible": penalty == 0})
        return cost, judged

    @staticmethod
    def corner_vdd(name, targets):
        for corner in chain.SKEWED_CORNERS:
            if corner.name == name:
                return corner.vdd
        supply = targets.conditions["supply"]
        return {"tt": supply["vin_nominal"], "slow_cold": supply["vin_min"], "fast_hot": supply["vin_max"]}[name]

    def incumbent(self, path):
        if not Path(path).is_file():
            return None
        sizes = read_sizes(path, self.parts)
        candidate = {}
        for parameter, names in SHARED.items():
            if parameter not in self.search:
                continue
            widths = {sizes[name].w_finger for name in names}
            if len(widths) != 1:
                raise DesignError(f"{path}: {' and '.join(names)} differ in width, and the sizing searches one width "
                                  "for them")
            candidate[parameter] = widths.pop()
        equations, _ = chain.equation_sizes(self.kit, devices.read(self.kit.name, self.root), self.chain_targets)
        other, source = self.other_sizes(self.kit, equations)
        fixed = {"parts": {**{name: [sizes[name].fingers, sizes[name].w_finger, sizes[name].series]
                              for name in self.parts}, **other}, "other": source, "wiring": self.wiring(self.kit)}
        return candidate, fixed

    def write_design(self, path, kit, fixed, candidate, run):
        parts = {name: part_of(fixed, candidate, name) for name in self.parts}
        origin = (f"Written by `ortdroopsizer size --kit {kit.name} --block {self.name}` in run {run.number}, "
                  f"beside {fixed['other']}.")
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(chain.design_text(kit, self.name, parts, origin))

    def report(self, targets, notes, fixed, chosen):
        candidate = chosen["candidate"]
        judged = chosen["judged"]
        return [
            "## Targets", "",
            "| Target | Value |", "|---|---|",
            f"| bit time, every corner | {targets.bit_ns:g} ns |",
            f"| hand-off from EN_T to the first new gate, every corner | {targets.handoff_ns:g} ns |",
            f"| flag cleared after EN_T falls, every corner | {FLAG_LIMIT_NS:g} ns |",
            f"| gate moved after a step of its DFF bit, every corner | {STEP_LIMIT_NS:g} ns |",
            f"| held level's departure from its rail, every corner | {SAG_LIMIT_SHARE:g} of the supply |",
            f"| targets file | {targets.targets_file}, loop model run {targets.loop_run} |",
            f"| the other cell | {fixed['other']} |",
            "| wiring on each net, from build/extracted | "
            + (", ".join(f"{block} {sum(nets.values()):.1f} fF" for block, nets in fixed["wiring"].items()) or "none")
            + " |",
            "", "## Equations", "",
            "| Figure | Value |", "|---|---|",
            *(f"| {name} | {value:.4g} |" for name, value in notes.items()),
            "", "## Chosen sizes", "",
            "| Part | Fingers | Width per finger (um) | In series |", "|---|---|---|---|",
            *(f"| {name} | {count} | {width:.3f} | {series} |"
              for name in self.parts for count, width, series in [part_of(fixed, candidate, name)]),
            "", "## Worst corners", "",
            "| Figure | Value | Corner |", "|---|---|---|",
            *(f"| {name} | {judged[f'worst_{name}']:.4g} | {judged[f'worst_{name}_corner']} |"
              for name in ("bit", "handoff", "flag", "dff_on", "dff_off", "sag", "current", "load")),
        ]
