"""Netlist rendering."""

import math
from pathlib import Path
from types import SimpleNamespace

import jinja2

from .kits import get_kit
from .spec import read_toml

TEMPLATES = Path(__file__).parent / "templates"
BLOCKS = ("strongarm", "ctcomp")


class DesignError(ValueError):
    """A design file that is missing, unreadable or incomplete."""


def design_path(root, kit_name, block):
    return Path(root, "design", kit_name, f"{block}.toml")


def read_sizes(path, parts):
    """Device parts of a design file, each with w_finger, fingers and series (1 when not given)."""
    path = Path(path)
    data = read_toml(path, DesignError, "no such design file")
    devices = data.get("device", {})
    sizes = {}
    for part in parts:
        entry = devices.get(part)
        if entry is None:
            raise DesignError(f"{path}: no [device.{part}]")
        width, fingers, series = entry.get("w_finger"), entry.get("fingers"), entry.get("series", 1)
        if (isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0
                or isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1):
            raise DesignError(f"{path}: [device.{part}] needs a positive w_finger and a whole number of fingers")
        if isinstance(series, bool) or not isinstance(series, int) or series < 1:
            raise DesignError(f"{path}: [device.{part}] series must be a whole number of at least 1")
        sizes[part] = SimpleNamespace(w_finger=float(width), fingers=fingers, series=series)
    return sizes


def render(kit_name, block, sizes, probe=False):
    """SPICE subcircuit of one block from its template.

    probe adds the sources that the sizing benches use to shift single gates. A netlist with
    probes is never signed off.
    """
    if block not in BLOCKS:
        raise DesignError(f"unknown block {block!r}; valid blocks: {', '.join(BLOCKS)}")
    kit = get_kit(kit_name)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined, keep_trailing_newline=True
    )
    return environment.get_template(f"{block}.sp.j2").render(kit=kit, sizes=SimpleNamespace(**sizes), probe=probe)
