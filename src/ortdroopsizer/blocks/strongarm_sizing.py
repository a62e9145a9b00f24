"""Clocked comparator block of the sizing flow."""

import math
from pathlib import Path
from types import SimpleNamespace

from .. import engine
from ..netlist import DesignError, render
from ..sizing import Block
from . import strongarm, strongarm_benches

# Decision test input, each side of the common mode
TEST_INPUT_MV = 1.0

# Level that a losing output may touch, a third of the supply
WRONG_LEVEL_V = 0.35

# Drop of the input-pair drains at which the release devices let go, slow_cold
RELEASE_DROP_V = 0.4

# Share of the latch PMOS times the preamp gain
# The first double-tail candidates measured a share of 0.11 at slow_cold, where the gain estimate is 12.1.
LATCH_P_SHARE_RATIO = 1.37

# Width of the release pair and of the latch tail against the latch PMOS
# The release devices must hold the outputs low against the latch PMOS until the drains fall, and a
# latch tail narrower than the latch PMOS left the latch undecided at slow_cold in the same trials.
RELEASE_RATIO = 3.0
LATCH_TAIL_RATIO = 1.0

# Largest fingers of the latch stage
# Short fingers keep the latch PMOS row beside the reset and the inverters no wider than the input rows.
LATCH_FINGER_UM = 2.5
STAGE_FINGER_UM = 4.5

# Parts whose width per finger Optuna searches, each with its range in um
SEARCH = {
    "input": (0.42, 8.0),
    "tail": (0.42, 8.0),
    "reset": (0.42, 4.0),
    "latch_tail": (0.42, 8.0),
    "latch_p": (0.42, 4.0),
    "latch_n": (0.42, 4.0),
    "release": (0.42, 6.0),
}

# Parts of the design file that each searched width sets
SEARCHED_PARTS = {"input": ("input_p", "input_n"), "tail": ("tail",), "reset": ("reset",),
                  "latch_tail": ("latch_tail",), "latch_p": ("latch_p",), "latch_n": ("latch_n",),
                  "release": ("release",)}

# Parts kept at their equation sizes
FIXED_PARTS = ("clock_n", "clock_p", "inverter_n", "inverter_p", "buffer_n", "buffer_p")

# Gate shift of the p side of each pair
SHIFT_MV = 10.0

FIGURES = ["delay_up_ns", "delay_down_ns", "wrong_v", "current_ua", "decided", "trip_mv",
           *(f"share_{pair}" for pair in strongarm.PAIRS)]


def equation_sizes(kit, table, targets):
    """Starting parts as (fingers, width, series), and the figures behind them."""
    length = kit.length_um
    nmos, pmos = table.device("n"), table.device("p")
    slow = nmos.corner("slow_cold")
    minimum = kit.min_width_um

    # Size the input pair for its share of the offset
    input_sigma = strongarm.INPUT_SHARE * targets.schematic_sigma_mv
    input_width = strongarm.pair_width_for_sigma(nmos.avt_mv_um, input_sigma, length)
    input_part = strongarm.split_fingers(input_width, minimum, step=strongarm.INPUT_FINGER_STEP)

    # Check headroom of the tail at the slow corner
    overdrive = strongarm.INPUT_OVERDRIVE_V
    source = strongarm.common_source_v(targets.common_mode_v, slow.vt_sat_v, overdrive)
    if source < 0.1:
        raise ValueError(f"the tail has {source * 1000:.0f} mV across it at slow_cold, below 100 mV")

    # Size the tail for that overdrive, in triode with its gate at the supply
    tail = strongarm.tail_width(slow.beta_ua_per_v2_um, input_width, overdrive, slow.beta_ua_per_v2_um,
                                targets.vdd_min_v - slow.vt_v, source)

    # Refer the latch stage through the input pair's gain
    # The rest of the budget goes half to the release pair and half to the latch PMOS.
    gain = strongarm.preamp_gain(RELEASE_DROP_V, slow_temp(table))
    rest = math.sqrt(targets.schematic_sigma_mv**2 - input_sigma**2) / math.sqrt(2)
    latch_p_width = strongarm.pair_width_for_sigma(pmos.avt_mv_um, rest * gain / LATCH_P_SHARE_RATIO, length)
    release_width = max(strongarm.pair_width_for_sigma(nmos.avt_mv_um, rest * gain, length),
                        RELEASE_RATIO * latch_p_width)

    # Scale the remaining devices
    # The latch tail carries the latch PMOS, and the release pair must hold the outputs against it.
    parts = {
        "clock_n": (1, minimum, 1),
        "clock_p": (1, 2 * minimum, 1),
        "tail": (*strongarm.split_fingers(tail, minimum), 1),
        "input_p": (*input_part, 1),
        "input_n": (*input_part, 1),
        "reset": (1, 1.0, 1),
        "latch_tail": (*strongarm.split_fingers(LATCH_TAIL_RATIO * latch_p_width, minimum, largest_um=STAGE_FINGER_UM), 1),
        "latch_p": (*strongarm.split_fingers(latch_p_width, minimum, largest_um=LATCH_FINGER_UM, step=2), 1),
        "latch_n": (1, 1.0, 1),
        "release": (*strongarm.split_fingers(release_width, minimum, largest_um=STAGE_FINGER_UM, step=2), 1),
        "inverter_n": (1, minimum, 1),
        "inverter_p": (1, 2 * minimum, 1),
        "buffer_n": (1, 0.5, 1),
        "buffer_p": (1, 1.0, 1),
    }
    notes = {
        "input_sigma_mv": input_sigma,
        "input_width_um": input_width,
        "common_source_slow_v": source,
        "tail_width_um": tail,
        "preamp_gain_slow": gain,
        "latch_stage_sigma_mv": rest,
        "release_width_um": release_width,
        "latch_p_width_um": latch_p_width,
        "kickback_charge_fc": nmos.cgg_on_ff_per_um2 * length * input_width * 0.5,
    }
    return parts, notes


