"""Clocked comparator noise."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scipy.stats import norm

from .. import engine, runs, spec as specification
from ..kits import KitError
from ..netlist import DesignError, render
from . import strongarm, strongarm_benches, strongarm_sizing

COMMAND = "python -m ortdroopsizer.blocks.strongarm_noise --kit {kit}"
GENERATOR = "ortdroopsizer.blocks.strongarm_noise"

# Pairs that carry current while the comparator decides
# The reset devices are off from the CLK edge on, and the other devices are common to both sides.
NOISY_PAIRS = ("input", "release", "latch_p", "latch_n")

# Channel of one side of a pair in the template, as (drain net, source net) of the p and n sides
CHANNELS = {
    "input": {"p": ("drain_p", "tail"), "n": ("drain_n", "tail")},
    "release": {"p": ("out_p", "VSS"), "n": ("out_n", "VSS")},
    "latch_p": {"p": ("out_p", "latch_top"), "n": ("out_n", "latch_top")},
    "latch_n": {"p": ("out_p", "VSS"), "n": ("out_n", "VSS")},
}

# Instance names of the template, by pair and side
INSTANCE = re.compile(r"^X(?P<part>input|release|latch_p|latch_n)_(?P<side>[pn])_\d+(_\d+)?$")

# Sample time of the noise sources
# The input pair integrates for 2.2 ns to 3.5 ns (noise run 51), and 50 ps samples keep the sources
# white to well past the inverse of that.
SAMPLE_S = 50e-12

# CLK edge, the time the outputs are read and the end of one decision
# The edge and the end sit half a sample off the sources' grid. An edge or an end on a trnoise
# breakpoint stopped ngspice 45 with a time step too small. A decision one hand sigma from the trip
# point was still open 8.5 ns after the edge once in 300 at slow_cold (noise run 47), so the
# outputs are read 18.5 ns after it.
EDGE_NS = 1.025
READ_NS = 19.5
END_NS = 20.025

# Decisions on each side of the trip point
DECISIONS = 150

# Input step either side of the trip point for the charge gain
GAIN_STEP_MV = 0.5

# Smallest current under the square root of each source, which keeps its derivative finite at zero
FLOOR_A = 1e-9

# Electron charge and Boltzmann's constant
ELECTRON_C = 1.602176634e-19
BOLTZMANN_J_K = 1.380649e-23

# Figures of the charge deck and of a decisions deck
CHARGE_FIGURES = ("trip_mv", "charge_fc", "integration_ns", "charge_gain_fc_mv")
DECISION_FIGURES = ("up", "down")


class NoiseError(RuntimeError):
    """A noise deck that did not run, or whose output cannot be read in full."""


def noisy_netlist(text, noisy=NOISY_PAIRS, sample_s=SAMPLE_S):
    """The template's netlist with a current sense on each side of each pair that decides, and its channel noise.

    Each side's sources are tied to a net of their own, which a 0 V source joins to the common one.
    A noise current across each side of the pairs named in noisy then has the one-sided density 2 q I
    of the current that the sense source carries, the channel noise of a device in weak inversion.
    """
    unknown = [part for part in noisy if part not in NOISY_PAIRS]
    if unknown:
        raise NoiseError(f"no pair {unknown[0]!r} decides; valid: {', '.join(NOISY_PAIRS)}")
    lines, counts, ended = [], {}, False
    for line in text.splitlines():
        words = line.split()

        # Move each side's sources onto a net of its own
        match = INSTANCE.match(words[0]) if words else None
        if match:
            part, side = match["part"], match["side"]
            drain, source = CHANNELS[part][side]
            if words[1] != drain or words[3] != source:
                raise NoiseError(f"instance {words[0]} runs from {words[1]} to {words[3]}, not from {drain} to {source}")
            counts[part, side] = counts.get((part, side), 0) + 1
            words[3] = f"{part}_{side}_source"
            line = " ".join(words)

        # Add the sources before the end
        if words[:1] and words[0].lower() == ".ends":
            if ended:
                raise NoiseError("the netlist holds more than one subcircuit")
            lines += side_lines(noisy, sample_s)
            ended = True
        lines.append(line)

    # Check both sides of each pair
    if not ended:
        raise NoiseError("the netlist has no .ends line to close the comparator")
    for part in NOISY_PAIRS:
        if counts.get((part, "p"), 0) == 0 or counts.get((part, "p")) != counts.get((part, "n")):
            raise NoiseError(f"pair {part} has {counts.get((part, 'p'), 0)} devices on its p side and "
                             f"{counts.get((part, 'n'), 0)} on its n side")
    return "\n".join(lines) + "\n"


def side_lines(noisy, sample_s):
    """Sense source of each side, and noise source of each side of the pairs named in noisy."""
    lines = ["", "* current sense of each side that decides"]
    for part in NOISY_PAIRS:
        for side, (drain, source) in CHANNELS[part].items():
            name = f"{part}_{side}"
            lines.append(f"Vsense_{name} {name}_source {source} 0")
    if not noisy:
        return lines

    # Scale a unit sequence by the side's current
    # A trnoise source of 1 V RMS and sample time NT has the one-sided density 2 NT, so
    # sqrt(q I / NT) times it has 2 q I.
    lines += ["", "* channel noise of each side, 2 q I"]
    for part in noisy:
        for side, (drain, source) in CHANNELS[part].items():
            name = f"{part}_{side}"
            current = f"sqrt(i(Vsense_{name}) * i(Vsense_{name}) + {FLOOR_A:g} * {FLOOR_A:g})"
            lines += [
                f"Vunit_{name} unit_{name} 0 DC 0 trnoise(1 {sample_s:g} 0 0)",
                f"Bnoise_{name} {drain} {source} I = sqrt({ELECTRON_C:.6e} * {current} / {sample_s:g}) * v(unit_{name})",
            ]
    return lines


def bench_lines(common_mode_v, difference_mv):
    """One comparator with a single CLK edge and the input difference about the common mode."""
    half = difference_mv / 2000
    load = f"{strongarm_benches.OUTPUT_LOAD_FF:g}f"
    return [
        "* Drive the supplies",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "",
        "* One CLK edge",
        f"VCLK CLK 0 PULSE(0 {{vdd}} {EDGE_NS:g}n 100p 100p 40n 100n)",
        "",
        "* Inputs about the common mode",
        f"VINP INP 0 {common_mode_v + half:.9f}",
        f"VINN INN 0 {common_mode_v - half:.9f}",
        "",
        "* Load both outputs equally",
        "Xdut CLK INP INN OUTP OUTN VDD VSS strongarm",
        f"CLOADP OUTP 0 {load}",
        f"CLOADN OUTN 0 {load}",
    ]


def charge_deck_text(kit, corner, sizes, common_mode_v):
    """Noiseless deck of the trip point, the charge of one input side and the charge gain of the pair.

    At the trip point the INP side's charge is integrated from the CLK edge until the drains have
    fallen, when the INP side's drain is the sizing's release drop below VDD and the input pair hands
    the decision to the second stage. Over the same window, two more decisions GAIN_STEP_MV either
    side of the trip point give the charge gain, the change of the difference of the two sides'
    charges per mV of input.
    """
    netlist = noisy_netlist(render(kit.name, "strongarm", sizes), noisy=())
    control = ["set numdgt=10", "setplot const"]
    control += strongarm_benches.search_lines("trip_mv", common_mode_v, ends="stop")

    # Integrate one side at the trip point
    control += [
        "* Hold the inputs at the trip point",
        "alter vinp dc = common + trip_mv / 2000",
        "alter vinn dc = common - trip_mv / 2000",
        f"tran 10p {READ_NS:g}n 0 10p",
        f"let fallen_v = v(vdd)[0] - {strongarm_sizing.RELEASE_DROP_V:g}",
        "meas tran fallen when v(xdut.drain_p)=$&fallen_v fall=1",
        f"meas tran charge integ i(v.xdut.vsense_input_p) from={EDGE_NS:g}n to=$&fallen",
        "let charge_fc = charge * 1e15",
        f"let integration_ns = (fallen - {EDGE_NS:g}e-9) * 1e9",
        'echo "charge_fc = $&charge_fc"',
        'echo "integration_ns = $&integration_ns"',
        'set fallen = "$&fallen"',
        "setplot const",
        "destroy all",
    ]

    # Split the charges either side of it
    for label, sign in (("above", 1), ("below", -1)):
        control += [
            f"* Step the input {label} the trip point",
            f"alter vinp dc = common + (trip_mv + {sign * GAIN_STEP_MV:g}) / 2000",
            f"alter vinn dc = common - (trip_mv + {sign * GAIN_STEP_MV:g}) / 2000",
            f"tran 10p {READ_NS:g}n 0 10p",
            f"meas tran charge_p integ i(v.xdut.vsense_input_p) from={EDGE_NS:g}n to=$fallen",
            f"meas tran charge_n integ i(v.xdut.vsense_input_n) from={EDGE_NS:g}n to=$fallen",
            "let split = charge_p - charge_n",
            f'set split_{label} = "$&split"',
            "setplot const",
            "destroy all",
        ]
    control += [
        f"let charge_gain_fc_mv = ($split_above - $split_below) * 1e15 / {2 * GAIN_STEP_MV:g}",
        'echo "trip_mv = $&trip_mv"',
        'echo "charge_gain_fc_mv = $&charge_gain_fc_mv"',
    ]
    return strongarm_benches.plain_deck("Clocked comparator charge of one decision", GENERATOR, kit, corner, netlist,
                                        bench_lines(common_mode_v, 0.0), control)


def decisions_deck_text(kit, corner, sizes, common_mode_v, difference_mv, count, seed, noisy=NOISY_PAIRS):
    """Deck of count decisions at one input difference, each from the operating point, that counts each output.

    The pairs named in noisy carry channel noise.

    Every decision is a transient of its own from the reset state, so no decision can leave a trace
    in the next one.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a whole number of at least 1, not {count!r}")
    netlist = noisy_netlist(render(kit.name, "strongarm", sizes), noisy=noisy)
    control = [
        "set numdgt=10",
        "setplot const",
        "let up = 0",
        "let down = 0",
        "let decision = 0",
        f"while decision < {count}",
        "",
        "  * Run one decision",
        f"  tran {SAMPLE_S:g} {END_NS:g}n 0 {SAMPLE_S:g}",
        f"  meas tran level_p find v(outp) at={READ_NS:g}n",
        f"  meas tran level_n find v(outn) at={READ_NS:g}n",
        "  let threshold = v(vdd)[0] / 2",
        '  set level_p = "$&level_p"',
        '  set level_n = "$&level_n"',
        '  set threshold = "$&threshold"',
        "",
        "  * Keep the counts in const",
        "  setplot const",
        "  destroy all",
        "  if $level_p > $threshold",
        "    let up = up + 1",
        "  end",
        "  if $level_n > $threshold",
        "    let down = down + 1",
        "  end",
        "  let decision = decision + 1",
        "end",
        'echo "up = $&up"',
        'echo "down = $&down"',
    ]
    return strongarm_benches.plain_deck("Clocked comparator decisions under channel noise", GENERATOR, kit, corner,
                                        netlist, bench_lines(common_mode_v, difference_mv), control, seed=seed)


