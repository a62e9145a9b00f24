"""Switch tables of the power-switch unit."""

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spec as spec_module
from .devices import (DeviceError, _value, corners_of, generator_main, ngspice_version, read_generated, read_sweep,
                      run_ngspice)
from .kits import get_kit

COMMAND = "python -m ortdroopsizer.switches --kit {kit}"
REQUIRED_CORNERS = ("tt", "slow_cold", "fast_hot", "fast_cold")

# Set the device and the swept ranges
WIDTH_UM = 5.0
SWEEP_END_V = 1.05
DRAIN_STEP_V = 0.005
GATE_STEP_V = 0.025

# Set the grids of the table
GATE_GRID_V = (0.0, *(round(0.2 + 0.025 * step, 3) for step in range(35)))
DRAIN_GRID_V = (
    *(round(0.005 * step, 3) for step in range(41)),
    *(round(0.25 + 0.05 * step, 3) for step in range(17)),
)

# Set the checks
RISE_TOLERANCE_UA_PER_UM = 1e-3
MATCH_V = 1e-6
EDGE_V = 1e-9

# Set the hand-calculation point
HAND_CORNER = "slow_cold"
HAND_GATE_V = 0.95
HAND_DRAIN_V = 0.05
HAND_CURRENT_UA = 18.0

DEFINITIONS = {
    "magnitudes": "Voltages and currents are magnitudes, so the PMOS figures carry no sign. Source and bulk are tied.",
    "current_ua_per_um": "Drain current |ID| of one device of width_um and length_um divided by its width, in uA "
    "per um. Each corner holds one row per vgs_v point and, in each row, one value per vds_v point.",
    "vgs_v": "Gate drive |VGS| of each row. Every corner has the same grid, so a row above the corner's vin "
    "is a stronger drive than that corner's supply can give.",
    "vds_v": "Drop |VDS| of each column, in 5 mV steps up to 0.2 V and in 50 mV steps above.",
    "interpolation": "Between grid points the current is interpolated linearly in |VGS| and in |VDS|. "
    "Below |VGS| = 0.2 V the current is subthreshold and linear interpolation from VGS = 0 overstates it, "
    "so a gate drive there counts as off.",
    "extraction_size": "Every figure comes from one device of width_um and length_um. Narrow devices depart "
    "from these per-um figures, so a switch near the minimum width needs a run of its own size.",
}


class SwitchError(ValueError):
    """A switch table or a switch run that is missing, garbled or incomplete."""


