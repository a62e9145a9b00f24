"""Strong-arm benches."""

import argparse
import sys
from pathlib import Path

from .. import spec as specification
from ..kits import KITS, KitError, get_kit
from ..netlist import design_path
from . import strongarm

COMMAND = "python -m ortdroopsizer.blocks.strongarm_benches --kit {kit}"

# Search window and halvings
# The input difference spans 100 mV, and 13 halvings leave an interval of 12 uV.
SEARCH_RANGE_MV = 50.0
SEARCH_STEPS = 13

# One decision per step
# CLK rises at 10 ns and the outputs are read at the end of the run, 20 ns later.
DECISION_NS = 30.0

# Output load of each comparator output, standing for the control's input pins
OUTPUT_LOAD_FF = 5.0


def search_lines(result, common_mode_v, *, positive="vinp", negative="vinn", outputs=("outp", "outn"),
                 supply="vdd", ends="stop", steps=SEARCH_STEPS, range_mv=SEARCH_RANGE_MV):
    """Control lines that bisect the input difference for the trip point of one comparator.

    The two sources named by positive and negative hold the inputs, and outputs and supply name the
    comparator's output and supply nodes. The trip point is left in mV in the vector result,
    positive when INP must be higher. A middle step that is still undecided when the outputs are
    read ends the search at its difference. An end of the range that gives no decision or the
    wrong one either stops ngspice with exit code 1 (ends "stop", for signoff decks) or sets the
    vector decided to 0 and goes on (ends "flag", for sizing decks that judge many candidates).
    """
    if ends not in ("stop", "flag"):
        raise ValueError(f"ends must be 'stop' or 'flag', not {ends!r}")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ValueError(f"steps must be a whole number of at least 1, not {steps!r}")
    if not 0 < range_mv < 1000 * common_mode_v:
        raise ValueError(f"range_mv must lie above 0 and below the common mode, not {range_mv!r}")
    output_p, output_n = outputs
    half = range_mv / 1000

    # Report or flag an end
    def end_fails(message):
        if ends == "stop":
            return [f'      echo "offset search: {message}"', "      quit 1"]
        return ["      let decided = 0"]

    return [
        "* Set the search range",
        f"let common = {common_mode_v:.6f}",
        f"let low = {-half:.6f}",
        f"let high = {half:.6f}",
        f"let steps = {steps}",
        "",
        "* Tighten the step control",
        "* The decision is made within 200 ps of the clock edge, and the default",
        "* truncation tolerance lets the input-referred error reach a few mV.",
        "option reltol=1e-5 trtol=1",
        "",
        "* Try both ends, then bisect",
        "let step = 0",
        "while step < steps + 2",
        "  if step = 0",
        "    let difference = low",
        "  else",
        "    if step = 1",
        "      let difference = high",
        "    else",
        "      let difference = (low + high) / 2",
        "    end",
        "  end",
        "",
        "  * Run one decision",
        f"  alter {positive} dc = common + difference / 2",
        f"  alter {negative} dc = common - difference / 2",
        f"  tran 10p {DECISION_NS:g}n 0 1n",
        "",
        "  * Read the outputs",
        "  let last = length(time) - 1",
        f"  let swing = v({output_p})[last] - v({output_n})[last]",
        f"  let threshold = v({supply})[last] / 2",
        "  let decision = 0",
        "  if swing > threshold",
        "    let decision = 1",
        "  end",
        "  if swing < -threshold",
        "    let decision = -1",
        "  end",
        '  set decision = "$&decision"',
        "",
        "  * Drop the transient plot",
        "  * The search vectors then live in const and survive the next run.",
        "  setplot const",
        "  destroy all",
        "  let decision = $decision",
        "",
        "  * Check both ends",
        "  if step = 0",
        "    if decision > -1",
        *end_fails("the low end gives no OUTN decision, d = $&low V"),
        "    end",
        "  end",
        "  if step = 1",
        "    if decision < 1",
        *end_fails("the high end gives no OUTP decision, d = $&high V"),
        "    end",
        "  end",
        "",
        "  * Narrow the interval",
        "  * A latch still balanced when the outputs are read sits very close to its",
        "  * trip point, so that difference ends the search.",
        "  if step > 1",
        "    if decision = 1",
        "      let high = difference",
        "    end",
        "    if decision = -1",
        "      let low = difference",
        "    end",
        "    if decision = 0",
        "      let low = difference",
        "      let high = difference",
        "      let step = steps + 2",
        "    end",
        "  end",
        "  let step = step + 1",
        "end",
        "",
        "* Take the middle of the last interval",
        f"let {result} = 1000 * (low + high) / 2",
    ]


