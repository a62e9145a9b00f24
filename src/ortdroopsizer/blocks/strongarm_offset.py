"""Clocked comparator offset model."""

import math
import re
import sys
from pathlib import Path

from .. import devices, engine, runs, spec as specification
from ..kits import KitError, pdk_root
from ..netlist import DesignError, render
from . import strongarm, strongarm_benches, strongarm_sizing

COMMAND = "python -m ortdroopsizer.blocks.strongarm_offset --kit {kit}"

# Instance names of the template, fingers and links of series chains included
INSTANCE = re.compile(r"^X(?P<part>input|reset|latch_p|latch_n|release)_(?P<side>[pn])_\d+(_\d+)?$")
OTHER_INSTANCE = re.compile(r"^X(clock_[np]|tail|latch_tail|inverter_[np]_[pn]|buffer_[np]_[pn]|dummy_[a-z]+)_\d+(_\d+)?$")

# Kit file that holds the threshold mismatch coefficient of each device
COEFFICIENT_FILE = "sky130A/libs.tech/combined/continuous/models_global.spice"

# Threshold draw of one instance, as ngspice prints it
DRAW_LINE = re.compile(r"^@m\.xdut\.(?P<name>x\S+?)\.m\S+\[delvto\] = (?P<value>\S+)$", re.M)


# Gate and one channel net of each side of each pair, which tell the sides apart in any netlist of the cell
SIDE_NETS = {
    ("input", "n", "INP", "drain_p"): "p", ("input", "n", "INN", "drain_n"): "n",
    ("reset", "p", "CLK", "drain_p"): "p", ("reset", "p", "CLK", "drain_n"): "n",
    ("latch_p", "p", "out_n", "out_p"): "p", ("latch_p", "p", "out_p", "out_n"): "n",
    ("latch_n", "n", "out_n", "out_p"): "p", ("latch_n", "n", "out_p", "out_n"): "n",
    ("release", "n", "drain_p", "out_p"): "p", ("release", "n", "drain_n", "out_n"): "n",
}


class ModelError(RuntimeError):
    """A share, a draw or an offset that cannot be read in full."""


def side_of(words, kit):
    """(pair, side) of one transistor line of any netlist of the cell, or (None, None)."""
    drain, gate, source, model = words[1], words[2], words[3], words[5]
    polarity = "n" if model == kit.nmos else "p" if model == kit.pmos else None
    if polarity is None:
        raise ModelError(f"instance {words[0]} is a {model}, neither of the kit's two devices")
    found = [(pair, side) for (pair, kind, net, channel), side in SIDE_NETS.items()
             if kind == polarity and gate == net and channel in (drain, source)]
    if len(found) > 1:
        raise ModelError(f"instance {words[0]} fits {len(found)} sides of pairs")
    return found[0] if found else (None, None)


def probe_netlist(text, kit):
    """A netlist of the cell, drawn or extracted, with one gate-shift source for the p side of each pair.

    Each side of a pair must hold the same number of devices, so that a device left out shows.
    """
    lines, counts, gates, ended = [], {}, {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0][:1] in "Xx" and len(words) >= 6:
            pair, side = side_of(words, kit)
            if pair is not None:
                counts[pair, side] = counts.get((pair, side), 0) + 1
                if side == "p":
                    gates[pair] = words[2]
                    words = [words[0], words[1], f"shift_{pair}", *words[3:]]
                    line = " ".join(words)
        if words[:1] and words[0].lower() == ".ends":
            if ended:
                raise ModelError("the netlist holds more than one subcircuit")
            lines += [f"Vshift_{pair} shift_{pair} {gate} 0" for pair, gate in gates.items()]
            ended = True
        lines.append(line)
    if not ended:
        raise ModelError("the netlist has no .ends line to close the comparator")
    for pair in strongarm.PAIRS:
        if counts.get((pair, "p"), 0) == 0 or counts.get((pair, "p")) != counts.get((pair, "n")):
            raise ModelError(f"pair {pair} has {counts.get((pair, 'p'), 0)} devices on its p side and "
                             f"{counts.get((pair, 'n'), 0)} on its n side")
    return "\n".join(lines) + "\n"


def one_number(word, what):
    """A finite number from a word of a log or a kit file, or ModelError naming what it is."""
    try:
        value = float(word)
    except ValueError:
        raise ModelError(f"{what} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is not finite: {word!r}")
    return value


def share_batch(kit, sizes, common_mode_v, netlist=None):
    """One comparator's trip point and the share of each pair, for a design of fixed sizes.

    netlist, the text of a drawn or extracted netlist of the same design, takes the place of the
    template's, so that the shares include its wiring.
    """
    body = [*strongarm_benches.offset_body(common_mode_v)]
    lines = ["setplot const", "let decided = 1"]
    lines += strongarm_benches.search_lines("trip_mv", common_mode_v, ends="flag")
    for pair in strongarm.PAIRS:
        lines += [f"alter v.xdut.vshift_{pair} dc={strongarm_sizing.SHIFT_MV / 1000}"]
        lines += strongarm_benches.search_lines(f"trip_{pair}", common_mode_v, ends="flag")
        lines += [f"alter v.xdut.vshift_{pair} dc=0",
                  f"let share_{pair} = (trip_{pair} - trip_mv) / {strongarm_sizing.SHIFT_MV}"]
    return engine.Batch(
        subcircuits=render(kit.name, "strongarm", sizes, probe=True) if netlist is None else probe_netlist(netlist, kit),
        body="\n".join(body),
        analysis=lines,
        figures=["decided", "trip_mv", *(f"share_{pair}" for pair in strongarm.PAIRS)],
        candidates=[{}],
    )