def _scalar(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise SwitchError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SwitchError(f"{name} must be finite, not {value}")
    return value


def _inside(name, value, grid):
    """A voltage on the grid's range, with rounding at either end forgiven."""
    value = _scalar(name, value)
    if value < grid[0] - EDGE_V or value > grid[-1] + EDGE_V:
        raise SwitchError(f"{name} = {value:g} V lies outside the table, {grid[0]:g} to {grid[-1]:g} V")
    return min(max(value, float(grid[0])), float(grid[-1]))


@dataclass(frozen=True)
class SwitchCorner:
    name: str
    process: str
    vin: float
    temp: float
    current: np.ndarray
    vgs_v: np.ndarray
    vds_v: np.ndarray

    def curve(self, vgs_v):
        """Current in uA/um against vds_v at one gate drive, linear between the two rows either side."""
        gate = _inside("gate drive |VGS|", vgs_v, self.vgs_v)

        # Find the two rows either side
        upper = int(np.searchsorted(self.vgs_v, gate, side="right"))
        upper = min(max(upper, 1), self.vgs_v.size - 1)
        lower = upper - 1
        fraction = (gate - self.vgs_v[lower]) / (self.vgs_v[upper] - self.vgs_v[lower])
        return (1.0 - fraction) * self.current[lower] + fraction * self.current[upper]

    def current_ua(self, width_um, vgs_v, vds_v):
        """Current in uA of a device of that width, by bilinear interpolation."""
        width = _scalar("width_um", width_um)
        if width <= 0:
            raise SwitchError(f"width_um must be positive, not {width:g}")
        drain = _inside("|VDS|", vds_v, self.vds_v)
        return width * float(np.interp(drain, self.vds_v, self.curve(vgs_v)))


@dataclass(frozen=True)
class SwitchTable:
    kit: str
    model: str
    width_um: float
    length_um: float
    vgs_v: np.ndarray
    vds_v: np.ndarray
    corners: dict

    def corner(self, name):
        if name not in self.corners:
            raise SwitchError(f"no corner {name!r}; valid corners: {', '.join(self.corners)}")
        return self.corners[name]


def table_path(root, kit_name):
    return Path(root, "design", kit_name, "switches.toml")


# Read the committed table


def read(kit_name, root="."):
    """The committed switch table of a kit."""
    path, data = read_generated(table_path, kit_name, root, "switch table", COMMAND, SwitchError,
                                REQUIRED_CORNERS, DEFINITIONS)
    names = data["corners"]

    # Check the device
    model = data.get("model")
    if not isinstance(model, str) or not model:
        raise SwitchError(f"{path}: no model name")
    width = _positive(path, data, "width_um")
    length = _positive(path, data, "length_um")

    # Read the grids
    gate = _grid(path, data, "vgs_v")
    drain = _grid(path, data, "vds_v")

    # Read every corner
    tables = data.get("corner")
    if not isinstance(tables, dict):
        raise SwitchError(f"{path}: no [corner] tables")
    corners = {name: _read_corner(path, tables.get(name), name, gate, drain) for name in names}
    return SwitchTable(kit_name, model, width, length, gate, drain, corners)


def _number(path, where, entry, key):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SwitchError(f"{path}: {where}needs a number {key}")
    return float(value)


def _positive(path, entry, key, where=""):
    value = _number(path, where, entry, key)
    if value <= 0:
        raise SwitchError(f"{path}: {where}{key} must be positive, not {value:g}")
    return value


def _grid(path, data, key):
    values = data.get(key)
    if not isinstance(values, list) or len(values) < 2:
        raise SwitchError(f"{path}: {key} needs a list of at least two voltages")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
        raise SwitchError(f"{path}: {key} holds a value that is not a number")
    grid = np.array(values, dtype=float)
    if not np.all(np.isfinite(grid)):
        raise SwitchError(f"{path}: {key} holds a value that is not finite")
    if grid[0] != 0:
        raise SwitchError(f"{path}: {key} starts at {grid[0]:g} V, not at 0")
    falls = np.nonzero(np.diff(grid) <= 0)[0]
    if falls.size:
        index = int(falls[0])
        raise SwitchError(f"{path}: {key} is not strictly rising at {grid[index]:g}, {grid[index + 1]:g} V")
    grid.flags.writeable = False
    return grid


def _read_corner(path, corner, name, gate, drain):
    where = f"[corner.{name}] "
    if not isinstance(corner, dict) or not isinstance(corner.get("process"), str):
        raise SwitchError(f"{path}: no [corner.{name}] with a process")
    vin = _positive(path, corner, "vin", where)
    temp = _number(path, where, corner, "temp")

    # Check the shape of the matrix
    rows = corner.get("current_ua_per_um")
    if not isinstance(rows, list) or len(rows) != gate.size:
        count = len(rows) if isinstance(rows, list) else 0
        raise SwitchError(f"{path}: {where}current_ua_per_um needs {gate.size} rows, one per vgs_v, not {count}")
    for index, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != drain.size:
            count = len(row) if isinstance(row, list) else 0
            raise SwitchError(
                f"{path}: {where}current_ua_per_um row {index} (|VGS| = {gate[index]:g} V) needs "
                f"{drain.size} values, one per vds_v, not {count}"
            )

        # Check every value
        for column, value in enumerate(row):
            point = f"|VGS| = {gate[index]:g} V, |VDS| = {drain[column]:g} V"
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SwitchError(f"{path}: {where}current at {point} is {value!r}, not a finite number")
            if value < 0:
                raise SwitchError(f"{path}: {where}current at {point} is negative, {value:g}")
    current = np.array(rows, dtype=float)

    # Check that current rises with both voltages
    _check_rising(path, where, current, gate, drain)
    current.flags.writeable = False
    return SwitchCorner(name, corner["process"], vin, temp, current, gate, drain)


def _check_rising(path, where, current, gate, drain):
    """Fail where the current falls along a row or a column by more than the noise at zero drive."""
    for axis, swept, held, swept_name, held_name in ((1, drain, gate, "|VDS|", "|VGS|"),
                                                    (0, gate, drain, "|VGS|", "|VDS|")):
        steps = np.diff(current, axis=axis)
        if steps.min() >= -RISE_TOLERANCE_UA_PER_UM:
            continue
        row, column = np.unravel_index(int(np.argmin(steps)), steps.shape)
        first = current[row, column]
        second = current[row, column + 1] if axis == 1 else current[row + 1, column]
        position = column if axis == 1 else row
        fixed = held[row] if axis == 1 else held[column]
        raise SwitchError(
            f"{path}: {where}current falls with {swept_name} at {held_name} = {fixed:g} V, "
            f"from {first:g} to {second:g} uA/um between {swept_name} = {swept[position]:g} and "
            f"{swept[position + 1]:g} V"
        )


# Write the deck


def corner_deck(kit, corner):
    """Nested sweep of one switch, |VDS| inside and |VGS| outside."""
    lines = [
        f"* Switch table of {kit.name}, corner {corner.name}",
        *kit.model_lines(corner.process),
        f".temp {corner.temp:g}",
        "",
        "* source and bulk at the top, gate and drain below it",
        f"vtop top 0 {corner.vdd:g}",
        "vgate top gate 0",
        "vdrain top drain 0",
        kit.instance("switch", "drain", "gate", "top", "top", "p", WIDTH_UM),
    ]

    # Write the gate drive as a vector, since the scale holds only the inner sweep
    control = [
        f"dc vdrain 0 {SWEEP_END_V:g} {DRAIN_STEP_V:g} vgate 0 {SWEEP_END_V:g} {GATE_STEP_V:g}",
        "let drive = v(top) - v(gate)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt drive i(vdrain)",
    ]
    return "\n".join([*lines, "", ".control", *control, ".endc", ".end", ""])


# Take the grids from a run


def _steps(step_v):
    return round(SWEEP_END_V / step_v) + 1


def _pick(swept, grid, name, path):
    """Indexes of the swept points that lie on the grid."""
    indexes = []
    for value in grid:
        index = int(np.argmin(np.abs(swept - value)))
        if abs(swept[index] - value) > MATCH_V:
            raise SwitchError(f"{path}: the sweep has no {name} point at {value:g} V")
        indexes.append(index)
    return indexes


def corner_current(folder):
    """Current in uA/um on the table's grid, from one corner's run folder."""
    path = folder / "sweep.txt"
    columns = read_sweep(path)
    for name in ("v-sweep", "drive", "i(vdrain)"):
        if name not in columns:
            raise SwitchError(f"{path}: no column {name}")

    # Fold the nested sweep into one row per gate drive
    gates, drains = _steps(GATE_STEP_V), _steps(DRAIN_STEP_V)
    if columns["v-sweep"].size != gates * drains:
        raise SwitchError(f"{path}: {columns['v-sweep'].size} points, not {gates} x {drains}")
    drop = columns["v-sweep"].reshape(gates, drains)
    drive = columns["drive"].reshape(gates, drains)
    current = np.abs(columns["i(vdrain)"]).reshape(gates, drains) / WIDTH_UM * 1e6

    # Check that each row holds one gate drive over the whole drain sweep
    if np.ptp(drive, axis=1).max() > MATCH_V or np.ptp(drop, axis=0).max() > MATCH_V:
        raise SwitchError(f"{path}: the sweep does not fold into rows of one gate drive")

    # Take the grid points
    gate_points = _pick(drive[:, 0], GATE_GRID_V, "|VGS|", path)
    drain_points = _pick(drop[0], DRAIN_GRID_V, "|VDS|", path)
    return current[np.ix_(gate_points, drain_points)]


# Format the table


def _row(values):
    return f"[{', '.join(_value(float(value)) for value in values)}]"


def format_table(kit, corners, currents, version):
    command = COMMAND.format(kit=kit.name)
    processes = dict.fromkeys(corner.process for corner in corners)
    models = [line for process in processes for line in kit.corners[process]]
    lines = [
        f"# Switch table of the {kit.name} kit",
        f"# Generated by `{command}` with {version}. Do not edit this file, run the command again.",
        "",
        f'kit = "{kit.name}"',
        f'generator = "{command}"',
        f'simulator = "{version}"',
        f'model = "{kit.pmos}"',
        f"width_um = {_value(WIDTH_UM)}",
        f"length_um = {_value(kit.length_um)}",
        f"corners = [{', '.join(_value(corner.name) for corner in corners)}]",
        f"models = [{', '.join(_value(line) for line in models)}]",
        f"vgs_v = [{', '.join(repr(value) for value in GATE_GRID_V)}]",
        f"vds_v = [{', '.join(repr(value) for value in DRAIN_GRID_V)}]",
        "",
        "[definitions]",
        *(f"{key} = {_value(text)}" for key, text in DEFINITIONS.items()),
    ]
    for corner in corners:
        lines += [
            "",
            f"[corner.{corner.name}]",
            f'process = "{corner.process}"',
            f"vin = {_value(corner.vdd)}",
            f"temp = {_value(corner.temp)}",
            "current_ua_per_um = [",
            *(f"  {_row(row)}," for row in currents[corner.name]),
            "]",
        ]
    return "\n".join(lines) + "\n"


# Generate a table


def generate(kit_name, root=".", spec_path="spec/wur_supply.toml", workers=2):
    """Run one switch deck per corner and write the kit's table."""
    if workers < 1:
        raise SwitchError(f"workers must be at least 1, not {workers}")
    kit = get_kit(kit_name)
    spec = spec_module.load(Path(root, spec_path), kit.name, root)
    corners = corners_of(spec)
    version = ngspice_version()
    folder = Path(root, "build", "switches", kit.name)
    spiceinit = kit.spiceinit_lines()
    print(f"switches: {kit.name}, {len(corners)} ngspice runs on {workers} workers")

    # Run the corners, two at a time by default
    started = time.monotonic()

    def run(corner):
        begun = time.monotonic()
        run_ngspice(folder / f"corner_{corner.name}", corner_deck(kit, corner), spiceinit)
        print(f"switches: {kit.name} corner_{corner.name} done in {time.monotonic() - begun:.1f} s", flush=True)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(run, corners))

    # Take the grids
    currents = {corner.name: corner_current(folder / f"corner_{corner.name}") for corner in corners}

    # Write the table and read it back
    path = table_path(root, kit.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(format_table(kit, corners, currents, version))
    table = read(kit.name, root)
    print(f"switches: wrote {path}, {path.stat().st_size} bytes, in {time.monotonic() - started:.0f} s")

    # Print the hand-calculation point
    corner = table.corner(HAND_CORNER)
    current = corner.current_ua(WIDTH_UM, HAND_GATE_V, HAND_DRAIN_V)
    print(
        f"switches: {kit.pmos} W = {WIDTH_UM:g} um at {HAND_CORNER} ({corner.process}, {corner.temp:g} C), "
        f"|VGS| = {HAND_GATE_V:g} V, |VDS| = {HAND_DRAIN_V * 1e3:g} mV: {current:.2f} uA, "
        f"hand calculation {HAND_CURRENT_UA:g} uA ({current / HAND_CURRENT_UA - 1:+.1%})"
    )
    return path


def main(argv=None):
    return generator_main("switches", __doc__, generate, (SwitchError, DeviceError), argv)


if __name__ == "__main__":
    raise SystemExit(main())
