"""Strong-arm block of the sizing flow."""

import math
from pathlib import Path
from types import SimpleNamespace

from .. import engine
from ..netlist import DesignError, render
from ..sizing import Block
from . import strongarm

# Decision test input, each side of the common mode
TEST_INPUT_MV = 1.0

# Output load of each comparator output, standing for the control's input pins
OUTPUT_LOAD_FF = 5.0

# Level that a losing output may touch, a third of the supply. The losing buffer glitches while
# the latch resolves a small input, so the control must read the outputs once they have settled.
WRONG_LEVEL_V = 0.35

# Overdrive of the latch pairs at the start of regeneration
LATCH_OVERDRIVE_V = 0.2

# Fingers of the NMOS latch, so that Optuna can reach twice the largest finger
LATCH_FINGERS = 2

# Fingers on each side of the input pair, which the layout places in one row
INPUT_FINGERS = 8

# Widths that Optuna may choose, per finger in um
SEARCH = {
    "input": (0.42, 8.0),
    "latch_n": (0.42, 6.0),
    "latch_p": (0.42, 6.0),
    "tail": (0.42, 8.0),
    "reset": (0.42, 2.0),
}

FIGURES = ["delay_up_ns", "delay_down_ns", "wrong_v", "current_ua", "decided", "sensitivity_n", "sensitivity_p"]


def equation_sizes(kit, table, targets):
    """Starting sizes and the figures behind them."""
    length = kit.length_um
    nmos, pmos = table.device("n"), table.device("p")
    slow = nmos.corner("slow_cold")

    # Size the input pair for its share of the offset
    input_sigma = strongarm.INPUT_SHARE * targets.sigma_mv
    input_width = strongarm.pair_width_for_sigma(nmos.avt_mv_um, input_sigma, length)

    # Check headroom of the tail at the slow corner
    overdrive = strongarm.INPUT_OVERDRIVE_V
    source = strongarm.common_source_v(targets.common_mode_v, slow.vt_sat_v, overdrive)
    if source < 0.1:
        raise ValueError(f"the tail has {source * 1000:.0f} mV across it at slow_cold, below 100 mV")

    # Size the tail for that overdrive, in triode with its gate at the supply
    tail = strongarm.tail_width(slow.beta_ua_per_v2_um, input_width, overdrive, slow.beta_ua_per_v2_um,
                                targets.vdd_min_v - slow.vt_v, source)

    # Size the NMOS latch for the rest of the budget, divided by the integration gain
    share = strongarm.latch_share(overdrive, slow.vt_sat_v)
    latch_sigma = math.sqrt(targets.sigma_mv**2 - input_sigma**2) / share
    latch_width = max(LATCH_FINGERS * kit.min_width_um,
                      strongarm.pair_width_for_sigma(nmos.avt_mv_um, latch_sigma, length))

    # Scale the remaining devices from the pair
    # The input pair gets a full row of fingers, so that Optuna can trade it against the latch.
    parts = {
        "input": (INPUT_FINGERS, strongarm.split_fingers(input_width / INPUT_FINGERS, kit.min_width_um)[1]),
        "latch_n": (LATCH_FINGERS, strongarm.split_fingers(latch_width / LATCH_FINGERS, kit.min_width_um)[1]),
        "latch_p": strongarm.split_fingers(latch_width / 2, kit.min_width_um),
        "tail": strongarm.split_fingers(tail, kit.min_width_um),
        "reset": (1, 1.0),
        "buffer_n": (1, 1.0),
        "buffer_p": (1, 2.0),
    }

    # Estimate speed and current
    cox = nmos.cgg_on_ff_per_um2
    out_load = cox * length * (1.5 * latch_width + 3.0) + OUTPUT_LOAD_FF
    pmos_slow = pmos.corner("slow_cold")
    gm = (slow.beta_ua_per_v2_um + pmos_slow.beta_ua_per_v2_um / 2) * latch_width * LATCH_OVERDRIVE_V
    switched = 2 * out_load + 2 * cox * length * latch_width
    notes = {
        "input_sigma_mv": input_sigma,
        "input_width_um": input_width,
        "common_source_slow_v": source,
        "tail_width_um": tail,
        "latch_share": share,
        "latch_sigma_mv": latch_sigma,
        "latch_width_um": latch_width,
        "output_load_ff": out_load,
        "latch_gm_us": gm,
        "regeneration_tau_ns": strongarm.regeneration_tau_ns(out_load, gm),
        "switching_current_ua": strongarm.switching_current_ua(switched, 1.05, targets.clock_mhz),
        "kickback_charge_fc": cox * length * input_width * 0.5,
    }
    return parts, notes