def slow_temp(table):
    return table.device("n").corner("slow_cold").temp


def sigma_of(kit, table, parts, shares):
    """Offset sigma from Pelgrom's law, each pair weighted by its measured share."""
    terms = []
    for pair, (part, polarity) in strongarm.PAIRS.items():
        fingers, width, series = parts[part]
        avt = table.device(polarity).avt_mv_um
        terms.append(strongarm.share_sigma_mv(shares[pair], avt, fingers, width, series, kit.length_um))
    return strongarm.combined_sigma_mv(*terms)


def parts_of(fixed, candidate):
    """Every part as (fingers, width, series), the searched widths taken from the candidate."""
    parts = {name: tuple(value) for name, value in fixed["parts"].items()}
    for name, names in SEARCHED_PARTS.items():
        for part in names:
            fingers, _, series = parts[part]
            parts[part] = (fingers, candidate[f"w_{name}"], series)
    return parts


def parametric_netlist(kit, fixed):
    """Comparator subcircuit whose searched widths are parameters, with its gate-shift probes."""
    sizes = {}
    for part, (fingers, width, series) in fixed["parts"].items():
        for name, names in SEARCHED_PARTS.items():
            if part in names:
                width = f"w_{name}"
        sizes[part] = SimpleNamespace(w_finger=width, fingers=fingers, series=series)
    return render(kit.name, "strongarm", sizes, probe=True)


def bench_body(common_mode_v):
    """Two comparators, one deciding up and one down, and a third for the searches, on supplies of their own."""
    high = common_mode_v + TEST_INPUT_MV / 2000
    low = common_mode_v - TEST_INPUT_MV / 2000
    load = strongarm_benches.OUTPUT_LOAD_FF
    return "\n".join([
        "* decision bench",
        "Vsupply_up supply_up 0 {vdd}",
        "Vsupply_down supply_down 0 {vdd}",
        "Vclk clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 49.9n 100n)",
        f"Vhigh high 0 {high:.6f}",
        f"Vlow low 0 {low:.6f}",
        "Xup clk high low outp_up outn_up supply_up 0 strongarm",
        "Xdown clk low high outp_down outn_down supply_down 0 strongarm",
        "* offset search bench",
        f"Vsearch_p search_p 0 {common_mode_v:.6f}",
        f"Vsearch_n search_n 0 {common_mode_v:.6f}",
        "Vsupply_search supply_search 0 {vdd}",
        "Xsearch clk search_p search_n outp_search outn_search supply_search 0 strongarm",
        *(f"Cload_{node} {node} 0 {load:g}f"
          for node in ("outp_up", "outn_up", "outp_down", "outn_down", "outp_search", "outn_search")),
    ])


def search(common_mode_v, result):
    """The offset bench's bisection, run on the search comparator, flagging an end that fails."""
    return strongarm_benches.search_lines(result, common_mode_v, positive="vsearch_p", negative="vsearch_n",
                                          outputs=("outp_search", "outn_search"), supply="supply_search",
                                          ends="flag")


