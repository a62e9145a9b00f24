"""Netlist rendering."""

import math
from pathlib import Path
from types import SimpleNamespace

import jinja2

from .kits import get_kit
from .spec import read_toml

TEMPLATES = Path(__file__).parent / "templates"
BLOCKS = ("strongarm", "ctcomp", "tspc_latch", "tri_selector")


class DesignError(ValueError):
    """A design file that is missing, unreadable or incomplete."""


def design_path(root, kit_name, block):
    return Path(root, "design", kit_name, f"{block}.toml")


def read_targets(path, wanted):
    """Positive numbers of the loop model's targets file and the run that wrote it.

    wanted lists (table, key) pairs, and the result maps each key to its value.
    """
    path = Path(path)
    data = read_toml(path, DesignError, "no targets file; run ortdroopsizer loop --write-targets")
    values = {}
    for table, key in wanted:
        entry = data.get(table)
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: no [{table}]")
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or math.isinf(value):
            raise DesignError(f"{path}: [{table}] needs a positive number {key}")
        values[key] = float(value)
    run = data.get("run")
    if isinstance(run, bool) or not isinstance(run, int):
        raise DesignError(f"{path}: no run number")
    return values, run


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