def sigma_of(kit, table, candidate, fingers, sensitivity_n, sensitivity_p):
    """Offset sigma of a candidate from Pelgrom's law and the measured latch shares."""
    length = kit.length_um
    nmos, pmos = table.device("n"), table.device("p")
    return strongarm.combined_sigma_mv(
        strongarm.pair_sigma_mv(nmos.avt_mv_um, candidate["w_input"] * fingers["input"], length),
        sensitivity_n * strongarm.pair_sigma_mv(nmos.avt_mv_um, candidate["w_latch_n"] * fingers["latch_n"], length),
        sensitivity_p * strongarm.pair_sigma_mv(pmos.avt_mv_um, candidate["w_latch_p"] * fingers["latch_p"], length),
    )


def parametric_netlist(kit, fingers, buffers):
    """Strong-arm subcircuit whose searched widths are parameters."""
    part = lambda name, width: SimpleNamespace(w_finger=width, fingers=fingers[name])
    sizes = {
        "tail": part("tail", "w_tail"),
        "input_p": part("input", "w_input"),
        "input_n": part("input", "w_input"),
        "latch_n": part("latch_n", "w_latch_n"),
        "latch_p": part("latch_p", "w_latch_p"),
        "reset": part("reset", "w_reset"),
        "buffer_n": SimpleNamespace(w_finger=buffers["buffer_n"][1], fingers=buffers["buffer_n"][0]),
        "buffer_p": SimpleNamespace(w_finger=buffers["buffer_p"][1], fingers=buffers["buffer_p"][0]),
    }
    return render(kit.name, "strongarm", sizes, probe=True)


def bench_body(common_mode_v):
    """Two comparators, one deciding up and one down, on supplies of their own."""
    high = common_mode_v + TEST_INPUT_MV / 2000
    low = common_mode_v - TEST_INPUT_MV / 2000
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
        *(f"Cload_{node} {node} 0 {OUTPUT_LOAD_FF}f"
          for node in ("outp_up", "outn_up", "outp_down", "outn_down", "outp_search", "outn_search")),
    ])


# Gate shift of one latch device, and the bisection that measures its input-referred share
SHIFT_MV = 10.0
SEARCH_RANGE_MV = 50.0
SEARCH_STEPS = 11


def search_lines(common_mode_v, shift, result):
    """Control lines that find the trip point with one latch gate shifted by SHIFT_MV.

    The search bisects the input difference over SEARCH_RANGE_MV, one 30 ns transient a step,
    and leaves the trip point in mV in the vector result, or sets decided to 0 when an end of the
    range gives no decision or the wrong one. A middle step still undecided after 20 ns ends the
    search at its difference, as in the offset bench.
    """
    half = SEARCH_RANGE_MV / 1000
    return [
        f"alter v.xsearch.vshift_{shift} dc={SHIFT_MV / 1000}",
        f"let low = {-half}",
        f"let high = {half}",
        "let step = 0",
        f"while step < {SEARCH_STEPS + 2}",
        "if step = 0",
        "let difference = low",
        "else",
        "if step = 1",
        "let difference = high",
        "else",
        "let difference = (low + high) / 2",
        "end",
        "end",
        f"alter vsearch_p dc = {common_mode_v} + difference / 2",
        f"alter vsearch_n dc = {common_mode_v} - difference / 2",
        "tran 10p 30n 0 1n",
        "let last = length(time) - 1",
        "let swing = v(outp_search)[last] - v(outn_search)[last]",
        "let threshold = v(supply_search)[last] / 2",
        "let decision = 0",
        "if swing > threshold",
        "let decision = 1",
        "end",
        "if swing < -threshold",
        "let decision = -1",
        "end",
        'set decision = "$&decision"',
        "setplot const",
        "destroy all",
        "let decision = $decision",
        "if step = 0",
        "if decision > -1",
        "let decided = 0",
        "end",
        "end",
        "if step = 1",
        "if decision < 1",
        "let decided = 0",
        "end",
        "end",
        "if step > 1",
        "if decision = 1",
        "let high = difference",
        "end",
        "if decision = -1",
        "let low = difference",
        "end",
        "if decision = 0",
        "let low = difference",
        "let high = difference",
        f"let step = {SEARCH_STEPS + 2}",
        "end",
        "end",
        "let step = step + 1",
        "end",
        f"let {result} = 1000 * (low + high) / 2",
        f"alter v.xsearch.vshift_{shift} dc=0",
    ]