def analysis_lines(common_mode_v):
    """The trip point, each pair's share by a gate shift, then the decision transient, for one candidate."""
    lines = ["setplot const", "let decided = 1"]
    lines += search(common_mode_v, "trip_mv")
    for pair in strongarm.PAIRS:
        lines += [f"alter v.xsearch.vshift_{pair} dc={SHIFT_MV / 1000}"]
        lines += search(common_mode_v, f"trip_{pair}")
        lines += [f"alter v.xsearch.vshift_{pair} dc=0",
                  f"let share_{pair} = (trip_{pair} - trip_mv) / {SHIFT_MV}"]
    lines += DECISION
    return lines


# Thresholds sit at 0.5 V, within 25 mV of half the supply at every corner
# Each crossing is the first time point past the threshold, found without meas, so that a candidate
# that never decides reads a delay of about 1e9 ns instead of stopping the whole deck with an error.
DECISION = [
    "tran 20p 112n",
    "let clock_edge = vecmin(time + (v(clk) lt 0.5))",
    "let up_edge = vecmin(time + (((v(outp_up) lt 0.5) + (time lt clock_edge)) gt 0))",
    "let down_edge = vecmin(time + (((v(outn_down) lt 0.5) + (time lt clock_edge)) gt 0))",
    "meas tran wrong_up max v(outn_up) from=10n to=60n",
    "meas tran wrong_down max v(outp_down) from=10n to=60n",
    "meas tran charge integ i(vsupply_up) from=10n to=110n",
    "let delay_up_ns = (up_edge - clock_edge) * 1e9",
    "let delay_down_ns = (down_edge - clock_edge) * 1e9",
    "let wrong_v = max(wrong_up, wrong_down)",
    "let current_ua = -charge / 100e-9 * 1e6",
]


def make_batch(kit, fixed, targets, candidates):
    return engine.Batch(
        subcircuits=parametric_netlist(kit, fixed),
        body=bench_body(targets.common_mode_v),
        analysis=analysis_lines(targets.common_mode_v),
        figures=FIGURES,
        candidates=candidates,
    )


def score(kit, table, targets, candidate, fixed, figures_by_corner):
    """Cost of one candidate from its worst corner, with the figures it was judged on.

    Offset, delay, the losing output's level and a decision at every corner are targets. The
    mean current is the cost that the search lowers, and it is reported against CURRENT_UA.
    """
    corners = list(figures_by_corner)
    column = lambda figure: {corner: figures_by_corner[corner][figure] for corner in corners}
    delay_corner, delay = max((engine.worst(column(f), "max") for f in ("delay_up_ns", "delay_down_ns")),
                              key=lambda pair: pair[1])
    wrong_corner, wrong = engine.worst(column("wrong_v"), "max")
    current_corner, current = engine.worst(column("current_ua"), "max")
    decided = engine.worst(column("decided"), "min")[1]
    parts = parts_of(fixed, candidate)
    sigmas = {
        corner: sigma_of(kit, table, parts, {pair: figures[f"share_{pair}"] for pair in strongarm.PAIRS})
        for corner, figures in figures_by_corner.items()
    }
    sigma_corner, sigma = engine.worst(sigmas, "max")
    area = sum((2 if name in strongarm.SIDED else 1) * fingers * width * series
               for name, (fingers, width, series) in parts.items()) * kit.length_um

    # Add a penalty for each margin below zero
    margins = {
        "delay": engine.margin(delay, maximum=targets.delay_ns) / targets.delay_ns,
        "wrong": engine.margin(wrong, maximum=WRONG_LEVEL_V) / WRONG_LEVEL_V,
        "sigma": engine.margin(sigma, maximum=targets.schematic_sigma_mv) / targets.schematic_sigma_mv,
        "decided": engine.margin(decided, minimum=1),
    }
    penalty = sum(-value for value in margins.values() if value < 0)
    cost = current / targets.current_ua + sigma / targets.schematic_sigma_mv + area / 1000.0 + 10 * penalty
    judged = {
        "worst_delay_ns": delay,
        "worst_delay_corner": delay_corner,
        "worst_wrong_v": wrong,
        "worst_wrong_corner": wrong_corner,
        "worst_current_ua": current,
        "worst_current_corner": current_corner,
        "current_within_allowance": current <= targets.current_ua,
        "worst_sigma_mv": sigma,
        "worst_sigma_corner": sigma_corner,
        "sigma_mv": sigmas,
        "decided": decided,
        "gate_area_um2": area,
        "feasible": penalty == 0,
    }
    return cost, judged


