"""Command line."""

import argparse
import importlib
import sys
from pathlib import Path

from .kits import KITS, KitError, get_kit
from .netlist import BLOCKS, DesignError, design_path, render
from .spec import SpecError

# Blocks that the size command sizes, each by the BLOCK of ortdroopsizer.blocks.NAME_sizing
SIZERS = ("strongarm", "ctcomp", "tspc_latch", "tri_selector")


def command_netlist(arguments):
    kit = get_kit(arguments.kit)
    module = block_module(arguments.block)
    sizes = module.read_design(design_path(arguments.root, kit.name, arguments.block))
    text = render(kit.name, arguments.block, sizes)
    if arguments.output:
        Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.output).write_text(text)
        print(f"netlist: wrote {arguments.output}")
    else:
        sys.stdout.write(text)
    return 0


def command_size(arguments):
    from .sizing import run_size

    get_kit(arguments.kit)
    return run_size(arguments, sizer(arguments.block))


def command_loop(arguments):
    from .loop import LoopError
    from .loop_report import loop_command
    from .spec import SpecError
    from .switches import SwitchError

    try:
        return loop_command(arguments)
    except (LoopError, SwitchError, SpecError) as error:
        print(f"ortdroopsizer: {error}", file=sys.stderr)
        return 2


def block_module(name):
    if name not in BLOCKS:
        raise DesignError(f"unknown block {name!r}; valid blocks: {', '.join(BLOCKS)}")
    return importlib.import_module(f"ortdroopsizer.blocks.{name}")


def sizer(name):
    """The sizing Block of one block, imported only when that block is sized."""
    from .sizing import Block

    if name not in SIZERS:
        raise DesignError(f"unknown block {name!r} for sizing; valid blocks: {', '.join(SIZERS)}")

    # Import the module, telling its absence apart from a failing import inside it
    module_name = f"ortdroopsizer.blocks.{name}_sizing"
    try:
        module = importlib.import_module(module_name)
    except ModuleNotFoundError as error:
        if error.name != module_name:
            raise
        raise DesignError(f"block {name!r} has no sizing module {module_name}") from error

    # Check its block
    block = getattr(module, "BLOCK", None)
    if not isinstance(block, Block):
        raise DesignError(f"{module_name} has no BLOCK, the sizing.Block of {name!r}")
    return block


def parser():
    top = argparse.ArgumentParser(prog="ortdroopsizer", description=__doc__)
    top.add_argument("--root", default=".", help="project folder (default: here)")
    commands = top.add_subparsers(dest="command", required=True)

    # netlist
    netlist = commands.add_parser("netlist", help="render a block's netlist from its design file")
    netlist.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    netlist.add_argument("--block", required=True, help=f"one of {', '.join(BLOCKS)}")
    netlist.add_argument("-o", "--output", help="file to write (default: standard output)")
    netlist.set_defaults(handler=command_netlist)

    # size
    size = commands.add_parser("size", help="size a block from equations, then refine it on ngspice")
    size.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    size.add_argument("--block", required=True, help=f"one of {', '.join(SIZERS)}")
    size.add_argument("--spec", default="spec/wur_supply.toml")
    size.add_argument("--trials", type=int, default=64, help="Optuna trials, a count (default 64)")
    size.add_argument("--seed", type=int, default=1)
    size.add_argument("--workers", type=int, default=2, help="ngspice processes at once")
    size.add_argument("--corners", help="comma-separated corner names (default: every corner of the spec)")
    size.add_argument("--targets", help="loop model targets (default: design/KIT/targets.toml)")
    size.add_argument("--replace", action="store_true",
                      help="let a better candidate replace a design file that meets every target")
    size.set_defaults(handler=command_size)

    # loop
    model = commands.add_parser("loop", help="run the closed-loop model through every case")
    model.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    model.add_argument("--corner", help="one corner (default: every corner of the model)")
    model.add_argument("--seed", type=int, default=1, help="seed of the offset draws")
    model.add_argument("--design", default="design/sky130/loop.toml", help="loop design file")
    model.add_argument("--spec", default="spec/wur_supply.toml")
    model.add_argument("--workers", type=int, default=2, help="model processes at once")
    model.add_argument("--write-targets", action="store_true",
                       help="write design/KIT/targets.toml when the design is accepted at every corner")
    model.set_defaults(handler=command_loop)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (KitError, DesignError, SpecError) as error:
        print(f"ortdroopsizer: {error}", file=sys.stderr)
        return 2