def read_figures(log, names):
    """Each named figure from its one 'name = number' line of a log, or NoiseError."""
    return engine.printed_figures(log, names, NoiseError)


def read_counts(log, count):
    """Decisions up and down of a decisions deck, which must add up to count."""
    values = read_figures(log, DECISION_FIGURES)
    up, down = values["up"], values["down"]
    if up + down != count:
        raise NoiseError(f"{up:g} decisions up and {down:g} down, where {count} were run")
    return int(up), int(down)


def sigma_from_counts(up_above, up_below, count, difference_mv):
    """Input-referred noise sigma in uV, and its standard error, from decisions either side of the trip point.

    difference_mv is the input difference on each side, so that the two points lie 2 difference_mv
    apart. The fraction up at each point is the normal distribution at that point over sigma.
    A fraction of 0 or 1 gives no figure.
    """
    if not difference_mv > 0:
        raise NoiseError(f"the difference must be positive, not {difference_mv!r}")
    points = []
    for up in (up_above, up_below):
        if not 0 < up < count:
            raise NoiseError(f"{up} of {count} decisions went up, which bounds no sigma; move the points closer")
        fraction = up / count
        z = norm.ppf(fraction)
        points.append((z, math.sqrt(fraction * (1 - fraction) / count) / norm.pdf(z)))
    (z_above, error_above), (z_below, error_below) = points
    spread = z_above - z_below
    if not spread > 0:
        raise NoiseError(f"{up_above} decisions up above the trip point and {up_below} below it: "
                         "the fraction does not rise with the input")
    sigma = 2 * difference_mv * 1000 / spread
    return sigma, sigma * math.hypot(error_above, error_below) / spread