def shares_of(figures):
    """The shares of one corner's figures, or ModelError when a search end failed."""
    if figures.get("decided") != 1:
        raise ModelError("an end of a share search gave no decision or the wrong one")
    return {pair: figures[f"share_{pair}"] for pair in strongarm.PAIRS}


def parts_of(sizes):
    return {name: (size.fingers, size.w_finger, size.series) for name, size in sizes.items()}


def instances(netlist):
    """Every transistor of the comparator as {name: (pair, side)}, pair None for a device no pair holds.

    A name that the template does not make stops the model, so that no device is left out unseen.
    """
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        match = INSTANCE.match(words[0])
        if match:
            found[words[0]] = (match["part"], match["side"])
        elif OTHER_INSTANCE.match(words[0]):
            found[words[0]] = (None, None)
        else:
            raise ModelError(f"instance {words[0]} belongs to no part of the offset model")
    if not found:
        raise ModelError("the netlist holds no transistor")
    return found


def draw_lines(kit, netlist):
    """Control lines that print the threshold draw of every transistor of the comparator under test."""
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[0] in instances(netlist):
            model = words[5]
            lines.append(f"print @m.xdut.{words[0].lower()}.m{model.lower()}[delvto]")
    return lines


def read_draws(log, names):
    """Threshold draw of each named instance in V from an ngspice log, or ModelError."""
    values = {}
    for match in DRAW_LINE.finditer(log):
        value = one_number(match["value"], f"draw of {match['name']}")
        if values.setdefault(match["name"], value) != value:
            raise ModelError(f"draw of {match['name']} is printed twice with two values")
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ModelError(f"{len(missing)} draws are missing, first {missing[0]}")
    return {name: values[name.lower()] for name in names}


def kit_coefficient_mv_um(kit, polarity):
    """The kit's threshold mismatch coefficient of one device, the sigma of delvto times sqrt(W L), in mV um."""
    if kit.name != "sky130":
        raise ModelError(f"the offset model reads delvto draws of sky130's BSIM4 devices, not of {kit.name}")
    path = Path(pdk_root(), COEFFICIENT_FILE)
    if not path.is_file():
        raise ModelError(f"{path}: no such kit file")
    model = kit.nmos if polarity == "n" else kit.pmos
    found = re.findall(rf"^\+?\s*sw_mm_vth0_{re.escape(model)}\s*=\s*(\S+)", path.read_text(), re.M)
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} mismatch coefficients of {model}, where one was due")
    value = one_number(found[0], f"{path}: the mismatch coefficient of {model}")
    if not value > 0:
        raise ModelError(f"{path}: the mismatch coefficient of {model} is not positive: {found[0]!r}")
    return 1000 * value


def gate_equivalents(kit, table):
    """Gate shift per volt of delvto for each polarity.

    The device table's Pelgrom coefficient comes from the constant-current threshold, which a delvto
    draw of a pfet_01v8_lvt moves by less than its own size, since the model also lowers the mobility.
    The ratio of the two coefficients converts a draw into the gate shift that the shares are measured in.
    """
    return {polarity: table.device(polarity).avt_mv_um / kit_coefficient_mv_um(kit, polarity) for polarity in "np"}


def predicted_offset_mv(shares, parts, found, draws, nominal, equivalents=None):
    """Trip point of one mismatch sample from its threshold draws and the measured shares.

    A draw raises a threshold by delvto, which acts as a gate shift of minus delvto times the gate
    equivalent of its polarity (1 when none is given). Each device of a side carries its part's share
    over its fingers and series links, and the n side mirrors the p side.
    """
    offset = 0.0
    for name, (pair, side) in found.items():
        if pair is None:
            continue
        part, polarity = strongarm.PAIRS[pair]
        fingers, _, series = parts[part]
        weight = shares[pair] / (fingers * series)
        equivalent = 1.0 if equivalents is None else equivalents[polarity]
        shift_mv = -1000 * equivalent * (draws[name] - nominal[name])
        offset += weight * shift_mv if side == "p" else -weight * shift_mv
    return offset