def offset_body(common_mode_v):
    """The comparator under test with its clock, inputs and loads."""
    return [
        "* Drive the supplies",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "",
        "* Clock at 10 MHz",
        "VCLK CLK 0 PULSE(0 {vdd} 10n 100p 100p 49.9n 100n)",
        "",
        f"* Hold the inputs at {common_mode_v:.3f} V",
        f"VINP INP 0 {common_mode_v:.6f}",
        f"VINN INN 0 {common_mode_v:.6f}",
        "",
        "* Load both outputs equally",
        "Xdut CLK INP INN OUTP OUTN VDD VSS strongarm",
        f"CLOADP OUTP 0 {OUTPUT_LOAD_FF:g}f",
        f"CLOADN OUTN 0 {OUTPUT_LOAD_FF:g}f",
    ]


def plain_deck(title, generator, kit, corner, netlist, body, control, seed=1, mismatch=False):
    """A batch deck of one corner with its models, temperature, seed, supply, netlist, bench and control lines."""
    lines = [
        f"* {title}, corner {corner.name}",
        f"* Generated by {generator}.",
        *kit.model_lines(corner.process, mismatch=mismatch),
        f".temp {corner.temp:g}",
        f".option seed={seed}",
        f".param vdd={corner.vdd:g}",
        "",
        netlist.rstrip(),
        "",
        *body,
        "",
        ".control",
        *control,
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def design_parser(prog, description):
    """Arguments that every command on the comparator's design takes: kit, conditions, root, design and workers."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    parser.add_argument("--spec", default="spec/wur_supply.toml")
    parser.add_argument("--root", default=".")
    parser.add_argument("--design", help="design file (default: design/KIT/strongarm.toml)")
    parser.add_argument("--workers", type=int, default=3, help="ngspice processes at once")
    return parser


def design_inputs(arguments):
    """Kit, conditions, design file and sizes named by those arguments.

    A wrong kit, a missing or garbled conditions or design file raise KitError, SpecError or DesignError.
    """
    kit = get_kit(arguments.kit)
    spec = specification.load(Path(arguments.root, arguments.spec), kit.name, arguments.root)
    design = arguments.design or design_path(arguments.root, kit.name, "strongarm")
    return kit, spec, design, strongarm.read_design(design)


def offset_deck_text(kit, conditions):
    """The signoff deck that prints the trip point of one mismatch sample."""
    common_mode = conditions["reference"]["vref"]
    lines = [
        "Strong-arm input offset by bisection",
        f"* Generated by `{COMMAND.format(kit=kit.name)}`. Do not edit this file, run the command again.",
        "",
        *offset_body(common_mode),
        "",
        ".control",
        *search_lines("offset_mv", common_mode, ends="stop"),
        'echo "offset_mv = $&offset_mv"',
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck_path(root, kit_name):
    return Path(root, "benches", kit_name, "offset.sp")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ortdroopsizer.blocks.strongarm_benches", description=__doc__)
    parser.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    parser.add_argument("--spec", default="spec/wur_supply.toml")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        kit = get_kit(arguments.kit)
        spec = specification.load(Path(arguments.root, arguments.spec), kit.name, arguments.root)
    except (KitError, ValueError, specification.SpecError) as error:
        print(f"strongarm_benches: {error}", file=sys.stderr)
        return 2

    # Write the offset deck
    path = deck_path(arguments.root, kit.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(offset_deck_text(kit, spec.conditions))
    print(f"strongarm_benches: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