class StrongArm(Block):
    """The clocked comparator, its widths searched at fixed finger counts."""

    name = "strongarm"
    search = {f"w_{name}": bounds for name, bounds in SEARCH.items()}
    figures = FIGURES
    batch = 8

    def targets(self, spec, kit, arguments):
        path = getattr(arguments, "targets", None) or Path(arguments.root, "design", kit.name, "targets.toml")
        return strongarm.targets_from(spec, path)

    def equations(self, kit, table, targets):
        parts, notes = equation_sizes(kit, table, targets)
        start = {f"w_{name}": parts[names[0]][1] for name, names in SEARCHED_PARTS.items()}
        fixed = {"parts": {name: list(value) for name, value in parts.items()}}
        lines = [
            "equations: " + ", ".join(f"{name} {count} x {width} um" for name, (count, width, _) in parts.items()),
            f"equations: preamp gain {notes['preamp_gain_slow']:.1f} at slow_cold, input pair "
            f"{notes['input_width_um']:.0f} um a side for {notes['input_sigma_mv']:.2f} mV",
        ]
        return start, fixed, notes, lines

    def make_batch(self, kit, table, targets, fixed, candidates):
        return make_batch(kit, fixed, targets, candidates)

    def score(self, kit, table, targets, candidate, fixed, figures_by_corner):
        return score(kit, table, targets, candidate, fixed, figures_by_corner)

    def incumbent(self, path):
        """The design file as a candidate with its fixed parts, or None when there is no file.

        A file that cannot be read stops the sizing, so that nothing is written over it.
        """
        if not Path(path).is_file():
            return None
        sizes = strongarm.read_design(path)

        # Map both input sides onto the one searched width
        sides = sizes["input_p"], sizes["input_n"]
        if (sides[0].w_finger, sides[0].fingers, sides[0].series) != (sides[1].w_finger, sides[1].fingers,
                                                                        sides[1].series):
            raise DesignError(f"{path}: input_p and input_n differ, and the sizing can only judge a symmetric pair")
        candidate = {f"w_{name}": sizes[names[0]].w_finger for name, names in SEARCHED_PARTS.items()}
        fixed = {"parts": {name: [size.fingers, size.w_finger, size.series] for name, size in sizes.items()}}
        return candidate, fixed

    def write_design(self, path, kit, fixed, candidate, run):
        """Design file of the chosen sizes."""
        lines = [
            f"# Clocked comparator sizes, {kit.name}",
            f"# Written by `ortdroopsizer size --kit {kit.name} --block strongarm` in run {run.number}.",
            "# Widths are per finger in um, at the kit table's length.",
        ]
        for name, (fingers, width, series) in parts_of(fixed, candidate).items():
            lines += ["", f"[device.{name}]", f"w_finger = {width:.3f}", f"fingers = {fingers}"]
            if series > 1:
                lines.append(f"series = {series}")
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text("\n".join(lines) + "\n")

    def report(self, targets, notes, fixed, chosen):
        parts = parts_of(fixed, chosen["candidate"])
        return [
            "## Targets", "",
            "| Target | Value |", "|---|---|",
            f"| offset sigma at every corner, by Pelgrom with measured shares, on the schematic | "
            f"{targets.schematic_sigma_mv:.2f} mV, the target of {targets.sigma_mv:.2f} mV over {strongarm.LAYOUT_MARGIN:g} |",
            f"| decision delay for {TEST_INPUT_MV:g} mV, every corner | {targets.delay_ns:g} ns |",
            f"| mean supply current at {targets.clock_mhz:g} MHz, lowered and reported | {targets.current_ua:g} uA |",
            f"| targets file | {targets.targets_file}, loop run {targets.loop_run} |",
            "", "## Equations", "",
            "| Figure | Value |", "|---|---|",
            *(f"| {name} | {value:.4g} |" for name, value in notes.items()),
            "", "## Chosen sizes", "",
            "| Part | Width per finger (um) | Fingers | Series |", "|---|---|---|---|",
            *(f"| {name} | {width:.3f} | {fingers} | {series} |" for name, (fingers, width, series) in parts.items()),
        ]


BLOCK = StrongArm()