def analysis_lines(common_mode_v):
    """Both offset searches, then the decision transient, for one candidate."""
    lines = ["option reltol=1e-5 trtol=1", "setplot const", "let decided = 1"]
    lines += search_lines(common_mode_v, "n", "trip_n_mv")
    lines += search_lines(common_mode_v, "p", "trip_p_mv")
    lines += DECISION
    lines += [f"let sensitivity_n = abs(trip_n_mv) / {SHIFT_MV}", f"let sensitivity_p = abs(trip_p_mv) / {SHIFT_MV}"]
    return lines


# Thresholds sit at 0.5 V, within 25 mV of half the supply at every corner
DECISION = [
    "tran 20p 112n",
    "meas tran t_up trig v(clk) val=0.5 rise=1 targ v(outp_up) val=0.5 rise=1",
    "meas tran t_down trig v(clk) val=0.5 rise=1 targ v(outn_down) val=0.5 rise=1",
    "meas tran wrong_up max v(outn_up) from=10n to=60n",
    "meas tran wrong_down max v(outp_down) from=10n to=60n",
    "meas tran charge integ i(vsupply_up) from=10n to=110n",
    "let delay_up_ns = t_up * 1e9",
    "let delay_down_ns = t_down * 1e9",
    "let wrong_v = max(wrong_up, wrong_down)",
    "let current_ua = -charge / 100e-9 * 1e6",
]


def make_batch(kit, fingers, buffers, targets, candidates):
    return engine.Batch(
        subcircuits=parametric_netlist(kit, fingers, buffers),
        body=bench_body(targets.common_mode_v),
        analysis=analysis_lines(targets.common_mode_v),
        figures=FIGURES,
        candidates=candidates,
    )


def score(kit, table, targets, candidate, fingers, figures_by_corner):
    """Cost of one candidate from its worst corner, with the figures it was judged on."""
    corners = list(figures_by_corner)
    column = lambda figure: {corner: figures_by_corner[corner][figure] for corner in corners}
    delay_corner, delay = max((engine.worst(column(f), "max") for f in ("delay_up_ns", "delay_down_ns")),
                              key=lambda pair: pair[1])
    wrong_corner, wrong = engine.worst(column("wrong_v"), "max")
    current_corner, current = engine.worst(column("current_ua"), "max")
    decided = engine.worst(column("decided"), "min")[1]
    sigmas = {
        corner: sigma_of(kit, table, candidate, fingers, figures["sensitivity_n"], figures["sensitivity_p"])
        for corner, figures in figures_by_corner.items()
    }
    sigma_corner, sigma = engine.worst(sigmas, "max")
    area = sum(candidate[f"w_{name}"] * fingers[name] for name in fingers) * kit.length_um

    # Add a penalty for each margin below zero
    margins = {
        "delay": engine.margin(delay, maximum=targets.delay_ns) / targets.delay_ns,
        "wrong": engine.margin(wrong, maximum=WRONG_LEVEL_V) / WRONG_LEVEL_V,
        "current": engine.margin(current, maximum=targets.current_ua) / targets.current_ua,
        "sigma": engine.margin(sigma, maximum=targets.sigma_mv) / targets.sigma_mv,
        "decided": engine.margin(decided, minimum=1),
    }
    penalty = sum(-value for value in margins.values() if value < 0)
    cost = current / targets.current_ua + sigma / targets.sigma_mv + area / 100.0 + 10 * penalty
    judged = {
        "worst_delay_ns": delay,
        "worst_delay_corner": delay_corner,
        "worst_wrong_v": wrong,
        "worst_wrong_corner": wrong_corner,
        "worst_current_ua": current,
        "worst_current_corner": current_corner,
        "worst_sigma_mv": sigma,
        "worst_sigma_corner": sigma_corner,
        "sigma_mv": sigmas,
        "decided": decided,
        "gate_area_um2": area,
        "feasible": penalty == 0,
    }
    return cost, judged