def hand_sigma_uv(charge_fc, charge_gain_fc_mv):
    """Input-referred sigma of the input pair alone, by hand, from the charge one side passes and the pair's charge gain.

    A side that passes the charge Q carries shot noise of variance q Q, so the difference of the two
    sides' charges has a variance of 2 q Q. An input difference moves that difference by the charge
    gain, which gives sigma = sqrt(2 q Q) / gain.
    """
    if not charge_fc > 0:
        raise NoiseError(f"the charge must be positive, not {charge_fc!r}")
    if not charge_gain_fc_mv > 0:
        raise NoiseError(f"the charge gain must be positive, not {charge_gain_fc_mv!r}")
    return 1e6 * math.sqrt(2 * ELECTRON_C * charge_fc * 1e-15) / (charge_gain_fc_mv * 1e-12)


def weak_inversion_sigma_uv(charge_fc, temp_c, slope=strongarm.SLOPE_FACTOR):
    """The same sigma if the pair ran in weak inversion throughout, where the gain is Q / (n kT/q) per volt."""
    if not charge_fc > 0:
        raise NoiseError(f"the charge must be positive, not {charge_fc!r}")
    thermal_v = BOLTZMANN_J_K * (temp_c + 273.15) / ELECTRON_C
    return 1e6 * slope * thermal_v * math.sqrt(2 * ELECTRON_C / (charge_fc * 1e-15))