def sample_deck_text(kit, corner, sizes, common_mode_v, seed=None):
    """Deck of one comparator that prints every threshold draw.

    With a seed it runs the kit's mismatch models, finds the trip point of that sample by the offset
    bench's bisection and prints offset_mv. Without one it runs the plain corner to an operating
    point, whose draws are the nominal thresholds.
    """
    netlist = render(kit.name, "strongarm", sizes)
    control = ["set numdgt=10"]
    if seed is None:
        control += ["op"]
    else:
        control += strongarm_benches.search_lines("offset_mv", common_mode_v, ends="stop")
        control += ['echo "offset_mv = $&offset_mv"']
    control += draw_lines(kit, netlist)
    return strongarm_benches.plain_deck(f"Offset model sample, seed {seed}", "ortdroopsizer.blocks.strongarm_offset",
                                        kit, corner, netlist, strongarm_benches.offset_body(common_mode_v), control,
                                        seed=1 if seed is None else int(seed), mismatch=seed is not None)


def read_offset(log):
    """The one offset_mv line of a sample deck's log, or ModelError."""
    for line_number, line in enumerate(log.splitlines(), start=1):
        if engine.ERROR_LINE.search(line):
            raise ModelError(f"log line {line_number}: {line.strip()}")
    found = re.findall(r"^offset_mv = (\S+)$", log, re.M)
    if len(found) != 1:
        raise ModelError(f"{len(found)} lines print offset_mv, where one was due")
    return one_number(found[0], "offset_mv")


def sample(kit, corner, sizes, common_mode_v, seed, folder):
    """Trip point of one mismatch sample with every threshold draw, and the nominal thresholds.

    Returns (offset_mv, draws, nominal), the draws in V by instance name.
    """
    if kit.name != "sky130":
        raise ModelError(f"the offset model reads delvto draws of sky130's BSIM4 devices, not of {kit.name}")
    names = list(instances(render(kit.name, "strongarm", sizes)))
    runs_of = {}
    for label, with_seed in (("sample", seed), ("nominal", None)):
        code, log = engine.run_plain(kit, folder, label, sample_deck_text(kit, corner, sizes, common_mode_v, with_seed))
        if code != 0:
            raise ModelError(f"deck {label} in {folder}: exit code {code}")
        for line_number, line in enumerate(log.splitlines(), start=1):
            if engine.ERROR_LINE.search(line):
                raise ModelError(f"deck {label} in {folder}: log line {line_number}: {line.strip()}")
        runs_of[label] = log
    return read_offset(runs_of["sample"]), read_draws(runs_of["sample"], names), read_draws(runs_of["nominal"], names)


def estimate(kit, table, sizes, corners, run, common_mode_v, workers=2, netlist=None):
    """Shares and the sigma estimate of the design at each corner, on the template or on a given netlist."""
    parts = parts_of(sizes)
    results = engine.evaluate(kit, corners, share_batch(kit, sizes, common_mode_v, netlist), run, workers=workers)
    figures = {}
    for corner, values in results.items():
        shares = shares_of(values[0])
        figures[corner] = {"trip_mv": values[0]["trip_mv"], **{f"share_{pair}": value for pair, value in shares.items()},
                           "sigma_mv": strongarm_sizing.sigma_of(kit, table, parts, shares)}
    return figures


def main(argv=None):
    parser = strongarm_benches.design_parser("python -m ortdroopsizer.blocks.strongarm_offset", __doc__)
    parser.add_argument("--common-mode", type=float, help="input common mode in V (default: VREF)")
    parser.add_argument("--netlist", help="drawn or extracted netlist of the design (default: its template)")
    arguments = parser.parse_args(argv)
    try:
        kit, spec, design, sizes = strongarm_benches.design_inputs(arguments)
        table = devices.read(kit.name, arguments.root)
        common_mode = arguments.common_mode or spec.conditions["reference"]["vref"]
        netlist = None
        if arguments.netlist:
            path = Path(arguments.netlist)
            if not path.is_file():
                raise ModelError(f"{path}: no such netlist")
            netlist = path.read_text()
        command = COMMAND.format(kit=kit.name) + (f" --design {design}" if arguments.design else "") + (
            f" --common-mode {common_mode}" if arguments.common_mode else "") + (
            f" --netlist {arguments.netlist}" if arguments.netlist else "")
        run = runs.new_run(arguments.root, command)
        figures = estimate(kit, table, sizes, spec.corners, run, common_mode, arguments.workers, netlist)
    except (KitError, DesignError, ValueError, engine.EngineError, ModelError, specification.SpecError) as error:
        print(f"strongarm_offset: {error}", file=sys.stderr)
        return 2

    # Report each corner
    names = list(next(iter(figures.values())))
    table_lines = ["| Corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    table_lines += [f"| {corner} | " + " | ".join(f"{values[name]:.4g}" for name in names) + " |"
                    for corner, values in figures.items()]
    runs.finish(run, {"design": str(design), "netlist": arguments.netlist or "template", "common_mode_v": common_mode,
                      "figures": figures},
                [f"Offset model of {design} on the {arguments.netlist or 'template'} netlist at an input common "
                 f"mode of {common_mode:.3f} V: the trip point "
                 "without mismatch, the share of each pair by a gate shift of its p side, and the sigma "
                 "estimate by Pelgrom's law with those shares.", "", *table_lines])
    for line in table_lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