class StrongArm(Block):
    """The strong-arm comparator, its widths searched at fixed finger counts."""

    name = "strongarm"
    search = {f"w_{name}": bounds for name, bounds in SEARCH.items()}
    figures = FIGURES

    def targets(self, spec, kit, arguments):
        return strongarm.targets_from(spec)

    def equations(self, kit, table, targets):
        parts, notes = equation_sizes(kit, table, targets)
        start = {f"w_{name}": parts[name][1] for name in SEARCH}
        fixed = {"fingers": {name: parts[name][0] for name in SEARCH},
                 "buffers": {name: parts[name] for name in ("buffer_n", "buffer_p")}}
        lines = [
            "equations: " + ", ".join(f"{name} {count} x {width} um" for name, (count, width) in parts.items()),
            f"equations: latch share {notes['latch_share']:.3f}, tau {notes['regeneration_tau_ns']:.2f} ns "
            f"at slow_cold, current {notes['switching_current_ua']:.2f} uA",
        ]
        return start, fixed, notes, lines

    def make_batch(self, kit, table, targets, fixed, candidates):
        return make_batch(kit, fixed["fingers"], fixed["buffers"], targets, candidates)

    def score(self, kit, table, targets, candidate, fixed, figures_by_corner):
        return score(kit, table, targets, candidate, fixed["fingers"], figures_by_corner)

    def incumbent(self, path):
        """The design file as a candidate with its fingers and buffers, or None when there is no file.

        A file that cannot be read stops the sizing, so that nothing is written over it.
        """
        if not Path(path).is_file():
            return None
        sizes = strongarm.read_design(path)

        # Map both input sides onto the one searched width
        sides = sizes["input_p"], sizes["input_n"]
        if (sides[0].w_finger, sides[0].fingers) != (sides[1].w_finger, sides[1].fingers):
            raise DesignError(f"{path}: input_p and input_n differ, and the sizing can only judge a symmetric pair")
        part_of = {name: "input_p" if name == "input" else name for name in SEARCH}
        candidate = {f"w_{name}": sizes[part].w_finger for name, part in part_of.items()}
        fingers = {name: sizes[part].fingers for name, part in part_of.items()}
        buffers = {name: (sizes[name].fingers, sizes[name].w_finger) for name in ("buffer_n", "buffer_p")}
        return candidate, {"fingers": fingers, "buffers": buffers}

    def write_design(self, path, kit, fixed, candidate, run):
        """Design file of the chosen sizes."""
        fingers, buffers = fixed["fingers"], fixed["buffers"]
        lines = [
            f"# Strong-arm comparator sizes, {kit.name}",
            f"# Written by `ortdroopsizer size --kit {kit.name} --block strongarm` in run {run.number}.",
            "# Widths are per finger in um, at the kit table's length.",
        ]
        entries = {
            "tail": (fingers["tail"], candidate["w_tail"]),
            "input_p": (fingers["input"], candidate["w_input"]),
            "input_n": (fingers["input"], candidate["w_input"]),
            "latch_n": (fingers["latch_n"], candidate["w_latch_n"]),
            "latch_p": (fingers["latch_p"], candidate["w_latch_p"]),
            "reset": (fingers["reset"], candidate["w_reset"]),
            "buffer_n": buffers["buffer_n"],
            "buffer_p": buffers["buffer_p"],
        }
        for name, (count, width) in entries.items():
            lines += ["", f"[device.{name}]", f"w_finger = {width:.3f}", f"fingers = {count}"]
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text("\n".join(lines) + "\n")

    def report(self, targets, notes, fixed, chosen):
        return [
            "## Targets", "",
            "| Target | Value |", "|---|---|",
            f"| offset sigma at every corner, by Pelgrom with measured latch shares | {targets.sigma_mv:.2f} mV |",
            f"| decision delay for {TEST_INPUT_MV:g} mV, every corner | {targets.delay_ns:g} ns |",
            f"| mean supply current at {targets.clock_mhz:g} MHz, every corner | {targets.current_ua:g} uA |",
            "", "## Equations", "",
            "| Figure | Value |", "|---|---|",
            *(f"| {name} | {value:.4g} |" for name, value in notes.items()),
            "", "## Chosen sizes", "",
            "| Parameter | Width per finger (um) | Fingers |", "|---|---|---|",
            *(f"| {name} | {chosen['candidate'][f'w_{name}']:.3f} | {fixed['fingers'][name]} |" for name in SEARCH),
        ]


BLOCK = StrongArm()