def simulate(kit, folder, name, text):
    code, log = engine.run_plain(kit, folder, name, text)
    if code != 0:
        raise NoiseError(f"deck {name} in {folder}: exit code {code}")
    return log


def corner_noise(kit, corner, sizes, common_mode_v, count, folder, noisy=NOISY_PAIRS):
    """Trip point, charge, hand sigma and the sigma of count decisions on each side of the trip point at one corner.

    The two points lie one hand sigma either side of the trip point, where about a sixth of the
    decisions go the other way.
    """
    charge = read_figures(simulate(kit, folder, "charge", charge_deck_text(kit, corner, sizes, common_mode_v)),
                          CHARGE_FIGURES)
    hand = hand_sigma_uv(charge["charge_fc"], charge["charge_gain_fc_mv"])
    weak = weak_inversion_sigma_uv(charge["charge_fc"], corner.temp)
    difference = hand / 1000
    counts = {}
    for label, sign, seed in (("above", 1, 1), ("below", -1, 2)):
        text = decisions_deck_text(kit, corner, sizes, common_mode_v, charge["trip_mv"] + sign * difference, count, seed,
                                   noisy)
        counts[label] = read_counts(simulate(kit, folder, label, text), count)
    sigma, error = sigma_from_counts(counts["above"][0], counts["below"][0], count, difference)
    return {**charge, "hand_sigma_uv": hand, "weak_inversion_sigma_uv": weak, "difference_uv": 1000 * difference,
            "decisions": count,
            "up_above": counts["above"][0], "up_below": counts["below"][0], "sigma_uv": sigma, "sigma_error_uv": error}


def main(argv=None):
    parser = strongarm_benches.design_parser("python -m ortdroopsizer.blocks.strongarm_noise", __doc__)
    parser.add_argument("--decisions", type=int, default=DECISIONS, help="decisions on each side of the trip point")
    parser.add_argument("--noisy", default=",".join(NOISY_PAIRS),
                        help=f"pairs that carry channel noise, separated by commas (default: {','.join(NOISY_PAIRS)})")
    arguments = parser.parse_args(argv)
    try:
        kit, spec, design, sizes = strongarm_benches.design_inputs(arguments)
        common_mode = spec.conditions["reference"]["vref"]
        noisy = tuple(part for part in arguments.noisy.split(",") if part)
        if not noisy:
            raise NoiseError("--noisy names no pair")
        noisy_netlist(render(kit.name, "strongarm", sizes), noisy)
        command = COMMAND.format(kit=kit.name) + (f" --design {design}" if arguments.design else "") + (
            f" --decisions {arguments.decisions}" if arguments.decisions != DECISIONS else "") + (
            f" --noisy {arguments.noisy}" if noisy != NOISY_PAIRS else "")
        run = runs.new_run(arguments.root, command)

        # Run each corner on its own thread
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            futures = {corner.name: pool.submit(corner_noise, kit, corner, sizes, common_mode, arguments.decisions,
                                                Path(run.folder, corner.name), noisy) for corner in spec.corners}
            figures = {name: future.result() for name, future in futures.items()}
    except (KitError, DesignError, ValueError, NoiseError, OSError, specification.SpecError) as error:
        print(f"strongarm_noise: {error}", file=sys.stderr)
        return 2

    # Tabulate each corner
    table_lines = ["| Corner | Trip point (mV) | Charge of one side (fC) | Integration (ns) | Charge gain (fC/mV) | "
                   "Weak-inversion sigma (uV) | Hand sigma (uV) | Decisions up above / below | Sigma (uV) | "
                   "Standard error (uV) |", "|---" * 10 + "|"]
    for name, values in figures.items():
        table_lines.append(
            f"| {name} | {values['trip_mv']:.4f} | {values['charge_fc']:.1f} | {values['integration_ns']:.2f} | "
            f"{values['charge_gain_fc_mv']:.3f} | {values['weak_inversion_sigma_uv']:.1f} | {values['hand_sigma_uv']:.1f} | "
            f"{values['up_above']} / {values['up_below']} of {values['decisions']} | "
            f"{values['sigma_uv']:.1f} | {values['sigma_error_uv']:.1f} |")
    runs.finish(run, {"design": str(design), "common_mode_v": common_mode, "sample_s": SAMPLE_S, "noisy": noisy,
                      "figures": figures},
                [f"Input-referred noise of {design} at an input common mode of {common_mode:.3f} V. Each side of "
                 f"the pairs {', '.join(noisy)} carries channel noise of 2 q I from its own current. Each "
                 "decision is a transient of its own from the reset state, with the inputs one hand sigma above or "
                 "below the noiseless trip point.", "", *table_lines])
    for line in table_lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
